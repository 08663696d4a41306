.subckt tsen_ctrl_cosim vdd vss clk rst_n start comp chg dis rst
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 done busy err

* input pins
cclk clk vss 2f
crst_n rst_n vss 2f
cstart start vss 2f
ccomp comp vss 2f

* The clock bridge has one threshold, because Icarus counts 0 to x and x to 1 as two edges.
* The other inputs get the same single threshold so that comp never reaches the synchroniser as x.
ainputs [clk rst_n start comp] [dclk drst_n dstart dcomp] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

actrl [dclk drst_n dstart dcomp]
+ [dchg ddis drst dcount8 dcount7 dcount6 dcount5 dcount4 dcount3 dcount2 dcount1 dcount0 ddone dbusy derr] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tsen_ctrl.vvp"] delay=300p

aoutputs [dchg ddis drst dcount0 dcount1 dcount2 dcount3 dcount4 dcount5 dcount6 dcount7 dcount8 ddone dbusy derr]
+ [chg_out dis_out rst_out count0_out count1_out count2_out count3_out count4_out count5_out count6_out count7_out count8_out
+ done_out busy_out err_out] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p

* switch drivers and wires
rchg chg_out chg 1k
cchg chg vss 20f
rdis dis_out dis 1k
cdis dis vss 20f
rrst rst_out rst 1k
crst rst vss 20f

* status pins
rcount0 count0_out count0 1k
ccount0 count0 vss 10f
rcount1 count1_out count1 1k
ccount1 count1 vss 10f
rcount2 count2_out count2 1k
ccount2 count2 vss 10f
rcount3 count3_out count3 1k
ccount3 count3 vss 10f
rcount4 count4_out count4 1k
ccount4 count4 vss 10f
rcount5 count5_out count5 1k
ccount5 count5 vss 10f
rcount6 count6_out count6 1k
ccount6 count6 vss 10f
rcount7 count7_out count7 1k
ccount7 count7 vss 10f
rcount8 count8_out count8 1k
ccount8 count8 vss 10f
rdone done_out done 1k
cdone done vss 10f
rbusy busy_out busy 1k
cbusy busy vss 10f
rerr err_out err 1k
cerr err vss 10f
.ends
