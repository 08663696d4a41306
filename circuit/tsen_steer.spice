.subckt tsen_steer vdd vss pbias ptat vcopy chg dis rst vc
* the core's ncas sits at a vbe plus the vds of a narrow device plus a cascode's vgs, too high
* for a sink whose output must reach the bottom of the ramp, so the sink cascode is biased here
* from the mirror current

* sink cascode bias
xpa ncas_local pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.6 ps=160.6
* long diode sits about 0.2 V above the cascode's own vgs
xna ncas_local ncas_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ptat steering
* lvt, so that the switch conducts at the bottom of the ramp with ptat low enough to keep the
* copy's cascode in tsen_core saturated
xpsv ptat chg_gate_vc vc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsd ptat chg_gate_dump pdump vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dump level near the bottom of the ramp
xnpd pdump pdump vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* sink mirror, diode and sink interleaved abba, so that a gradient along the row cancels
* the copy from tsen_vamp arrives cascoded on vcopy
xnci vcopy ncas_local sink_diode vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnd_0 sink_diode vcopy vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnd_1 sink_diode vcopy vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn1_0 nsource vcopy vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn1_1 nsource vcopy vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2 nout ncas_local nsource vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* sink steering
xnsv nout dis_gate_vc vc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsd nout dis_gate_dump ndump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nout pad
* The ptat switch saturates low on the ramp at slow_cold and hides ptat there, so the C_ptat
* seen at vc grows from slow_cold to fast_hot. A gate on nout grows the same way as the
* threshold falls, and tracks that better than a junction or a fixed capacitor of equal size.
* Source and drain sit on vss, so only the gate touches nout; its tunnelling leak was
* estimated by hand at well under 1 fA, not simulated.
* w 1.5 leaves C_ptat - C_nout at -13.6, -1.5 and +10.8 fF at slow_cold, tt and fast_hot.
xnpad vss nout vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* dump level near the top of the ramp
xpnd ndump ndump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switch
* long channel keeps the off leakage at 110 C small
xnrst vc rst_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control buffers
xpc1 chg_n chg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc1 chg_n chg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc2 chg_p chg_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc2 chg_p chg_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc3 chg_gate_vc chg_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc3 chg_gate_vc chg_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc4 chg_gate_dump chg_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc4 chg_gate_dump chg_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xpd1 dis_n dis vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd1 dis_n dis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2 dis_p dis_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd2 dis_p dis_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd3 dis_gate_vc dis_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd3 dis_gate_vc dis_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd4 dis_gate_dump dis_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd4 dis_gate_dump dis_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xpr1 rst_n rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnr1 rst_n rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr2 rst_gate rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnr2 rst_gate rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends tsen_steer
