.subckt tsen_core vdd vss ve1 pbias pcas ncas ptat

* pmos mirror
* both sides are cascoded from pcas and sit at the same vsd at every corner. The diode is
* taken below its cascode, which keeps pbias at vdd - vsg and costs no headroom. A vsd equal
* to the diode's vsg does not fit the b side at ss, 1.62 v, -20 c, where ng is at 1.35 v.
* Each side is four fingers of w 80, under the kit's largest bin, interleaved with the ptat copy
* in the layout.
xmpa_0 pa pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpa_1 pa pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpa_2 pa pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpa_3 pa pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpac_0 pbias pcas pa vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpac_1 pbias pcas pa vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb_0 pb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpb_1 pb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpb_2 pb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpb_3 pb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpbc_0 ng pcas pb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpbc_1 ng pcas pb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ptat output, a unit copy in the mirror's row (abccbaabccba), so that a gradient or a supply
* drop moves it with the diode. Its cascode is sized as the mirror's and biased from pcas, which
* holds the copy's vsd within a few millivolts of the diode's except at ff and 110 c. There the
* diode's own cascode runs near the edge of saturation and the copy sits nearer the b side's vsd.
* The cascode's two fingers share one drain strip to keep the junction on ptat small, because
* ptat's capacitance adds to the integrating capacitor during CHARGE.
xmpc_0 pc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpc_1 pc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpc_2 pc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpc_3 pc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpcc_0 ptat pcas pc vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=5.8 as=11.6 pd=40.29 ps=80.58
xmpcc_1 ptat pcas pc vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=5.8 as=11.6 pd=40.29 ps=80.58

* nmos pair with cascodes, wide-swing on the diode side
* two fingers a device, interleaved abba in the layout
xmnac_0 pbias ncas na vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnac_1 pbias ncas na vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmna_0 na ng rt vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmna_1 na ng rt vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnbc_0 ng ncas nb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnbc_1 ng ncas nb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnb_0 nb ng ve1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnb_1 nb ng ve1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* r1, 19 unit segments
xr1_0 rt r1 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_1 r1 r2 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_2 r2 r3 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_3 r3 r4 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_4 r4 r5 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_5 r5 r6 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_6 r6 r7 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_7 r7 r8 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_8 r8 r9 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_9 r9 r10 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_10 r10 r11 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_11 r11 r12 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_12 r12 r13 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_13 r13 r14 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_14 r14 r15 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_15 r15 r16 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_16 r16 r17 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_17 r17 r18 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xr1_18 r18 e8 vss sky130_fd_pr__res_high_po_1p41 l=12.5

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
* short unit-density copy, so that it adds no further large gate to pbias
xmnu ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmng ncas ncas nx vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnt nx ncas ne vss sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqn vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40

* pcas: vdd - i*rx - vsg of a cascode replica
* rx is twice r1 (38 unit segments), which sets the mirror's vsd to 2 dvbe, about 4 vt, at
* every corner. mpac keeps 0.11 v at ff and 110 c, where the diode's vsg is only 0.25 v.
* mpg equals one side's cascode (two fingers of w 40 l 4) and is drawn as two such fingers
* beside the cascodes.
xrx_1 vdd x1 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_2 x1 x2 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_3 x2 x3 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_4 x3 x4 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_5 x4 x5 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_6 x5 x6 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_7 x6 x7 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_8 x7 x8 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_9 x8 x9 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_10 x9 x10 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_11 x10 x11 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_12 x11 x12 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_13 x12 x13 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_14 x13 x14 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_15 x14 x15 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_16 x15 x16 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_17 x16 x17 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_18 x17 x18 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_19 x18 x19 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_20 x19 x20 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_21 x20 x21 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_22 x21 x22 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_23 x22 x23 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_24 x23 x24 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_25 x24 x25 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_26 x25 x26 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_27 x26 x27 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_28 x27 x28 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_29 x28 x29 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_30 x29 x30 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_31 x30 x31 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_32 x31 x32 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_33 x32 x33 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_34 x33 x34 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_35 x34 x35 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_36 x35 x36 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_37 x36 x37 vss sky130_fd_pr__res_high_po_1p41 l=12.5
xrx_38 x37 pr vss sky130_fd_pr__res_high_po_1p41 l=12.5
xmpg pcas pcas pr vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmns ms ng pe vss sky130_fd_pr__nfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmnsc pcas ncas ms vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xqp vss vss pe sky130_fd_pr__pnp_05v5_W3p40L3p40

* start-up
* a unit copy of the mirror current (0.7 to 1.5 ua over the corners) is compared with a fixed
* sink of ten long devices in series (about 0.34 ua at tt, 27 c; 0.17 to 0.61 ua over the
* corners). While the sink wins, pbias is pulled down and ng and ncas up. The copy reads
* through a cascode on pcas, which only falls once ng has turned on the replica branch, to
* avoid releasing the kick before the nmos side has caught up. In operation det sits within
* 60 mv of vdd (55 mv at ff, 1.98 v, -20 c, where the sink is strongest) and all kick gates
* are at a rail.
xmss sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmssc det pcas sense vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsr0 det vdd sr1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsr1 sr1 vdd sr2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsr2 sr2 vdd sr3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsr3 sr3 vdd sr4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsr4 sr4 vdd sr5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsr5 sr5 vdd sr6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsr6 sr6 vdd sr7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsr7 sr7 vdd sr8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsr8 sr8 vdd sr9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsr9 sr9 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmki1p kick det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmki1n kick det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmki2p kick_n kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmki2n kick_n kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn ng kick_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ncas is lifted with ng. Otherwise the nmos cascodes wait for the pbias copy to charge their
* gates, pcas stays near vdd, the sensed copy reads nothing and the kick pulls the mirror to ten
* times its current before it lets go. w 1 l 0.5 only has to outrun the ncas diode stack.
xmkc ncas kick_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tsen_core
