tsen conversion from the settled operating point, controller through d_cosim
.include ../circuit/tsen_top.spice
.include ctrl_cosim.inc
.option klu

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

* code 16 on the trim pins
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

* 10 MHz clock, rising every 100 ns from 100 ns
vclk_rate clk_rate 0 dc 1
aclk clk_rate clk clock
.model clock d_osc(cntl_array=[0 2] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180)

* reset released at 1 us, then one conversion
vrst_n rst_n_source 0 pwl(0 0 1u 0 1.002u {vdd})
rrst_n rst_n_source rst_n 1k
vstart start_source 0 pwl(0 0 1.525u 0 1.527u {vdd} 2.525u {vdd} 2.527u 0)
rstart start_source start 1k

.nodeset v(xtop.pbias)={vdd-0.5} v(xtop.xcore.ng)=1.2 v(xtop.ncas)=1.3 v(xtop.pcas)={vdd-0.7} v(xtop.ve1)=0.7 v(xtop.xvamp.pvbe)={vdd-0.5}

.control
set num_threads=1
save v(vdd) v(start) v(done) v(err) v(vc) v(comp) v(dis) v(xtop.xcomp.vref)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8)
tran 10n 105u 0 20n

* the conversion's record, read at 50 ns after done rises
meas tran tstart when v(start)=0.8 rise=1
meas tran tdone when v(done)=0.8 rise=1
meas tran rise_pre when v(vc)=v(xtop.xcomp.vref) rise=1 td=$&tstart
meas tran trip_pre when v(vc)=v(xtop.xcomp.vref) fall=1 td=$&rise_pre
meas tran rise_dis when v(vc)=v(xtop.xcomp.vref) rise=1 td=$&trip_pre
meas tran trip_dis when v(vc)=v(xtop.xcomp.vref) fall=1 td=$&rise_dis
meas tran vref_pre find v(xtop.xcomp.vref) at=$&trip_pre
meas tran vref_dis find v(xtop.xcomp.vref) at=$&trip_dis
let tsample = tdone + 50n
echo "tstart $&tstart" > conversion.txt
echo "tdone $&tdone" >> conversion.txt
echo "tclk 100e-9" >> conversion.txt
foreach name vdd err count0 count1 count2 count3 count4 count5 count6 count7 count8
  meas tran level find v($name) at=$&tsample
  echo "$name $&level" >> conversion.txt
end
echo "vref_pre $&vref_pre" >> conversion.txt
echo "vref_dis $&vref_dis" >> conversion.txt

set wr_singlescale
* every time point, so that the trip keeps its place against the clock
wrdata edges.txt v(comp) v(dis)
eprint clk > clock.txt
.endc
.end
