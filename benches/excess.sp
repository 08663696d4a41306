tsen output copies against the core diode, vc held, at three temperatures
.include ../circuit/tsen_top.spice

vsup vdd 0 {vdd}
xtop vdd 0 trim0 trim1 trim2 trim3 trim4 chg dis rst vc comp tsen_top

* code 16, PTAT copy steered into vc
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k
vchg chg 0 dc {vdd}
vdis dis 0 dc 0
rrst rst 0 1k
ccomp comp 0 3f
vvc vc 0 dc 0.7

* Device currents need the schematic's names, so this deck runs with --schematic. It prints
* the copy and the b side of the core mirror against the diode side (a), and the source-drain
* voltage of each, which the cascodes above them set.
.control
set num_threads=1
foreach temperature -20 27 110
  option temp = $temperature
  op
  let ia = abs(@m.xtop.xcore.xmpa_0.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xtop.xcore.xmpa_1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xtop.xcore.xmpa_2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xtop.xcore.xmpa_3.msky130_fd_pr__pfet_01v8_lvt[id])
  let ib = abs(@m.xtop.xcore.xmpb_0.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xtop.xcore.xmpb_1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xtop.xcore.xmpb_2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xtop.xcore.xmpb_3.msky130_fd_pr__pfet_01v8_lvt[id])
  let ic = abs(@m.xtop.xcore.xmpc_0.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xtop.xcore.xmpc_1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xtop.xcore.xmpc_2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xtop.xcore.xmpc_3.msky130_fd_pr__pfet_01v8_lvt[id])
  let copy_pct = (ic / ia - 1) * 100
  let side_pct = (ib / ia - 1) * 100
  let vsd_a = (v(vdd) - v(xtop.xcore.pa)) * 1000
  let vsd_b = (v(vdd) - v(xtop.xcore.pb)) * 1000
  let vsd_c = (v(vdd) - v(xtop.xcore.pc)) * 1000
  echo excess $temperature copy_pct $&copy_pct side_pct $&side_pct vsd_a_mv $&vsd_a vsd_b_mv $&vsd_b vsd_c_mv $&vsd_c
  echo copy_excess_pct = $&copy_pct
  echo side_excess_pct = $&side_pct
end
.endc
.end
