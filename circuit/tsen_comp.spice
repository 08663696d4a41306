.subckt tsen_comp vdd vss pbias vc comp

* trip reference
xpr vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.6 ps=80.6
* half a unit copy into a wide lvt diode in weak inversion, plus a ptat drop of about 0.1 V
* across the source resistor to halve the diode's temperature slope. The diode's gate
* area also decouples vref.
* five fingers of w 80, like the other wide devices. Four of w 100 would sit on the upper
* edge of the kit's largest bin.
xnr_0 vref vref vref_source vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
xnr_1 vref vref vref_source vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
xnr_2 vref vref vref_source vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
xnr_3 vref vref vref_source vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
xnr_4 vref vref vref_source vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
xrr1 vref_source vref_mid vss sky130_fd_pr__res_high_po w=0.35 l=107
xrr2 vref_mid vss vss sky130_fd_pr__res_high_po w=0.35 l=107

* local bias
* stage2 swings rail to rail, so the tail and stage2 sources hang on a local
* diode and only steady drains load pbias. Otherwise each decision kicks pbias and,
* through it, vref for microseconds.
xpb local_nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xnb1 local_nbias local_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 local_pbias local_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd local_pbias local_pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input stage
* body at vdd raises the pair's vsg, so the lvt loads stay saturated with vref at 0.35 V
xpt tail local_pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi1 stage1_n vc tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpi2 stage1 vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnl1 stage1_n stage1_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl2 stage1 stage1_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage
xps stage2 local_pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* twice the load device at twice its current, for no systematic offset
xns stage2 stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output inverters
* long first inverter limits the crowbar current while stage2 slews
xpo1 out1 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno1 out1 stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpo2 out2 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xno2 out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpo3 comp out2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xno3 comp out2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends tsen_comp
