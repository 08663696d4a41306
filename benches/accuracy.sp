tsen currents of the front end at three temperatures, one mismatch sample
.include ../circuit/tsen_top.spice
.option method=gear

vsup vdd 0 {vdd}
xtop vdd 0 trim0 trim1 trim2 trim3 trim4 chg dis rst vc comp tsen_top

* code 16
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

* charge for 20 us, then discharge for 20 us, vc held in the middle of the ramp
vchg chg_on 0 pwl(0 0 1u 0 1.01u 1 20u 1 20.01u 0)
vdis dis_on 0 pwl(0 0 21u 0 21.01u 1)
bchg chg_drive 0 v = v(vdd) * v(chg_on)
bdis dis_drive 0 v = v(vdd) * v(dis_on)
rchg chg_drive chg 1k
rdis dis_drive dis 1k
rrst rst 0 1k
ccomp comp 0 3f
vvc vc 0 dc 0.6

* Each temperature is one transient from its own operating point, so the sample's mismatch is
* the same at all three. The ratio is read with vc held, which misses what the ramp adds
* (output resistance and drain capacitance), but that is common to every sample.
.control
set num_threads=1
foreach temperature -20 27 110
  option temp = $temperature
  tran 0.1u 40u 0 0.1u
  meas tran iptat find i(vvc) at = 19.5u
  meas tran ivbe find i(vvc) at = 39.5u
  let ratio = 256 * abs(iptat / ivbe)
  * a missing or reversed current must not give a count
  if iptat gt 1e-7 and ivbe lt -1e-7
    echo front $temperature $&ratio
  else
    echo "no front-end currents at $temperature C"
  end
end
.endc
.end
