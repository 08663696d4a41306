core and vbe/r start-up from a supply ramp
.include ../circuit/tsen_top.spice

* gear integration, because the trapezoidal rule leaves a step-to-step ringing of about
* 1 % on the probe current, which a measure at one instant picks up as settling error
.option method=gear

* supply ramp from 0 v
vsupply supply 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vdd 10

* whole analog top, so pbias, pcas, ncas and pvbe carry their real loads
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

* vbe/r probe, a short copy of p_vbe sized like the core probe
* its gate (0.12 pf at tt, -20 c) adds 0.4 % to the 31 pf of p_vbe and its copy in tsen_steer
xmvprobe vprobe_s xtop.pvbe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmvprobec vprobe xtop.pcas vprobe_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vvbe vprobe vprobe_d 0
xmvprobed vprobe_d vprobe_d 0 0 sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ramp time for the control block
vramp ramp 0 {ramp_us}
rramp ramp 0 1meg

.nodeset v(xtop.pbias)={vdd-0.5} v(xtop.xcore.ng)=1.2 v(xtop.ncas)=1.3 v(xtop.pcas)={vdd-0.7} v(xtop.ve1)=0.7 v(xtop.xcore.det)={vdd} v(xtop.pvbe)={vdd-0.5}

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
