tsen_ctrl as sky130_fd_sc_hd cells, supply current in each state up to CHARGE

.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* signoff drops this copy of the kit's cells and supplies its own
.include $ROOT/build/tsen_ctrl_cells.spice
.include $ROOT/build/tsen_ctrl_gates.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* clock and pins through their source resistance
vclock clk_src vss PULSE(0 {vdd} 50n 1n 1n 49n 100n)
rclock clk_src clk 50
vreset rst_n_src vss PWL(0 0 300n 0 301n {vdd})
rreset rst_n_src rst_n 1k
vstart start_src vss PWL(0 0 1020n 0 1021n {vdd} 1220n {vdd} 1221n 0)
rstart start_src start 1k

* comparator stand-in: vc crosses vref in PRECHARGE, again in PREDISCHARGE, and rises in CHARGE
vcomp comp_src vss PWL(0 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd})
rcomp comp_src comp 1k

xctrl vdd vss clk rst_n start comp avg0 avg1
+ levels levels levels levels levels levels levels levels levels
+ levels levels levels levels levels levels levels levels levels
+ chg dis rst count0 count1 count2 count3 count4 count5 count6 count7 count8 done busy err
+ result0 result1 result2 result3 result4 result5 result6 result7
+ result8 result9 result10 result11 result12 result13 result14 alert tsen_ctrl_gates

* one conversion a run, alert levels at 0
ravg0 avg0 vss 1k
ravg1 avg1 vss 1k
rlevels levels vss 1k

* switch wires and the steering buffers behind them
cchg chg vss 20f
cdis dis vss 20f
crst rst vss 20f

.save v(chg) v(dis) v(rst) v(busy) v(done) i(vsupply)
.option klu method=trap trtol=1
.tran 10n 10u

* sequence
.meas tran rst_rise when v(rst)='vdd/2' rise=1
.meas tran rst_fall when v(rst)='vdd/2' fall=1
.meas tran reset_cycles param='(rst_fall - rst_rise) / 100n'
.meas tran chg_rise when v(chg)='vdd/2' rise=1
.meas tran chg_fall when v(chg)='vdd/2' fall=1
.meas tran precharge_cycles param='(chg_fall - chg_rise) / 100n'
.meas tran dis_rise when v(dis)='vdd/2' rise=1
.meas tran dis_fall when v(dis)='vdd/2' fall=1
.meas tran predischarge_cycles param='(dis_fall - dis_rise) / 100n'
.meas tran charge_start when v(chg)='vdd/2' rise=2
.meas tran busy_rise when v(busy)='vdd/2' rise=1

* supply current over whole cycles of each state
.meas tran idle_a avg i(vsupply) from=0.4505u to=0.9505u
.meas tran reset_a avg i(vsupply) from=1.1505u to=2.5505u
.meas tran precharge_a avg i(vsupply) from=2.7505u to=3.9505u
.meas tran predischarge_a avg i(vsupply) from=4.6505u to=5.9505u
.meas tran charge_a avg i(vsupply) from=7.0505u to=9.9505u
.meas tran idd_idle_ua param='-idle_a * 1e6'
.meas tran idd_reset_ua param='-reset_a * 1e6'
.meas tran idd_precharge_ua param='-precharge_a * 1e6'
.meas tran idd_predischarge_ua param='-predischarge_a * 1e6'
.meas tran idd_charge_ua param='-charge_a * 1e6'

.control
set num_threads=1
.endc
.end
