vbe/r amplifier loop gain
.include ../circuit/tsen_top.spice

vdd vdd 0 {vdd}

* the blocks of tsen_top, wired as there but for fb, which the injection source breaks between
* the tap mux of tsen_r2 and the amplifier input of tsen_vamp
xcore vdd 0 ve1 pbias pcas ncas ptat tsen_core
xvamp vdd 0 ve1 pbias pcas ncas fb_amp rtop vcopy tsen_vamp
xr2 vdd 0 rtop fb trim0 trim1 trim2 trim3 trim4 tsen_r2
xsteer vdd 0 pbias ptat vcopy chg dis rst vc tsen_steer
xcap vc 0 tsen_cap
xcomp vdd 0 pbias vc comp tsen_comp

cwire_ve1 ve1 0 20f
cwire_pbias pbias 0 60f
cwire_pcas pcas 0 40f
cwire_ncas ncas 0 40f
cwire_ptat ptat 0 10f
cwire_vcopy vcopy 0 30f
cwire_rtop rtop 0 10f
cwire_fb fb 0 20f
cwire_vc vc 0 30f
cwire_comp comp 0 10f

* series injection, whose ac magnitude the control block sets
vinject fb_amp fb dc 0 ac 0

* trim pins
vtrim0 tsrc0 0 0
vtrim1 tsrc1 0 0
vtrim2 tsrc2 0 0
vtrim3 tsrc3 0 0
vtrim4 tsrc4 0 {vdd}
rtrim0 tsrc0 trim0 1k
rtrim1 tsrc1 trim1 1k
rtrim2 tsrc2 trim2 1k
rtrim3 tsrc3 trim3 1k
rtrim4 tsrc4 trim4 1k

* switches open, vc held by the reset switch
rchg chg 0 1k
rdis dis 0 1k
rrst rst vdd 1k
ccomp comp 0 3f

* shunt injection at the break
iloop 0 fb dc 0 ac 0

.nodeset v(pbias)={vdd-0.5} v(xcore.ng)=1.2 v(ncas)=1.3 v(pcas)={vdd-0.7} v(ve1)=0.7 v(xcore.det)={vdd} v(xvamp.pvbe)={vdd-0.5}

.control
set num_threads=1
let worst = 1000
let worst_ugf = 0
foreach code 0 16 31
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8) % 2
  let b4 = floor($code / 16) % 2
  op
  * read the core's inner nets of the nodeset, so that the run fails where a layout has lost
  * their labels. ngspice only warns and drops a nodeset on a missing net.
  let nodeset_ng = v(xcore.ng)
  let nodeset_det = v(xcore.det)
  let vsup = v(vdd)
  alter vtrim0 dc = $&b0 * $&vsup
  alter vtrim1 dc = $&b1 * $&vsup
  alter vtrim2 dc = $&b2 * $&vsup
  alter vtrim3 dc = $&b3 * $&vsup
  alter vtrim4 dc = $&b4 * $&vsup
  alter @vinject[acmag] = 1
  alter @iloop[acmag] = 0
  ac dec 40 0.1 100meg
  let tv = -v(fb) / v(fb_amp)
  set vplot = $curplot

  alter @vinject[acmag] = 0
  alter @iloop[acmag] = 1
  ac dec 40 0.1 100meg
  let forward = -i(vinject)
  let ti = (1 - forward) / forward
  let tv = {$vplot}.tv
  let loopgain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = 180 + cph(loopgain) * 180 / pi
  meas ac ugf when gain_db = 0
  meas ac pm find phase_deg at = ugf
  meas ac dc_gain_db find gain_db at = 1
  echo code $code dc_gain_db $&dc_gain_db ugf $&ugf pm $&pm
  if pm lt worst
    let worst = pm
    let worst_ugf = ugf / 1000
  end
end
echo phase_margin_deg = $&worst
* unity-gain frequency of the code with the least phase margin
echo unity_gain_khz = $&worst_ugf
.endc
.end
