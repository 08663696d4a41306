tsen front-end ratio at one temperature
.include ../circuit/tsen_top.spice
.include frontend.inc

.control
set num_threads=1
set wr_singlescale
op
let supply = v(vdd)
set high = "$&supply"
let trip = v(xtop.xcomp.vref)
echo "vref $&trip" > frontend.txt
echo "tclk 100e-9" >> frontend.txt

ac lin 1 100k 100k
let cap_vc = abs(imag(i(vvc))) / (2 * pi * 100k)
echo "cap $&cap_vc" >> frontend.txt

alter vchg dc = $high
tran 1u 810u 0 5u
wrdata charge.txt v(vc) i(vvc)

alter vchg dc = 0
alter vdis dc = $high
tran 1u 810u 0 5u
wrdata discharge.txt v(vc) i(vvc)
.endc
.end
