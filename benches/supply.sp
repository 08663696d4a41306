tsen front-end ratio at both ends of the supply range
.include ../circuit/tsen_top.spice
.include frontend.inc

.control
set num_threads=1
set wr_singlescale
foreach level 1.62 1.98
  alter vsup dc = $level
  alter vchg dc = 0
  alter vdis dc = 0
  op
  let supply = v(vdd)
  set high = "$&supply"
  let trip = v(xtop.xcomp.vref)
  echo "vref $&trip" > frontend_{$level}.txt
  echo "tclk 100e-9" >> frontend_{$level}.txt

  ac lin 1 100k 100k
  let cap_vc = abs(imag(i(vvc))) / (2 * pi * 100k)
  echo "cap $&cap_vc" >> frontend_{$level}.txt

  alter vchg dc = $high
  tran 1u 810u 0 5u
  wrdata charge_{$level}.txt v(vc) i(vvc)

  alter vchg dc = 0
  alter vdis dc = $high
  tran 1u 810u 0 5u
  wrdata discharge_{$level}.txt v(vc) i(vvc)
end
.endc
.end
