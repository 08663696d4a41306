* tsen_core with the pair and mirror cascodes removed, for the supply comparison
.subckt tsen_core vdd vss ve1 pbias pcas ncas ptat

* pmos mirror, diode side uncascoded
xmpa pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=20 ad=92.8 as=92.8 pd=640.58 ps=640.58
xmpb ng pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=20 ad=92.8 as=92.8 pd=640.58 ps=640.58
xmpc ptat pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=20 ad=92.8 as=92.8 pd=640.58 ps=640.58

* nmos pair with cascodes, wide-swing on the diode side
xmna pbias ng rt vss sky130_fd_pr__nfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmnb ng ng ve1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58

* r1, 19 unit segments
xr1_0 rt r1 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_1 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_2 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_3 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_4 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_5 r5 r6 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_6 r6 r7 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_7 r7 r8 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_8 r8 r9 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_9 r9 r10 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_10 r10 r11 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_11 r11 r12 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_12 r12 r13 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_13 r13 r14 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_14 r14 r15 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_15 r15 r16 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_16 r16 r17 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_17 r17 r18 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1_18 r18 e8 vss sky130_fd_pr__res_high_po w=1.41 l=12.5

* q1 and q8
xq1 vss vss ve1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_0 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_1 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_2 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_3 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_4 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_5 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_6 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_7 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ncas: vbe + vds of a narrow device + vgs of a cascode
xmnu ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=20 ad=92.8 as=92.8 pd=640.58 ps=640.58
xmng ncas ncas nx vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnt nx ncas ne vss sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqn vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40

* pcas: vdd - vsd of a narrow device - vsg of a cascode, sink cascoded
xmpt pp pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpg pcas pcas pp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmns ms ng pe vss sky130_fd_pr__nfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmnsc pcas ncas ms vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xqp vss vss pe sky130_fd_pr__pnp_05v5_W3p40L3p40

* start-up
* st stays at vss until the core conducts, so xms3, xms4 and xms5 lift ncas and ng
* and pull pbias down. The small pbias copy xms2 then charges st to vdd against the
* leaker xmsl, which keeps a core that only leaks from charging it, and all three
* kick devices end with their gates at vdd.
xms3 ncas st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4 ng st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms5 vss st pbias vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2 st pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsl st vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcst st vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends tsen_core
