core and vbe/r restart after a supply dip
.include ../circuit/tsen_top.spice

* gear integration, because the trapezoidal rule leaves a step-to-step ringing of about
* 1 % on the probe current, which a measure at one instant picks up as settling error
.option method=gear klu

* the supply runs at vdd for 1 us, falls in 1 us to the dip level, stays there for 10 us,
* ramps back to vdd in 10 us as on power-up (to 22 us), and the currents are read 50 us
* later, at 72 us. The control block's times follow these.
* The fall takes 1 us because a real rail can't fall faster: the decoupling on the supply
* holds it, and the sensor's few tens of microamps can't empty it. An ideal step would drive
* every node that hangs on vdd through its capacitance below vss for a moment, which no dip
* does.
vsupply supply 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 2u {dip_v} 12u {dip_v} 22u {vdd})
rsupply supply vdd 10

* the analog top, its pins, the core and vbe/r probes and the nodesets
.include probes.inc

.save i(vcore) i(vvbe) v(xtop.xcore.ng) v(xtop.xcore.det)

.control
set num_threads=1
op
* read the core's inner nets of the nodeset, so that the run fails where a layout has lost
* their labels. ngspice only warns and drops a nodeset on a missing net.
let nodeset_ng = v(xtop.xcore.ng)
let nodeset_det = v(xtop.xcore.det)
let core_op = i(vcore)
let vbe_op = i(vvbe)
set core_op = $&core_op
set vbe_op = $&vbe_op

* the transient starts from the same operating point, so the circuit runs before the dip
tran 72n 72u
* a failed measure keeps the value it had, so each starts from a mark that no current reads
let core_pre = -1
let vbe_pre = -1
let core_final = -1
let vbe_final = -1
meas tran core_pre find i(vcore) at = 1u
meas tran vbe_pre find i(vvbe) at = 1u
meas tran core_final find i(vcore) at = 72u
meas tran vbe_final find i(vvbe) at = 72u
let found = 1
if core_pre lt -0.5
  echo "no core current before the dip"
  let found = 0
end
if vbe_pre lt -0.5
  echo "no vbe/r current before the dip"
  let found = 0
end
if core_final lt -0.5
  echo "no core current 50 us after the ramp"
  let found = 0
end
if vbe_final lt -0.5
  echo "no vbe/r current 50 us after the ramp"
  let found = 0
end

* a branch found off by the operating point, before the dip or at the end reads 100 % rather
* than a comparison of two leakages. A started probe carries at least 0.35 ua at the three
* corners (core and vbe/r alike), an off one at most 13 na (ff, 110 c), so the floor is 0.1 ua.
* Before the dip both branches must be within 1 % of their operating points, so that a
* bench that started with no current can't pass. A missing measure leaves every error at 100.
let floor = 0.1e-6
let core_op_now = $core_op
let vbe_op_now = $vbe_op
let running = 1
let core_pre_error = 100
let vbe_pre_error = 100
let core_error = 100
let vbe_error = 100
if found eq 1
  if core_op_now lt floor
    echo "the operating point found the core off"
    let running = 0
  else
    if core_pre lt floor
      echo "the core is off before the dip"
      let running = 0
    else
      let core_pre_error = 100 * abs(core_pre - core_op_now) / core_op_now
      if core_pre_error gt 1
        echo "the core is more than 1 % off its operating point before the dip"
        let running = 0
      end
    end
    if core_final lt floor
      echo "the core is off 50 us after the ramp"
    else
      let core_error = 100 * abs(core_final - core_op_now) / core_op_now
    end
  end
  if vbe_op_now lt floor
    echo "the operating point found the vbe/r branch off"
    let running = 0
  else
    if vbe_pre lt floor
      echo "the vbe/r branch is off before the dip"
      let running = 0
    else
      let vbe_pre_error = 100 * abs(vbe_pre - vbe_op_now) / vbe_op_now
      if vbe_pre_error gt 1
        echo "the vbe/r branch is more than 1 % off its operating point before the dip"
        let running = 0
      end
    end
    if vbe_final lt floor
      echo "the vbe/r branch is off 50 us after the ramp"
    else
      let vbe_error = 100 * abs(vbe_final - vbe_op_now) / vbe_op_now
    end
  end
end
let error = core_error
if vbe_error gt error
  let error = vbe_error
end
if running eq 0
  echo "the circuit was not running at its operating point before the dip"
  let error = 100
end

let core_op_ua = core_op_now * 1e6
let core_pre_ua = core_pre * 1e6
let core_final_ua = core_final * 1e6
let vbe_op_ua = vbe_op_now * 1e6
let vbe_pre_ua = vbe_pre * 1e6
let vbe_final_ua = vbe_final * 1e6
echo core_op_ua = $&core_op_ua
echo core_pre_ua = $&core_pre_ua
echo core_final_ua = $&core_final_ua
echo vbe_op_ua = $&vbe_op_ua
echo vbe_pre_ua = $&vbe_pre_ua
echo vbe_final_ua = $&vbe_final_ua
echo core_pre_pct = $&core_pre_error
echo vbe_pre_pct = $&vbe_pre_error
echo core_settle_pct = $&core_error
echo vbe_settle_pct = $&vbe_error
echo settle_error_pct = $&error
.endc
.end
