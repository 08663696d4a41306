drawn core start-up from a supply ramp, loaded as in the sensor
.include ../circuit/tsen_top.spice

* gear integration, because the trapezoidal rule leaves a step-to-step ringing of about
* 1 % on the probe current, which a measure at one instant picks up as settling error
.option method=gear klu

* supply ramp from 0 v
vsupply supply 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vdd 10

* the core with the blocks that hang on its lines, so pbias, pcas, ncas and ve1 carry their
* gates and wires
xtop vdd 0 trim0 trim1 trim2 trim3 trim4 chg dis rst vc comp tsen_top

* trim code 16, switches open, vc held by the reset switch
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k
rchg chg 0 1k
rdis dis 0 1k
rrst rst vdd 1k
ccomp comp 0 3f

* current probe, a short copy of the mirror whose gate adds under 1% to pbias
xmprobe probe_s xtop.pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprobec probe xtop.pcas probe_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vcore probe probe_d 0
xmprobed probe_d probe_d 0 0 sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ramp time for the control block
vramp ramp 0 {ramp_us}
rramp ramp 0 1meg

.nodeset v(xtop.pbias)={vdd-0.5} v(xtop.ncas)=1.3 v(xtop.pcas)={vdd-0.7} v(xtop.ve1)=0.7 v(xtop.xvamp.pvbe)={vdd-0.5}

.save i(vcore) v(ramp)

.control
set num_threads=1
op
let core_op = i(vcore)
let tend = v(ramp) * 1u + 50u
let tstep = tend / 2000
set tend = $&tend
set core_op = $&core_op
tran $&tstep $&tend
meas tran core_final find i(vcore) at = $tend
if core_final gt 0
  let error = 100 * abs(core_final - $core_op) / $core_op
else
  let error = 100
end
* the probe carries at least 0.35 ua in a started core at every corner, so below 0.1 ua
* the operating point found the core off too
let core_op_now = $core_op
if core_op_now lt 0.1e-6
  echo "the operating point found the core off"
  let error = 100
end
let core_op_ua = $core_op * 1e6
let core_final_ua = core_final * 1e6
echo core_op_ua = $&core_op_ua
echo core_final_ua = $&core_final_ua
echo settle_error_pct = $&error
.endc
.end
