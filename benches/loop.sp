vbe/r amplifier loop gain
.option num_threads=1

vdd vdd 0 {vdd}
xcore vdd 0 ve1 pbias pcas ncas tsen_core
xvbe vdd 0 ve1 pbias pcas ncas trim0 trim1 trim2 trim3 trim4 pvbe tsen_vbe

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

* steer and comparator copies
xmptat ptat_s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=20 ad=92.8 as=92.8 pd=640.6 ps=640.6
xmptatc ptat pcas ptat_s vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
vptat ptat 0 0.6
xmcomp comp_s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=20 ad=92.8 as=92.8 pd=640.6 ps=640.6
xmcompc comp pcas comp_s vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
vcomp comp 0 0.4
xmvcopy vcopy pvbe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=20 ad=92.8 as=92.8 pd=640.6 ps=640.6
vvcopy vcopy 0 0.7

* current injection at the break, through the cell's inner net
iloop 0 xvbe.fb dc 0 ac 0

.nodeset v(pbias)={vdd-0.55} v(xcore.ng)=1.2 v(ncas)=1.3 v(pcas)={vdd-0.7} v(ve1)=0.7 v(xcore.st)={vdd} v(pvbe)={vdd-0.55}

.control
let worst = 1000
let worst_ugf = 0
foreach code 0 16 31
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8) % 2
  let b4 = floor($code / 16) % 2
  op
  let vsup = v(vdd)
  alter vtrim0 dc = $&b0 * $&vsup
  alter vtrim1 dc = $&b1 * $&vsup
  alter vtrim2 dc = $&b2 * $&vsup
  alter vtrim3 dc = $&b3 * $&vsup
  alter vtrim4 dc = $&b4 * $&vsup
  alter @v.xvbe.vloop[acmag] = 1
  alter @iloop[acmag] = 0
  ac dec 40 0.1 100meg
  let tv = -v(xvbe.fb) / v(xvbe.fbi)
  set vplot = $curplot

  alter @v.xvbe.vloop[acmag] = 0
  alter @iloop[acmag] = 1
  ac dec 40 0.1 100meg
  let forward = -i(v.xvbe.vloop)
  let ti = (1 - forward) / forward
  let tv = {$vplot}.tv
  let loopgain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = 180 + cph(loopgain) * 180 / pi
  meas ac ugf when gain_db = 0
  meas ac pm find phase_deg at = ugf
  meas ac dc_gain_db find gain_db at = 1
  echo code $code dc_gain_db $&dc_gain_db ugf $&ugf pm $&pm
  if pm < worst
    let worst = pm
    let worst_ugf = ugf / 1000
  end
end
echo phase_margin_deg = $&worst
echo unity_gain_khz = $&worst_ugf
.endc
.end
