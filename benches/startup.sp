core and vbe/r start-up from a supply ramp
.include ../circuit/tsen_top.spice

* gear integration, because the trapezoidal rule leaves a step-to-step ringing of about
* 1 % on the probe current, which a measure at one instant picks up as settling error
.option method=gear klu

* supply ramp from 0 v
vsupply supply 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vdd 10

* the analog top, its pins, the core and vbe/r probes and the nodesets
.include probes.inc

* ramp time for the control block
vramp ramp 0 {ramp_us}
rramp ramp 0 1meg

.save i(vcore) i(vvbe) v(ramp) v(xtop.xcore.ng) v(xtop.xcore.det)

.control
set num_threads=1
op
* read the core's inner nets of the nodeset, so that the run fails where a layout has lost
* their labels. ngspice only warns and drops a nodeset on a missing net.
let nodeset_ng = v(xtop.xcore.ng)
let nodeset_det = v(xtop.xcore.det)
let core_op = i(vcore)
let vbe_op = i(vvbe)
let tend = v(ramp) * 1u + 50u
let tstep = tend / 2000
set tend = $&tend
set core_op = $&core_op
set vbe_op = $&vbe_op
tran $&tstep $&tend
meas tran core_final find i(vcore) at = $tend
meas tran vbe_final find i(vvbe) at = $tend

* a branch found off by the operating point, or still off at the end, reads 100 % rather
* than a comparison of two leakages. A started probe carries at least 0.35 ua at the three
* corners (core and vbe/r alike), an off one at most 13 na (ff, 110 c), so the floor is 0.1 ua.
let floor = 0.1e-6
let core_op_now = $core_op
let vbe_op_now = $vbe_op
let core_error = 100
let vbe_error = 100
if core_op_now lt floor
  echo "the operating point found the core off"
else
  if core_final lt floor
    echo "the core is off 50 us after the ramp"
  else
    let core_error = 100 * abs(core_final - core_op_now) / core_op_now
  end
end
if vbe_op_now lt floor
  echo "the operating point found the vbe/r branch off"
else
  if vbe_final lt floor
    echo "the vbe/r branch is off 50 us after the ramp"
  else
    let vbe_error = 100 * abs(vbe_final - vbe_op_now) / vbe_op_now
  end
end
let error = core_error
if vbe_error gt error
  let error = vbe_error
end

let core_op_ua = core_op_now * 1e6
let core_final_ua = core_final * 1e6
let vbe_op_ua = vbe_op_now * 1e6
let vbe_final_ua = vbe_final * 1e6
echo core_op_ua = $&core_op_ua
echo core_final_ua = $&core_final_ua
echo vbe_op_ua = $&vbe_op_ua
echo vbe_final_ua = $&vbe_final_ua
echo core_settle_pct = $&core_error
echo vbe_settle_pct = $&vbe_error
echo settle_error_pct = $&error
.endc
.end
