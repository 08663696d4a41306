tsen supply current while converting, controller as the kit's standard cells
.include ../circuit/tsen_top.spice
.include $ROOT/build/tsen_ctrl_cells.spice
.include $ROOT/build/tsen_ctrl_gates.spice

vsup vdd 0 {vdd}

xtop vdd 0 trim0 trim1 trim2 trim3 trim4 chg dis rst vc comp_analog tsen_top
xctrl vdd 0 clk rst_n start comp avg0 avg1
+ levels levels levels levels levels levels levels levels levels
+ levels levels levels levels levels levels levels levels levels
+ chg dis rst count0 count1 count2 count3 count4 count5 count6 count7 count8 done busy err
+ result0 result1 result2 result3 result4 result5 result6 result7
+ result8 result9 result10 result11 result12 result13 result14 alert tsen_ctrl_gates

* one conversion a run, alert levels at 0
ravg0 avg0 0 1k
ravg1 avg1 0 1k
rlevels levels 0 1k

* code 16 on the trim pins
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

* 10 MHz clock with 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 50

vrst_n rst_n_source 0 pwl(0 0 100n 0 101n {vdd})
rrst_n rst_n_source rst_n 1k
vstart start_source 0 pwl(0 0 420n 0 421n {vdd} 620n {vdd} 621n 0)
rstart start_source start 1k

* The controller's comp pin is driven by a stand-in so that every converting state
* up to CHARGE is reached within a few microseconds. The comparator keeps its load.
vcomp comp_source 0 pwl(0 0 2.55u 0 2.551u {vdd} 3.65u {vdd} 3.651u 0 4.25u 0 4.251u {vdd})
rcomp comp_source comp 1k
ccomp_analog comp_analog 0 3f

* switch and status wires, as in the RTL co-simulation
cchg chg 0 20f
cdis dis 0 20f
crst rst 0 20f
ccount0 count0 0 10f
ccount1 count1 0 10f
ccount2 count2 0 10f
ccount3 count3 0 10f
ccount4 count4 0 10f
ccount5 count5 0 10f
ccount6 count6 0 10f
ccount7 count7 0 10f
ccount8 count8 0 10f
cdone done 0 10f
cbusy busy 0 10f
cerr err 0 10f
cresult0 result0 0 10f
cresult1 result1 0 10f
cresult2 result2 0 10f
cresult3 result3 0 10f
cresult4 result4 0 10f
cresult5 result5 0 10f
cresult6 result6 0 10f
cresult7 result7 0 10f
cresult8 result8 0 10f
cresult9 result9 0 10f
cresult10 result10 0 10f
cresult11 result11 0 10f
cresult12 result12 0 10f
cresult13 result13 0 10f
cresult14 result14 0 10f
calert alert 0 10f

.nodeset v(xtop.pbias)={vdd-0.55} v(xtop.xcore.ng)=1.2 v(xtop.ncas)=1.3 v(xtop.pcas)={vdd-0.7} v(xtop.ve1)=0.7 v(xtop.xvamp.pvbe)={vdd-0.55}

* the flops need small steps at the clock edges
.option klu method=trap trtol=1

.control
set num_threads=1
save v(chg) v(dis) v(rst) i(vsup)
tran 10n 4.8u 0 10n

meas tran rst_rise when v(rst)=0.9 rise=1
meas tran rst_fall when v(rst)=0.9 fall=1
meas tran chg_rise when v(chg)=0.9 rise=1
meas tran chg_fall when v(chg)=0.9 fall=1
meas tran dis_rise when v(dis)=0.9 rise=1
meas tran dis_fall when v(dis)=0.9 fall=1
meas tran charge_rise when v(chg)=0.9 rise=2

meas tran idle_a avg i(vsup) from=0.1505u to=0.3505u
meas tran reset_a avg i(vsup) from=0.5505u to=1.9505u
meas tran precharge_a avg i(vsup) from=2.1505u to=2.5505u
meas tran predischarge_a avg i(vsup) from=3.2505u to=3.6505u
meas tran charge_a avg i(vsup) from=4.3505u to=4.7505u

let idd_idle = -idle_a * 1e6
let idd_reset = -reset_a * 1e6
let idd_precharge = -precharge_a * 1e6
let idd_predischarge = -predischarge_a * 1e6
let idd_charge = -charge_a * 1e6
let idd = idd_reset
if idd_precharge gt idd
  let idd = idd_precharge
end
if idd_predischarge gt idd
  let idd = idd_predischarge
end
if idd_charge gt idd
  let idd = idd_charge
end

* each window must lie inside its state
let inside = (rst_rise gt 0.36u) & (rst_rise lt 0.55u) & (rst_fall gt 1.96u) & (chg_rise lt 2.15u) & (chg_fall gt 2.56u)
let inside = inside & (dis_rise lt 3.25u) & (dis_fall gt 3.66u) & (charge_rise lt 4.35u)
if inside eq 0
  echo "Error: a current window lies outside its state"
end
echo "idd_idle_ua = $&idd_idle"
echo "idd_reset_ua = $&idd_reset"
echo "idd_precharge_ua = $&idd_precharge"
echo "idd_predischarge_ua = $&idd_predischarge"
echo "idd_charge_ua = $&idd_charge"
echo "idd_ua = $&idd"
.endc
.end
