tsen front-end ratio from -20 to 110 C
.include ../circuit/tsen_top.spice
.include frontend.inc

.control
set num_threads=1
set wr_singlescale
foreach tc -20 -10 0 10 20 27 30 40 50 60 70 80 90 100 110
  option temp = $tc
  alter vchg dc = 0
  alter vdis dc = 0
  op
  let supply = v(vdd)
  set high = "$&supply"
  let trip = v(xtop.xcomp.vref)
  echo "vref $&trip" > frontend_{$tc}.txt
  echo "tclk 100e-9" >> frontend_{$tc}.txt

  ac lin 1 100k 100k
  let cap_vc = abs(imag(i(vvc))) / (2 * pi * 100k)
  echo "cap $&cap_vc" >> frontend_{$tc}.txt

  alter vchg dc = $high
  tran 1u 810u 0 5u
  wrdata charge_{$tc}.txt v(vc) i(vvc)

  alter vchg dc = 0
  alter vdis dc = $high
  tran 1u 810u 0 5u
  wrdata discharge_{$tc}.txt v(vc) i(vvc)
end
.endc
.end
