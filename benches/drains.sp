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
op
let supply = v(vdd)
set high = "$&supply"

* Each state's capacitance is taken in fF above that of the first idle state, because a value
* passed from one analysis to the next keeps only six digits, 0.1 fF of 45 pF.
ac lin 1 100k 100k
let c = abs(imag(i(vvc))) / (2 * pi * 100k) * 1e15
set base = "$&c"
set sum_ptat = 0
set sum_nout = 0
set levels = 0
foreach level 0.4 0.5 0.6 0.7 0.8
  alter vvc dc = $level
  alter vchg dc = 0
  alter vdis dc = 0
  ac lin 1 100k 100k
  let c = abs(imag(i(vvc))) / (2 * pi * 100k) * 1e15 - $base
  set c_idle = "$&c"
  alter vchg dc = $high
  ac lin 1 100k 100k
  let c = abs(imag(i(vvc))) / (2 * pi * 100k) * 1e15 - $base
  set c_charge = "$&c"
  alter vchg dc = 0
  alter vdis dc = $high
  ac lin 1 100k 100k
  let c = abs(imag(i(vvc))) / (2 * pi * 100k) * 1e15 - $base
  let ptat_level = $c_charge - $c_idle
  let nout_level = c - $c_idle
  echo vc $level c_ptat_ff $&ptat_level c_nout_ff $&nout_level
  let sum = $sum_ptat + ptat_level
  set sum_ptat = "$&sum"
  let sum = $sum_nout + nout_level
  set sum_nout = "$&sum"
  let count = $levels + 1
  set levels = "$&count"
end
let ptat_ff = $sum_ptat / $levels
let nout_ff = $sum_nout / $levels
let delta_ff = ptat_ff - nout_ff
echo c_ptat_ff = $&ptat_ff
echo c_nout_ff = $&nout_ff
echo drain_delta_ff = $&delta_ff
.endc
.end
