tsen conversions from a preset vc and after rst_n in CHARGE
.include ../../circuit/tsen_top.spice
.include ../../benches/ctrl_cosim.inc
.option klu

.param vc_start=0

vsup vdd 0 {vdd}

xtop vdd 0 trim0 trim1 trim2 trim3 trim4 chg dis rst vc comp tsen_top
xctrl vdd 0 clk rst_n start comp avg0 avg1
+ levels levels levels levels levels levels levels levels levels
+ levels levels levels levels levels levels levels levels levels
+ chg dis rst count0 count1 count2 count3 count4 count5 count6 count7 count8 done busy err
+ result0 result1 result2 result3 result4 result5 result6 result7
+ result8 result9 result10 result11 result12 result13 result14 alert tsen_ctrl_cosim

* one conversion a run, alert levels at 0
ravg0 avg0 0 1k
ravg1 avg1 0 1k
rlevels levels 0 1k

rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

vclk_rate clk_rate 0 dc 1
aclk clk_rate clk clock
.model clock d_osc(cntl_array=[0 2] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180)

* first conversion from the preset vc; the second is cut by rst_n in its CHARGE
* state; the third follows the cut one
vrst_n rst_n_source 0 pwl(0 0 1u 0 1.002u {vdd} 130u {vdd} 130.002u 0 131u 0 131.002u {vdd})
rrst_n rst_n_source rst_n 1k
vstart start_source 0 pwl(0 0 1.525u 0 1.527u {vdd} 2.525u {vdd} 2.527u 0
+ 95.025u 0 95.027u {vdd} 96.025u {vdd} 96.027u 0 133.025u 0 133.027u {vdd} 134.025u {vdd} 134.027u 0)
rstart start_source start 1k

.ic v(vc)={vc_start}
.nodeset v(xtop.pbias)={vdd-0.5} v(xtop.xcore.ng)=1.2 v(xtop.ncas)=1.3 v(xtop.pcas)={vdd-0.7} v(xtop.ve1)=0.7 v(xtop.xvamp.pvbe)={vdd-0.5}

.control
set num_threads=1
save v(vdd) v(vc) v(chg) v(dis) v(rst) v(done) v(err)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8)
tran 10n 228u 0 20n

meas tran vc_first find v(vc) at=0
meas tran done_first when v(done)=0.8 rise=1
meas tran done_last when v(done)=0.8 rise=2
meas tran charge_cut when v(chg)=0.8 rise=4
meas tran chg_before_cut find v(chg) at=129.9u
meas tran chg_after_cut find v(chg) at=130.5u
meas tran dis_after_cut find v(dis) at=130.5u
meas tran rst_after_cut find v(rst) at=130.5u

let first = done_first + 50n
let last = done_last + 50n
foreach name err count0 count1 count2 count3 count4 count5 count6 count7 count8
  meas tran {$name}_first find v({$name}) at=$&first
  meas tran {$name}_last find v({$name}) at=$&last
end

echo "vc_first $&vc_first" > cases.txt
echo "charge_cut $&charge_cut" >> cases.txt
echo "chg_before_cut $&chg_before_cut" >> cases.txt
echo "chg_after_cut $&chg_after_cut" >> cases.txt
echo "dis_after_cut $&dis_after_cut" >> cases.txt
echo "rst_after_cut $&rst_after_cut" >> cases.txt
foreach name err count0 count1 count2 count3 count4 count5 count6 count7 count8
  let value = {$name}_first
  echo "{$name}_first $&value" >> cases.txt
  let value = {$name}_last
  echo "{$name}_last $&value" >> cases.txt
end
.endc
.end
