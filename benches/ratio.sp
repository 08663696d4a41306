tsen front-end ratio at one temperature
.include ../circuit/tsen_top.spice
.include frontend.inc

.control
op
let supply = v(vdd)
let trip = v(xtop.xcomp.vref)
echo "vref $&trip" > frontend.txt
echo "tclk 100e-9" >> frontend.txt

ac lin 1 100k 100k
let cap_vc = abs(imag(i(vvc))) / (2 * pi * 100k)
echo "cap $&cap_vc" >> frontend.txt

alter vchg dc = $&supply
dc vvc 0.2 1.6 0.005
wrdata charge.txt i(vvc)

alter vchg dc = 0
alter vdis dc = $&supply
dc vvc 0.2 1.6 0.005
wrdata discharge.txt i(vvc)
.endc
.end
