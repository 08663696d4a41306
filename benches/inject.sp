tsen charge injected into vc by the steering edges of one conversion
.include ../circuit/tsen_top.spice

vsup vdd 0 {vdd}
xtop vdd 0 trim0 trim1 trim2 trim3 trim4 chg dis rst vc comp tsen_top

* code 16 on the trim pins
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

* The edges of one conversion: PREDISCHARGE hands over to CHARGE at 5 us with vc at vref,
* and CHARGE to DISCHARGE at 15 us with vc at the top of the ramp. Both steps of the held vc
* lie outside the windows around the edges.
.param vlow=0.4 vhigh=0.8
vdis dis_drive 0 dc 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 15u 0 15.001u {vdd})
vchg chg_drive 0 dc 0 pwl(0 0 5u 0 5.001u {vdd} 15u {vdd} 15.001u 0)
vrst rst_drive 0 dc 0
rchg chg_drive chg 1k
rdis dis_drive dis 1k
rrst rst_drive rst 1k
ccomp comp 0 3f
vvc vc 0 ac 1 pwl(0 {vlow} 9u {vlow} 10u {vhigh} 20u {vhigh})

* The injected charge is some 1e-5 of the charge that flows in the windows. Trapezoidal
* integration rings in the current of the source that holds vc on 45 pF, and the window means
* take the ringing for charge, so the bench integrates by Gear. The options sit on a dot line,
* because reset drops those set in the control block.
.option reltol=1e-6 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
set wr_singlescale
op
let supply = v(vdd)
set high = "$&supply"
let trip = v(xtop.xcomp.vref)
set s_trip = "$&trip"
ac lin 1 100k 100k
let cap_vc = abs(imag(i(vvc))) / (2 * pi * 100k)
set s_cap = "$&cap_vc"
alter vchg dc = $high
op
let ptat = i(vvc)
alter vchg dc = 0
let top = $s_trip + 256 * 100e-9 * ptat / $s_cap
set s_top = "$&top"
alterparam vlow = $s_trip
alterparam vhigh = $s_top
reset
tran 2n 20u 0 20n
wrdata inject.txt i(vvc)
echo "vlow $s_trip" > levels.txt
echo "vhigh $s_top" >> levels.txt
.endc
.end
