core start-up from a supply ramp
.option num_threads=1

* supply ramp from 0 v
vsupply supply 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vdd 10

xcore vdd 0 ve1 pbias pcas ncas tsen_core
xvbe vdd 0 ve1 pbias pcas ncas trim0 trim1 trim2 trim3 trim4 pvbe tsen_vbe

* trim code 16 from the pins
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

* steer and comparator copies into diodes
xmptat ptat_s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=20 ad=92.8 as=92.8 pd=640.6 ps=640.6
xmptatc ptat pcas ptat_s vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
vcore ptat ptat_d 0
xmptatd ptat_d ptat_d 0 0 sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcomp comp_s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=20 ad=92.8 as=92.8 pd=640.6 ps=640.6
xmcompc comp pcas comp_s vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmcompd comp comp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmvcopy vcopy pvbe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=20 ad=92.8 as=92.8 pd=640.6 ps=640.6
xmvcopyd vcopy vcopy 0 0 sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ramp time for the control block
vramp ramp 0 {ramp_us}
rramp ramp 0 1meg

.nodeset v(pbias)={vdd-0.55} v(xcore.ng)=1.2 v(ncas)=1.3 v(pcas)={vdd-0.7} v(ve1)=0.7 v(xcore.st)={vdd} v(pvbe)={vdd-0.55}

.control
op
let core_op = i(vcore)
let tend = v(ramp) * 1u + 50u
let tstep = tend / 2000
set tend = $&tend
set core_op = $&core_op
tran $&tstep $&tend
meas tran core_final find i(vcore) at = $tend
let error = 100 * abs(core_final - $core_op) / $core_op
let core_op_ua = $core_op * 1e6
let core_final_ua = core_final * 1e6
echo core_op_ua = $&core_op_ua
echo core_final_ua = $&core_final_ua
echo settle_error_pct = $&error
.endc
.end
