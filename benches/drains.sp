tsen drain-node capacitance that each steering state adds at vc
.include ../circuit/tsen_top.spice

vsup vdd 0 {vdd}
xtop vdd 0 trim0 trim1 trim2 trim3 trim4 chg dis rst vc comp tsen_top

* code 16
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

* switches, set by the control block
vchg chg 0 dc 0
vdis dis 0 dc 0
rrst rst 0 1k
ccomp comp 0 3f

vvc vc 0 dc 0.4 ac 1

* During CHARGE ptat follows vc, and during DISCHARGE nout does, so each state's capacitance at
* vc above that of the idle state is the drain node that the conversion charges with C. The
* levels span the ramp from vref up, and their mean is the difference that the count sees.
.control
set num_threads=1
let vsup = v(vdd)
let levels = vector(5) * 0.1 + 0.4
let c_ptat = levels * 0
let c_nout = levels * 0
let w = 2 * pi * 100k
let k = 0
while k < length(levels)
  let level = levels[k]
  alter vvc dc = $&level
  alter vchg dc = 0
  alter vdis dc = 0
  ac lin 1 100k 100k
  let c_idle = abs(imag(i(vvc))) / w
  alter vchg dc = $&vsup
  ac lin 1 100k 100k
  let c_charge = abs(imag(i(vvc))) / w
  alter vchg dc = 0
  alter vdis dc = $&vsup
  ac lin 1 100k 100k
  let c_discharge = abs(imag(i(vvc))) / w
  let ptat_level = (c_charge - c_idle) * 1e15
  let nout_level = (c_discharge - c_idle) * 1e15
  let c_ptat[k] = ptat_level
  let c_nout[k] = nout_level
  echo vc $&level c_ptat_ff $&ptat_level c_nout_ff $&nout_level
  let k = k + 1
end
let ptat_ff = mean(c_ptat)
let nout_ff = mean(c_nout)
let delta_ff = ptat_ff - nout_ff
echo c_ptat_ff = $&ptat_ff
echo c_nout_ff = $&nout_ff
echo drain_delta_ff = $&delta_ff
.endc
.end
