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

vvc vc 0 dc 0.5 ac 1

* During CHARGE ptat follows vc once the PMOS switch leaves saturation, and during DISCHARGE
* nout follows it through the NMOS switch, so the capacitance that each state adds at vc over
* the idle state is what the conversion charges beside C. It is read at the middles of five
* equal parts of the corner's own ramp, from vref up to where 256 cycles of Iptat bring vc, and
* their mean is the difference that the count sees.
.control
set num_threads=1
op
let supply = v(vdd)
let trip = v(xtop.xcomp.vref)
set supply = "$&supply"
set trip = "$&trip"
alter vchg dc = $supply
op
let iptat = i(vvc)
set iptat = "$&iptat"
alter vchg dc = 0
alter vdis dc = $supply
op
let ivbe = i(vvc)
set ivbe = "$&ivbe"
alter vdis dc = 0
ac lin 1 100k 100k
let cap = abs(imag(i(vvc))) / (2 * pi * 100k)
let top = $trip + 256 * 100n * abs($iptat) / cap
set top = "$&top"
echo vref $trip ramp_top $top

* a value carried from one analysis to the next keeps six digits, 0.1 fF of 45 pF, so each
* state is taken in fF above the first idle one
let base = cap * 1e15
set base = "$&base"
set ptat_total = 0
set nout_total = 0
foreach part 0.1 0.3 0.5 0.7 0.9
  let level = $trip + $part * ($top - $trip)
  set level = "$&level"
  alter vvc dc = $level
  alter vchg dc = 0
  alter vdis dc = 0
  ac lin 1 100k 100k
  let c_idle = abs(imag(i(vvc))) / (2 * pi * 100k) * 1e15 - $base
  set c_idle = "$&c_idle"
  alter vchg dc = $supply
  ac lin 1 100k 100k
  let c_ptat = abs(imag(i(vvc))) / (2 * pi * 100k) * 1e15 - $base - $c_idle
  set c_ptat = "$&c_ptat"
  alter vchg dc = 0
  alter vdis dc = $supply
  ac lin 1 100k 100k
  let c_nout = abs(imag(i(vvc))) / (2 * pi * 100k) * 1e15 - $base - $c_idle
  echo vc $level c_ptat_ff $c_ptat c_nout_ff $&c_nout
  let ptat_total = $ptat_total + $c_ptat
  let nout_total = $nout_total + c_nout
  set ptat_total = "$&ptat_total"
  set nout_total = "$&nout_total"
end
* a state that steers no current into vc would add no drain node and pass, so the figures
* are printed only when chg and dis each move at least 0.1 ua, in opposite directions
let ptat_ff = $ptat_total / 5
let nout_ff = $nout_total / 5
let delta_ff = ptat_ff - nout_ff
let iptat = $iptat
let ivbe = $ivbe
if iptat * ivbe lt 0 and abs(iptat) gt 1e-7 and abs(ivbe) gt 1e-7
  echo c_ptat_ff = $&ptat_ff
  echo c_nout_ff = $&nout_ff
  echo drain_delta_ff = $&delta_ff
else
  echo "no current steered into vc: iptat $iptat A, ivbe $ivbe A"
end
.endc
.end
