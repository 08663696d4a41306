# tsen

tsen is an on-die thermal sensor IP for the power and throttling controller of an application processor, built in SKY130 for 1.62 to 1.98 V and -20 to 110 C. It converts the die temperature to a 9-bit count within 1024 cycles of a 10 MHz clock, at finer than 1 C per code over the whole range. A fixed cubic maps the count to degrees.

The conversion is ratiometric dual slope. A PTAT current, VT·ln(8)/R1, charges a 45 pF MIM capacitor for exactly 256 clock cycles, and a VBE/R2 current then discharges it until the comparator trips. Every conversion starts from that same trip point, reached by a short pre-discharge with the VBE/R2 current, so

    N = 256 · Iptat / Ivbe = 256 · (R2 / R1) · VT · ln(8) / VBE1

depends on neither R, C, nor the comparator's threshold and delay. R1 and R2 are strings of one res_high_po unit segment, so only their ratio enters.

## Block diagram

```
  tsen_core  -- pbias, pcas, ncas ------------------------------+
  Q1 + 8 x Q8, R1, NMOS pair,  |                                |
  PMOS mirror and PTAT copy,   | ve1                            |
  start-up                     v                                v
        |           tsen_vamp: amplifier, P_vbe  <-- fb --  tsen_r2: R2 taps, tap mux <-- trim[4:0]
        |           and its copy   \-- rtop ------------------>^
        | ptat                     | vcopy
        v                          v
                    tsen_steer: switches, VBE/R sink mirror, reset switch
                               | vc               ^ chg dis rst
                               v                  |
                    tsen_cap (45 pF)       tsen_ctrl --> count[8:0] result[14:0] done busy err alert
                    tsen_comp: vc against vref --comp--^   ^ clk rst_n start avg[1:0] alert_th[8:0] alert_clr[8:0]
```

| block | file | contents | drawn by | size (um) | area (um2) |
| --- | --- | --- | --- | --- | --- |
| tsen_core | `circuit/tsen_core.spice` | nine pnp_05v5_W3p40L3p40 for the 1:8 pair and two more under the cascode biases, R1 of 19 unit segments, cascoded nfet_01v8_lvt pair, pfet_01v8_lvt mirror (W 320 L 20, both sides cascoded on pcas), the PTAT output copy (W 320 L 20) in the mirror's row with its cascode onto ptat, cascode biases, current-sensing start-up | `layout/tsen_core.tcl` | 309.92 x 202.50 | 62,759 |
| tsen_vamp | `circuit/tsen_vamp.spice` | folded-cascode amplifier with a pfet_01v8_lvt input pair, sink bias, P_vbe (four fingers W 80 L 20) and its cascode onto rtop, the VBE/R output copy (four fingers W 80 L 20) in P_vbe's row with its cascode onto vcopy, 7.3 pF of MIM on pvbe, pvbe start-up | `layout/tsen_vamp.tcl` | 248.52 x 194.60 | 48,362 |
| tsen_r2 | `circuit/tsen_r2.spice` (typed out by `circuit/tsen_r2.tcl`) | R2 string of 227 unit segments from rtop to vss with 32 taps, trim inverters, 5-level tap mux onto fb | `layout/tsen_r2.tcl` | 83.23 x 174.99 | 14,565 |
| tsen_steer | `circuit/tsen_steer.spice` | cascoded VBE/R sink mirror, steering switches with dump nodes, nout pad, reset switch, control buffers | `layout/tsen_steer.tcl` | 237.02 x 66.30 | 15,714 |
| tsen_comp | `circuit/tsen_comp.spice` | two-stage open-loop comparator with PMOS input and its own vref of 0.35 to 0.45 V | `layout/tsen_comp.tcl` | 54.82 x 176.30 | 9,665 |
| tsen_cap | `circuit/tsen_cap.spice` (typed out by `circuit/tsen_cap.tcl`) | 25 cap_mim_m3_1 units of 30 x 30 um | `layout/tsen_cap.tcl` | 165.86 x 170.70 | 28,312 |
| analog blocks | | | | | 179,377 |
| tsen_ctrl | `rtl/tsen_ctrl.sv` | synchroniser, sequencer, 9-bit counter, count register, runs of 1, 4, 16 or 64 conversions with their 15-bit sum, the mean and the alert (99 flops, 451 sky130_fd_sc_hd cells) | stock OpenROAD flow | | |

The sizes are the cells' bounding boxes in the built GDS (`make layout-plot` prints them), and the areas are those recorded by the LVS of each block's configuration. The controller's flops and cells are those of its own synthesis (`make rtl`), before the flow adds buffers. The blocks are not yet placed in one top cell, so the total is the sum of the blocks and holds no wiring between them.

`circuit/tsen_top.spice` wires the analog blocks and is included by the testbenches. The VBE/R loop closes through the top-level nets fb and rtop: tsen_vamp forces the tap that tsen_r2 selects onto fb to VBE1 by driving rtop, the top of the string, through P_vbe. The loop bench wires the blocks itself, as tsen_top does but for fb, which its injection source breaks between the tap mux and the amplifier input, so no netlist of the product holds a source. Wide devices are written as repeated fingers of W 80 (five for the comparator's reference diode), since the kit's standard binned library refuses a finger wider than 100 um.

## Model

`model/tsen_model.sv` is a real-number model of the analog blocks around the real controller, `rtl/tsen_ctrl.sv`, for Icarus (`-g2012`). With T in kelvin, Tr = 300.15 K and dT = T - Tr, it computes

    VBE1  = vg0 - (vg0 - vbe1_r)·T/Tr - (eta - 1)·VT·ln(T/Tr)
    dVBE  = VT·ln(8·rho) + vos_core
    Rseg  = rseg_r·(1 + tc1·dT + tc2·dT²),   R1 = 19·Rseg,   R2 = (211 - (code - 16))·Rseg
    Iptat = a_p·(1 + a_p_tc·dT + a_p_tc2·dT² + a_p_tc3·dT³)·dVBE/R1·(1 - g_p·(vc - vref))
    Ivbe  = a_v·(1 + a_v_tc·dT + a_v_tc2·dT² + a_v_tc3·dT³)·(VBE1 + vamp)/R2·(1 + g_v·(vc - vref))
    vref  = vref_r + vref_tc·dT

and integrates vc in closed form between switch events, on cap + c_ptat during CHARGE and on cap + c_nout during DISCHARGE, since each output's drain node follows vc while it is steered there. The model bench takes both drain capacitances from the drains deck at its corner's temperature and uses them at every temperature. comp follows vc through vref after td_rise or td_fall. The start residue after PREDISCHARGE and the carry of continuous mode come out of the integration. An input, residue, raises the level at which PREDISCHARGE starts by a fraction of one discharge cycle, which sweeps the start of CHARGE evenly across one code. The parameters are read from a file of `key value` lines, and a missing, unknown, repeated or non-numeric key stops the simulation.

The gains of the two output currents are cubic in temperature. The mirrors of the core and of the output copies run at a source-drain voltage of a few VT, where a weak-inversion current still follows it, and the cascodes above them shift those voltages apart by a few millivolts, most at ff and 110 C. The gains therefore rise at the hot end faster than a straight line allows (the failures list, gain of the output copies at the hot end).

The model bench writes that file at each corner from block sweeps of the corner's netlists (`model/model_fit.tcl`), with the output currents swept at all 15 temperatures from -20 to 110 C, and `model/model.tcl` runs the driver `model/tsen_model_tb.sv` and carries out the datasheet's trim. From the same sweeps the bench computes the transistors' front-end ratio at every 10 C, as the tempsweep bench defines it, and compares the model's ratio with it (model_ratio_agreement). The bench also reads the start phase of its own transistor conversion, the delay from the PREDISCHARGE trip to the next rising clock edge in clock periods, and converts the model at the residue that gives the same phase, so the two single conversions are compared at the same start (model_agreement). `tests/cases/model_tt.params` is a typical part fitted by hand to the typical tempsweep counts, for the tests and the logic bench only.

The bench then carries out the datasheet's trim in averaged mode. After the code is chosen, one reading of 16 conversions at that code and 27 C, result / 64 through the cubic, gives the residual offset, which is subtracted from every later reading. The readings come from the controller itself: the driver sets avg for K = 16, pulses start once and takes result at done, and it prints each single count, which the tests compare with K times the front-end ratio. The bench reads K = 16 at every 10 C from -20 to 110 C with the start residue at k/8 of a code, and prints the worst error after the offset (trimmed_error_avg, own row at 0.5 C with a stretch row at 0.25 C), the offset, and the cycles from start to done of each K at -20 and 110 C. The errors go to `trimmed_errors_avg.txt` in the run folder, beside `trimmed_errors.txt` of the single conversions.

In the clean-clone run of `.ci/run` on commit a3e0982 (2026-12-26, the run of the results below) the averaged trim gave:

| corner | trim code | residual offset (C) | trimmed_error_avg (C) | where | status |
| --- | --- | --- | --- | --- | --- |
| tt | 16 | -0.002 | 0.13 | -20 C | met, and the stretch of 0.25 C |
| slow_cold | 15 | +0.267 | 0.20 | -20 C | met, and the stretch of 0.25 C |
| fast_hot | 17 | -0.272 | 0.62 | 110 C | missed (0.5 C) |

At fast_hot the error stays at or below 0.23 C up to 90 C and then rises to 0.34 C at 100 C and 0.62 C at 110 C, which is the high-temperature excess of the front-end ratio at ff, 1.98 V that a trim at 27 C can't reach (the failures list, averaged reading at the hot end of fast_hot). The row stands in `signoff/pending`.

![averaged reading after trim and offset](doc/trimmed_error_avg.png)

The plot shows the error of every averaged reading (14 temperatures, 8 start residues each) of that run, drawn by `doc/plots.sh`.

An averaged run takes the first conversion from IDLE and then 256 + N + 1 cycles for each further conversion. The model at tt (same run, code 16, start residue 0) took these cycles from start to done:

| temperature | K = 1 | K = 4 | K = 16 | K = 64 |
| --- | --- | --- | --- | --- |
| -20 C | 729 | 2014 | 7154 | 27714 |
| 110 C | 836 | 2756 | 10432 | 41138 |

At 10 MHz a reading of K = 16 takes 0.72 to 1.04 ms, and one of K = 64 takes 2.8 to 4.1 ms.

## Results

The figures below come from one run of `.ci/run` in a clean clone of commit a3e0982 with an empty HOME and a copy of the shared lock beside it, on this machine's 8 cores (2026-12-26), and are the worst over the row's corners and conditions. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 110 C, resistors and capacitors low). In every bench every analog block is the netlist extracted from its layout. The controller is RTL through d_cosim in the conversions, and the kit's standard cells in the current bench, whose cells signoff counts as schematics, so that row prints "met on the schematic". The model's parameters are fitted at each corner from block sweeps of the same extracted netlists. The block rows are judged in each block's own configuration, with that block extracted and the others as schematics around it, which have lost their own wire estimates since they were drawn.

| row | configuration | limit | worst figure | where | view | status |
| --- | --- | --- | --- | --- | --- | --- |
| untrimmed reading at tt, -20, 27 and 110 C (function_typical) | tsen | at most 1.5 C | 0.30 C | tt, 110 C | extracted | met |
| untrimmed reading at every corner (function_corners) | tsen | at most 10 C | 1.35 C | fast_hot | extracted | met |
| cycles from start to a held count (conversion_cycles) | tsen | at most 1024 | 809 | slow_cold | extracted | met |
| least slope of the count, -20 to 110 C (resolution) | tsen | at least 1.0 codes/C | 1.113 codes/C | tt | extracted | met |
| error after one-point trim at 27 C, -20 to 110 C, at the supply of the trim (trimmed_error) | tsen | at most 3.0 C | 1.00 C | fast_hot, 0 C | model, fitted on the extracted blocks | met |
| the same against the stretch limit (trimmed_error_stretch) | tsen | at most 2.0 C | 1.00 C | fast_hot, 0 C | model, fitted on the extracted blocks | met (stretch, gates nothing) |
| model count against a transistor conversion at the same start phase (model_agreement) | tsen | at most 1 code | 0 codes | every corner | model against extracted | met |
| model's front-end ratio against the transistors', every 10 C (model_ratio_agreement, own row) | tsen | at most 0.5 code | 0.32 code | fast_hot, 110 C | model against extracted | met |
| error of an averaged reading (K = 16) after the one-point trim and the residual offset, -20 to 110 C (trimmed_error_avg, own row) | tsen | at most 0.5 C | 0.62 C | fast_hot, 110 C | model, fitted on the extracted blocks | missed, pending |
| the same against the stretch limit (trimmed_error_avg_stretch, own row) | tsen | at most 0.25 C | 0.62 C | fast_hot, 110 C | model, fitted on the extracted blocks | missed (stretch, gates nothing) |
| untrimmed error at 27 C, 1 sigma of 30 mismatch samples (mismatch_untrimmed) | tsen | at most 2.5 C | 1.09 C | tt | extracted | met |
| error after the trim at -20 C, three sigma about the mean of 30 mismatch samples (trimmed_error_3sigma_cold, own row) | tsen | at most 1.5 C | 0.69 C | tt | extracted, vc held | met |
| error after the trim at 110 C, three sigma about the mean of 30 mismatch samples (trimmed_error_3sigma_hot, own row) | tsen | at most 1.5 C | 0.94 C | tt | extracted, vc held | met |
| the same two against the stretch limit (trimmed_error_3sigma_cold_stretch, trimmed_error_3sigma_hot_stretch, own rows) | tsen | at most 0.25 C | 0.69 and 0.94 C | tt | extracted, vc held | missed (stretch, gates nothing) |
| count shift between resistor corners at 27 C (res_corner_shift) | tsen | at most 2 codes | 0.06 code | slow_cold | extracted | met |
| count shift from 1.62 to 1.98 V at 27 C (supply_shift) | tsen | at most 1 code | 0.73 code | fast_hot | extracted | met |
| start-up of the core and the VBE/R branch, 10 us and 1 ms ramps at -20 and 110 C (startup) | tsen | at most 1 % | 0.30 % | slow_cold, 10 us, -20 C | extracted | met |
| restart of the core and the VBE/R branch after a 10 us supply dip to 0 V or 1.0 V, -20 and 110 C (dip_restart, own row) | tsen | at most 1 % | 0.37 % | slow_cold, 0 V, -20 C | extracted | met |
| supply current while converting, logic included (supply_current) | tsen | at most 80 uA | 29.0 uA | tt, CHARGE | extracted, controller as standard cells | met |
| VBE/R loop phase margin at -20 and 110 C (vbe_loop_stability) | tsen | at least 60 deg | 66.9 deg | slow_cold, -20 C | extracted | met |
| the same against the margin before drawing (vbe_loop_margin, own row) | tsen | at least 65 deg | 66.9 deg | slow_cold, -20 C | extracted | met |
| C_ptat - C_nout, mean over the corner's ramp (drain_capacitance, own row) | tsen | within 20 fF | -13.6 fF | slow_cold | extracted | met |
| self-checking controller bench around the model (logic_bench) | tsen | 0 failures | 0 | | RTL with the model | met |
| controller outputs unknown after reset (logic_reset) | tsen | 0 outputs | 0 | | RTL and gate level | met |
| routing and design-rule violations in the stock flow (flow_violations) | tsen | 0 | 0 | | routed controller | met |
| setup slack, three corners, 5 % derate (flow_setup_slack) | tsen | at least 0 ns | 74.27 ns | slow, -40 C | routed controller | met |
| hold slack, three corners, 5 % derate (flow_hold_slack) | tsen | at least 0 ns | 0.097 ns | fast | routed controller | met |
| start-up of the drawn core alone (core_startup) | tsen_core | at most 1 % | 0.30 % | slow_cold, 10 us, -20 C | extracted core | met |
| loop phase margin with the drawn amplifier (vbe_loop_stability) | tsen_vamp | at least 60 deg | 68.9 deg | slow_cold, -20 C | extracted tsen_vamp | met |
| least slope with the drawn string and mux (resolution) | tsen_r2 | at least 1.0 codes/C | 1.113 codes/C | tt | extracted tsen_r2 | met |
| least and largest of the 31 trim steps at 27 C (trim_step_min, trim_step_max, own rows) | tsen_r2 | 0.42 to 0.52 % of N | 0.441 to 0.509 % | tt and fast_hot | extracted tsen_r2 | met |
| supply shift with the drawn sink and switches (supply_shift) | tsen_steer | at most 1 code | 0.74 code | fast_hot | extracted tsen_steer | met |
| charge of the steering edges of one conversion (edge_charge, own row) | tsen_steer | at most 14 fC | 4.0 fC | tt | extracted tsen_steer | met |
| cycles with the drawn comparator, from the settled operating point (conversion_cycles) | tsen_comp | at most 1024 | 808 | slow_cold | extracted tsen_comp | met |
| vref at the DISCHARGE trip against the PREDISCHARGE trip (vref_trip_shift, own row) | tsen_comp | at most 0.25 mV | 0.09 mV | slow_cold | extracted tsen_comp | met |
| resistor and capacitor corner shift with the drawn array (res_corner_shift) | tsen_cap | at most 2 codes | 0.06 code | slow_cold | extracted tsen_cap | met |
| capacitance at vc against the 25-unit schematic's (cap_match, own row) | tsen_cap | at most 2 % | 0.53 % | fast_hot | extracted tsen_cap | met |
| coupling from vc to any net but vss (vc_coupling, own row) | tsen_cap | under 1 fF | 0 fF | | extracted tsen_cap | met |

Every block configuration ended in SIGNOFF PASS, and the sensor's in SIGNOFF OPEN with trimmed_error_avg, the one row it missed, on the pending list. All four of its planted faults were caught. Each drawn block had no DRC error in the kit's KLayout deck or in Magic's full rules and matched its schematic in LVS:

| block | devices and ports in LVS | wiring capacitance (fF) | wall time of its configuration in the run of commit cac9bf4 (s) |
| --- | --- | --- | --- |
| tsen_core | 119 devices and 7 ports | 5115 | 1027 |
| tsen_vamp | 35 devices and 9 ports | 3948 | 922 |
| tsen_r2 | 371 devices and 9 ports | 913 | 1450 |
| tsen_steer | 36 devices and 9 ports | 505 | 955 |
| tsen_comp | 25 devices and 5 ports | 631 | 912 |
| tsen_cap | 25 devices and 2 ports | 213 | 652 |

The run of `.ci/run` on commit cac9bf4, which differs from a3e0982 in documents, tests and bench scripts only, gave the same tables in a clean clone with nothing else running. It took 1782 s, within the aim of 30 minutes in the design review, and used 9108 s of CPU. The time went as follows, beside the like run of commit 8f0c5ab, which took 1857 s:

| part | cac9bf4 (s) | 8f0c5ab (s) |
| --- | --- | --- |
| `make convert`, with the set-up and the builds | 89 | 57 |
| own tests and the rest of `make check` before signoff (the remainder of the total) | 82 | 67 |
| the sensor's rows before the current bench, whose turn comes after the rows listed before it in the locked limits | 573 | 543 |
| the current bench | 898 | 1017 |
| the sensor's planted faults, after every row | 140 | 172 |

The block configurations ran beside the sensor's with one job each at a lower priority, so their wall times above include waiting for the sensor's jobs. The current bench is the longest path. Alone at tt it took 827 s (`signoff sim signoff/tsen.toml current --corner tt` on commit 8f0c5ab with nothing else running), and in CI it ran while the 30 samples of the accuracy bench (about 230 s on up to seven cores), the drains bench, the flow and the six block configurations ran beside it, so the two runs differ by two minutes with nothing else on the machine. In the clean-clone run of commit 3c09eab, before the copies moved, it started 412 s into the sensor's run and ran 700 s, and the whole run took 1338 s. The rows before it ended later too: the model bench, which now also runs the drains deck beside its nine other decks at each corner, ended at 542 s in the run of 8f0c5ab, and the current bench started at 543 s. Which of these costs moved the total most was not measured. The run of commit a3e0982 took 1829 s with `make crossings` beside it on three cores for its first 20 minutes.

The dip_restart row ramps the supply from the corner's value to the dip level in 1 us, holds it there for 10 us and ramps it back in 10 us. The core and VBE/R probe currents are read 50 us after the ramp and compared with the operating point, and each run also checks them against it just before the dip. The errors in the same run:

| corner | dip to | core, -20 C | VBE/R, -20 C | core, 110 C | VBE/R, 110 C |
| --- | --- | --- | --- | --- | --- |
| tt | 0 V | 0.125 % | 0.031 % | 0.031 % | 0.006 % |
| tt | 1.0 V | 0.111 % | 0.028 % | 0.002 % | 0.0003 % |
| slow_cold | 0 V | 0.369 % | 0.106 % | 0.003 % | 0.009 % |
| slow_cold | 1.0 V | 0.305 % | 0.088 % | 0.006 % | 0.001 % |
| fast_hot | 0 V | 0.055 % | 0.012 % | 0.022 % | 0.004 % |
| fast_hot | 1.0 V | 0.044 % | 0.010 % | 0.0001 % | 0.0001 % |

The worst point, slow_cold at -20 C after a dip to 0 V, lies near the startup row's worst (0.30 % at the same corner and temperature after a 10 us ramp from 0 V). The bench simulates 72 us at a step of at most 72 ns: the slow_cold deck at -20 C and 0 V, run again in ngspice with only the step changed, read 0.367, 0.364, 0.364 and 0.361 % at 18, 36, 72 and 144 ns (commit 9970e25, 2026-12-26, output not kept).

The supply_current row reads windows of RESET, PRECHARGE, PREDISCHARGE and CHARGE, at 28.40, 28.39, 27.46 and 29.01 uA in that run, and IDLE at 28.61 uA. The controller of runs of K conversions has 99 flops against 41 before, and it raised the supply current by about 7 uA in every state (21.63 uA in CHARGE in the CI run of commit fc70ae9). The windows were shortened at the same time to 6 to 14 clock periods, because the gate-level run of 8.5 us with the larger controller took 24 minutes (`signoff sim` on a machine shared with other runs, 2026-12-26). They are now four clock periods of PRECHARGE, PREDISCHARGE and CHARGE, 14 of RESET and two of IDLE, and the run ends at 4.8 us. The run of 5.8 us had read 28.65, 28.37, 28.26, 27.55 and 28.73 uA in the clean-clone CI run of commit 29fc062. CHARGE moved most, because its window now holds four counter steps instead of eight. DISCHARGE is reached only after 256 CHARGE cycles at gate level, so it is measured outside CI (see below). It read 22.9 uA there with the controller of 41 flops, the highest of the converting states. `make current-discharge` was not run again with the larger controller, nor after its script moved to the timeline of 4.8 us.

The conversions of the convert bench and of the model bench in the same run read:

| corner, temperature | count | reading (C) | cycles | start phase (periods) | model count at that phase |
| --- | --- | --- | --- | --- | --- |
| tt, -20 C | 171 | -20.22 | 728 | | |
| tt, 27 C | 229 | 26.91 | 737 | 0.284 | 229 |
| tt, 110 C | 382 | 109.70 | 836 | | |
| slow_cold (-20 C) | 170 | -21.13 | 809 | 0.798 | 170 |
| fast_hot (110 C) | 386 | 111.35 | 797 | 0.034 | 386 |

The rows come from that run's `table.md`, the counts and cycles from the `post.log` of the convert bench at each corner, and the model figures from the log of the model bench, which runs its own transistor conversion from the settled operating point (`benches/convert_settled.sp`, as tsen_comp's configuration does), reads its start phase and converts the model at the residue that gives the same phase. A single conversion may land one code apart from run to run, since the start residue depends on where the clock edge falls in PREDISCHARGE, so the model bench compares the two conversions at the same phase. The model's front-end ratio stays within 0.32 code of the transistors' at every 10 C at every corner, largest at fast_hot and 110 C, where the copies' gain rises fastest.

The one-point trim of the model bench chose code 16 at tt, 15 at slow_cold and 17 at fast_hot, with measured steps of 0.780, 0.783 and 0.778 C. The flow timed the slow corner at -40 C (ss_n40C_1v60 Liberty) at 74.27 ns of setup and 0.866 ns of hold slack, the slow corner at 100 C (ss_100C_1v60) at 75.15 ns and 0.833 ns, and the fast corner (ff_n40C_1v95) at 78.30 ns and 0.097 ns, each with one corner loaded. The controller of runs of K conversions took the fast corner's hold slack from 0.111 to 0.097 ns.

### Schematic against extracted blocks

The same rows were run with every block as a schematic (`signoff run signoff/tsen.toml` on commit 856df3b, 2026-12-25), with the core drawn and the other blocks as schematics (the CI run of commit de2136d), and with every block drawn (the CI run of commit fc70ae9). Between the last two, besides the drawing, the model was given cubic gains and the start phase, the front-end benches came to integrate by Gear, and the cubic was fitted again from the extracted typical sweep, which moved the readings by about 0.01 C.

| row | every block a schematic (856df3b) | core drawn (de2136d) | every block drawn (fc70ae9) |
| --- | --- | --- | --- |
| function_typical | 0.731 C | 0.711 C | 0.216 C |
| function_corners | 0.945 C | 0.935 C | 1.131 C |
| conversion_cycles | 804 | 804 | 809 |
| resolution | 1.1125 codes/C | 1.1126 codes/C | 1.1126 codes/C |
| mismatch_untrimmed | 1.464 C | 1.496 C | 1.181 C |
| res_corner_shift | 0.048 code | 0.048 code | 0.056 code |
| supply_shift | 0.730 code | 0.730 code | 0.734 code |
| startup | 0.301 % (tt, 10 us, 110 C) | 0.314 % (slow_cold, 10 us, -20 C) | 0.316 % (slow_cold, 10 us, -20 C) |
| supply_current | 21.63 uA | 21.63 uA | 21.63 uA |
| vbe_loop_stability | 65.92 deg | 65.92 deg | 61.39 deg |
| trimmed_error (model) | | 0.99 C | 0.71 C |
| model_agreement (model) | | 1 code | 0 codes |

Drawing the last five blocks moved the front-end counts by 0.01 to 0.02 code (typical tempsweep: 171.296 to 171.313 at -20 C, 229.097 to 229.112 at 27 C and 382.864 to 382.864 at 110 C, the first from `signoff sim signoff/tsen.toml tempsweep --corner tt` on commit 8de448c with the blocks other than the core as schematics, 2026-12-25). The conversions moved by one code at -20 C (172 to 171 at tt, 171 to 170 at slow_cold), which lies within the start residue of a single conversion, since the ratios stayed within 0.02 code. The loop's phase margin fell by 4.5 deg at slow_cold, -20 C (65.92 to 61.39 deg). The extracted tsen_vamp carries 147 fF of wiring on pvbe, against the 30 fF estimated at the top level, and its folded nodes more than their estimates of 5 fF. The loop bench with each node's drawn capacitance taken out in turn later named the mirror pole at x1 and the folded nodes, not pvbe, and 7.3 pF of MIM on pvbe brought the margin back to 66.9 deg (the failures list, phase margin of the VBE/R loop on layout). The mismatch figure moved from 1.50 to 1.18 C because the extracted blocks' devices are other instances and take other draws from the same seeds; the 30 samples have a sampling spread of about 13 % in sigma, and the drawing changes no device size. The model rows moved because the model changed, not because of the layouts: with cubic gains the model's trimmed error at fast_hot fell from 0.99 to 0.70 C, and the start phase took the luck out of model_agreement.

Before all of this, the wide devices of tsen_steer and tsen_vbe were split into W 80 fingers, which lowered the front-end count at tt, 27 C by 0.39 code (229.489 at commit 6fdabe7 against 229.096 at commit 0562a9e, `signoff sim signoff/tsen.toml tempsweep --corner tt --schematic`, 2026-12-25).

### Runs outside CI

| run | view | figure |
| --- | --- | --- |
| crossed corners, `make crossings` (the crossings document), 2026-12-26, commit a5394f1 | every block extracted | start-up within 0.24 %, phase margin at least 67.3 deg, supply shift at most 0.73 code, resistor-corner shift at most 0.06 code, least slope 1.111 codes/C, conversions in at most 874 cycles. One conversion missed function_typical: 1.60 C at ff, 1.98 V, high passives, -20 C (173 codes), against at most 1.34 C at every crossing in the run of 2026-12-25 with the core alone drawn. The row holds at tt alone in the specification, and the failures list (untrimmed reading at a crossed corner) gives the case |
| mismatch shares at -20, 27 and 110 C, `make shares` (the mismatch shares document), 2026-12-26, on the blocks of commit b86c745 | every block extracted | at 27 C the largest is the core PMOS mirror at 0.77 C and the root sum 1.29 C, as in the run of 2026-12-25 with the core alone drawn; left after the one-point trim, one sigma, 0.19 C at -20 C and 0.25 C at 110 C, largest from the core PMOS mirror (0.12 and 0.14 C) and at 110 C the amplifier's offset (0.15 C) |
| current bench at slow_cold and fast_hot (`signoff sim signoff/tsen.toml current --corner slow_cold,fast_hot`), 2026-12-25, first written at commit 8bb8fca, before the bench's wire loads were changed and before the fingers and the drawn core. The run's output is not kept, so these figures can't be traced | schematic | 17.0 uA and 30.9 uA |
| count shift from 1.62 to 1.98 V with the core's pair and mirror cascodes removed (`tests/cases/tsen_core_nocascode.spice` in `tests/cases/supply_ratio.sp`, DC at tt and 27 C), 2026-12-25, first written at commit 17542a2, before the fingers and the drawn core. The run's output is not kept, so these figures can't be traced | schematic | 9.90 codes (223.685 to 233.586), against 0.70 code (228.871 to 229.570) with the cascoded core in the same deck |
| supply current in each state at tt, the current bench run on into DISCHARGE (`make current-discharge`, commit 0629cf4, 2026-12-25, 28 minutes) | every block extracted, controller as standard cells | IDLE 22.58, RESET 21.41, PRECHARGE 21.40, PREDISCHARGE 20.51, CHARGE 21.63, DISCHARGE 22.94 uA, within 0.01 uA of the same run with the core alone drawn (commit 3e8ae41) |
| noise of a conversion, an estimate from `.noise` (`signoff sim signoff/tsen.toml noise --corner tt,slow_cold,fast_hot`, commit 648187e, 2026-12-26) | every block extracted | 0.159, 0.103 and 0.200 code rms at tt, slow_cold and fast_hot. The sources' terms are those of the schematic run of the same commit (0.120, 0.110 and 0.161 code, which also match the run of 2026-12-25). The comparator's term moved with its drawn layout: 206 against 126 uV at tt and 233 against 151 uV at fast_hot, 98 against 114 uV at slow_cold |
| conversions from vc at 0 V and at VDD, and a conversion cut by rst_n in CHARGE (`signoff sim signoff/tsen.toml cases --corner tt --at vc_start=0,1.8`), 2026-12-26, commit a5394f1 | every block extracted | 229, 229 and 229 after the cut from either start, every switch open under rst_n, no case failed, the same counts as in the runs with the copies in tsen_steer (commit ad1c971) and with the core alone drawn (2026-12-25) |
| averaged reading of four conversions on transistors at tt, 27 C, against the typical tempsweep ratio (`make convert-avg`, 2026-12-26, controller of commit 5965390 with the bench scripts of commit d4404d1, 24 minutes; the last step, the comparison, was run by hand after the target's path to the run folder was mended) | every block extracted, controller RTL through d_cosim | result 14672, a mean of 229.250 codes, against a front-end ratio of 229.112 codes: +0.138 code, within the bound of 1/4 code. The last single count read 230 and the reading took 2196 cycles. ngspice's devices are silent in transient, so the noise estimate (0.06 to 0.08 code rms at K = 4) is not in the figure |
| the controller with runs of K conversions and the alert, `make test`, `make logic` and `make flow` (two threads), 2026-12-26, on the RTL of commit 5965390 and the tests of commit 0cabd2e | RTL and synthesised netlist, RTL with the model, routed controller | own tests 274 passed and 0 failed; logic bench 0 failures in 170 checks around the model and 0 failures and 0 unknown outputs in the reset test, in 16 s; flow 0 violations, setup slack 74.27 ns (slow, -40 C), 75.15 ns (slow, 100 C) and 78.30 ns (fast), hold slack 0.866, 0.833 and 0.097 ns, 99 flops and 592 other cells besides 180 taps, 7450 um2 placed in a core of 13935 um2 (53 %) on a die of 121.6 x 121.6 um, in 5 minutes |

Six planted faults are listed. The four in the analog blocks are drawn into the layout where they touch a drawn block, so that LVS still matches and the simulation shows the slip: the VBE/R copy's cascode in tsen_vamp shorted by a strap (`signoff/tsen.toml`, caught by supply_shift), an input device of the VBE/R amplifier drawn at half the length of its partner (`signoff/tsen.toml`, caught by function_typical), a mirror finger whose drain is drawn onto the other side of the mirror (`signoff/tsen_core.toml`, caught by LVS) and a tap of R2 whose mux input lands on the next segment up (`signoff/tsen_r2.toml`, caught by LVS). The two in the controller, both in `signoff/tsen.toml` and caught by logic_bench, are a controller that continues after err and a sum of counts that is not cleared at the start of a run. All six were caught in the run above, the controller's two with 3 and 11 failures. Before that, `make logic` in a patched copy of the project printed 3 failures with the slip after err and 11 with the sum kept, against 0 in an unpatched copy (commit 0cabd2e, 2026-12-26). With the amplifier fault the untrimmed reading at tt was off by 8.73 C at -20 C, 10.37 C at 27 C and 15.92 C at 110 C in the run above (7.85 C at -20 C with the copies in tsen_steer, `signoff sim signoff/tsen.toml convert --corner tt` in a patched copy of commit 01cd9d3). It was first aimed at trimmed_error, where the model's trimmed error read 5.39 to 9.35 C over the three corners, but that reran the model bench at three corners one after another once every row had ended. With the copy's cascode shorted, now in tsen_vamp, the supply shift read 1.65 to 2.19 codes, as it did with the copy in tsen_steer.

![count against temperature](doc/count_vs_temperature.png)

![one conversion at tt, 27 C](doc/conversion.png)

![trimmed error against temperature](doc/trimmed_error.png)

The plots were drawn by `doc/plots.sh` from the spec folder of the run above: the front-end counts of the tempsweep bench at the three corners with the residue of the fixed cubic at tt, vc and comp during the conversion at tt, 27 C (power-up, RESET, PRECHARGE, PREDISCHARGE, CHARGE of 256 cycles, DISCHARGE), and the error of every single conversion of the model bench after its trim at each corner (14 temperatures, 8 start residues each).

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints. It holds trimmed_error_avg, which misses at fast_hot (section Model), so the sensor's configuration ends in SIGNOFF OPEN and the six block configurations in SIGNOFF PASS. It also lists the macro and the remote channel, whose locked limits are copied into `signoff/` but which are not built yet.

## Layout

![the six drawn blocks](doc/tsen_blocks_layout.png)

Every analog block is drawn by a Magic script of its own in `layout/`, which places the kit's own device generators and paints the wiring, and `make layout` writes each block's GDS into `build/layout/`. `layout/paint.tcl` holds the painting and placing procedures that the new scripts share, and `layout/rows.tcl` the rows of fingers over met2 channels that tsen_vamp and tsen_comp share. The core's script, drawn first, and tsen_steer's keep their own copies of such procedures. The picture shows, from the left, tsen_core, tsen_vamp, tsen_r2, tsen_steer, tsen_comp and tsen_cap at one scale, drawn from the built GDS by `layout/plot.py` through KLayout (`make layout-plot`). Every dummy has its gate, source and drain on its rail, tap strips sit between the fingers, and wiring runs in met2 channels between the rows with met1 drops and met3 links.

- tsen_core. The top row holds the PMOS mirror and the PTAT copy as dummy, ABCCBAABCCBA, dummy, with A the diode side, B the other side and C the copy, so the three share one centroid. The middle row holds the NMOS pair and its cascodes, each as dummy, ABBA, dummy, and in a well of their own the PMOS cascodes with the two fingers of the pcas replica beside them (dummy, ABBA, replica, dummy), the ncas and sense copies, the sense cascode and the PMOS half of the kick. The copy's cascode ends that well at the east edge, which faces tsen_steer, as one device of two fingers that share their drain on ptat, between two dummies, and ptat's pin lies on met2 at that edge. The bottom row holds the 5 x 5 pnp array in its guard ring, with Q1 in the centre, the eight Q8 around it, the two bias pnp and 14 dummies, and beside it one array of 59 res_high_po_1p41 segments in one direction (a dummy, R1 of 19, RX of 38, a dummy) with no wiring over the bodies.
- tsen_vamp. The output row holds P_vbe (A), its copy (B) and their cascodes as dummy, A B Bc B A Ac Ac A B Bc B A, dummy, so P_vbe and the copy interleave ABBAABBA about one centroid and each cascode finger sits between fingers of its own device. The four MIM units on pvbe lie beside the lower rows. The input pair is drawn ABBA in W 5 fingers in a well of its own on cs, with a dummy of W 5 L 16 tied to cs at each end.
- tsen_r2. The 196 segments below tap 0 lie in five rows of 39 in R1's direction and pitch (1.89 um), joined at alternate ends, with a vss dummy at each end of every row and no metal over the bodies. The 31 segments of the taps lie in one row, each joined to the next by the same met1 wire, and each tap rises to the mux by the same via stack and met3 riser, so every tap is wired alike. The mux has one row for each level, with its trim inverters at the left.
- tsen_steer. The sink mirror's diode and sink, two fingers of W 40 L 20 each, are interleaved ABBA with a dummy at each end, so their centroids coincide. The sink cascode and the nout pad sit at the end of the row nearest the nout switches, which keeps nout short, and ptat stays in the channel under the switches. The switches and their buffers sit on a fixed pitch, each vc switch one slot from its dump twin and each buffer one slot from its twin's, so the twins have the same orientation and gate lines of the same shape.
- tsen_comp. The input pair is drawn ABBA in W 5 fingers with dummies, and the five fingers of the vref diode lie side by side with a dummy at each end. vref's tracks and joins keep away from stage2 and the local bias lines (the failures list). The two resistors of L 107 are drawn as two segments each.
- tsen_cap. The 25 units lie in a 5 x 5 array with no ring of dummy units, since C cancels from N. The top plates are joined in met4 to vc, the bottom plates lie in one met3 sheet on vss, and no other net is drawn over the array.

The matched devices of the core are wired alike but not to the same length: the mirror's drain nets carry 137.5 fF (pa), 130.9 fF (pb) and 115.1 fF (pc) of wiring, and the pair's 42.1 fF (na) and 34.4 fF (nb), in the extraction of `signoff run signoff/tsen_core.toml` on commit bb77b85 (2026-12-26). ptat carries 11.2 fF of wiring in the same extraction. A capacitance carries no current at the operating point, so the difference moves no count and acts only while the core starts, which core_startup covers on the extracted core.

### Copies beside their references

Every matched pair now lies in one block and one row. The PTAT output copy sits in the core mirror's row, interleaved ABCCBAABCCBA with the diode side (A) and the other side (B), and its cascode ends the core at the east edge, which will face tsen_steer. The VBE/R output copy sits in P_vbe's row, interleaved ABBAABBA. tsen_steer keeps the sink mirror, now two fingers a side drawn ABBA, with the switches, the dump nodes, the reset switch, the buffers and xpa, the sink cascodes' bias on pbias. `tclsh doc/centroids.tcl` prints the distance between the centroids of each pair's fingers from the finger centres that the layout scripts write beside the GDS.

| pair | before (commit 89daf8d) | now |
| --- | --- | --- |
| core diode (xmpa) and PTAT copy | in tsen_core and tsen_steer | 0.00 um |
| P_vbe (xmvbe) and VBE/R copy | in tsen_vamp and tsen_steer | 0.00 um |
| sink diode (xnd) and sink (xn1) | 21.88 um, one finger each | 0.00 um |
| core mirror sides, NMOS pair, amplifier input pair | 0.00 um | 0.00 um |

The gradient bench (`benches/gradient.tcl`, outside the rows) shows what a temperature step does to the front-end count at tt, 27 C. ngspice's BSIM4 takes no temperature of its own for a device, so the bench emulates 0.1 K by the threshold shift that moves each finger's current at its own operating point as 0.1 K does, found on a lone finger at that point, and adds it to the kit's own delvto of the finger. It came to 0.214 mV for the PMOS fingers at 0.23 to 0.25 uA (3.3 %/K) and -0.074 mV for the sink fingers at 1.02 uA (1.6 %/K).

| step of 0.1 K | before (blocks of commit 89daf8d) | now (commit 648187e) |
| --- | --- | --- |
| tsen_vamp's PMOS row against tsen_core's, tsen_steer half way | +0.727 code | -0.0003 code |
| along the sink mirror, from one end of its fingers to the other | -0.366 code | 0.0000 code |

Both are `signoff sim signoff/tsen.toml gradient --corner tt` with every block extracted (2026-12-26), the first in a worktree of commit 89daf8d with the bench added and its row list naming the copies in tsen_steer.

During CHARGE the PTAT output's drain ptat follows vc once its switch leaves saturation, and during DISCHARGE the sink's drain nout follows vc, so a conversion reads 256 (Iptat / Ivbe) (C + C_nout) / (C + C_ptat). The drains bench (`benches/drains.sp`, own row drain_capacitance, within 20 fF) reads the capacitance that each state adds at vc over the idle state, by AC at five levels across the corner's own ramp, and prints their means. The model bench runs the same deck at its corner and gives the model both capacitances.

| C_ptat - C_nout | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| before (blocks of commit 89daf8d) | +12.8 fF | -6.5 fF | +28.6 fF |
| now (CI run of commit a3e0982) | -1.5 fF | -13.6 fF | +10.8 fF |

The PMOS switch saturates at the bottom of the ramp and hides ptat there, while nout follows vc all the way, so the two nodes differ by up to 35 fF at single levels and only their means match. The copy's cascode is one device whose two fingers share their drain on ptat, and nout carries a gate pad of W 1.5 L 1, whose capacitance grows from slow_cold to fast_hot as C_ptat does.

The drains bench also prints the ramp, from vref to where 256 cycles of Iptat bring vc. In the same run it spans 0.425 to 0.935 V at tt (0.510 V), 0.462 to 0.807 V at slow_cold (0.345 V) and 0.373 to 1.197 V at fast_hot (0.824 V), against the architecture's budget of 0.33 V at slow_cold and about 0.8 V at fast_hot, 110 C. The capacitor without its ring keeps its 25 units, so the ramp is that of the array with the ring.

With the copy on pbias and pcas the core still starts within 0.32 % (core_startup, slow_cold, 10 us, -20 C, `signoff run signoff/tsen_core.toml` on commit bb77b85). The pcas replica sets the copy's source-drain voltage near the diode's, but not equal to it, because the copy's cascode has its drain on ptat, far from the diode's cascode drain on pbias. With ptat held at 0.4 and 0.8 V the copy sits 3.5 and 2.1 mV above the diode side at tt, 27 C, 2.4 and 0.8 mV at slow_cold and 8.9 and 7.7 mV at fast_hot, where the diode's own cascode keeps only 110 mV (a scratch deck on the extracted core of commit bb77b85 with the other blocks as schematics, 2026-12-26, not kept). The copy follows the other side of the mirror there within 1.8 mV, as it did in tsen_steer. This is the high-temperature excess of the failures list, which the move leaves as it was.

### Accuracy after trim over mismatch

The accuracy bench (`benches/accuracy.sp`) runs one sample of the kit's mismatch at tt through the front end at -20, 27 and 110 C, with vc held in the middle of the ramp, and applies the datasheet's trim to it: the code from the reading at code 16 and 27 C with the step measured between codes 12 and 20, then the residual offset of the averaged reading at the new code. Own rows take three sigma about the mean of 30 fixed-seed samples at -20 and at 110 C, at most 1.5 C, with stretch rows at 0.25 C. At 27 C the residual offset leaves no error by construction. With no mismatch the held vc reads 171.36, 229.17 and 382.91 codes at tt, within 0.09 code of the tempsweep bench's front-end ratios over the ramp in the CI run (171.29, 229.09 and 382.83), and what the ramp adds is common to every sample (`signoff sim signoff/tsen.toml accuracy --corner tt --samples 0`, commit 584f002, every block extracted).

In the CI run of commit a3e0982, three sigma after the trim reads 0.69 C at -20 C and 0.94 C at 110 C, within the rows' 1.5 C, and misses the stretch rows' 0.25 C. The sensor's run of commit b86c745, whose extracted tsen_vamp numbered its devices otherwise and so drew other samples from the same seeds, read 0.81 and 1.01 C. Thirty samples leave a sampling spread of about 13 % in a sigma.

The mismatch shares at three temperatures (`make shares`, the mismatch shares document) say what sets the figure. The one-point trim takes each device's share at 27 C out as a gain of N (root sum 1.29 C untrimmed). What it leaves at the ends acts as an offset of the reading: 0.19 C at -20 C and 0.25 C at 110 C at one sigma, 0.57 and 0.76 C at three. The largest parts left are the core PMOS mirror (0.12 and 0.14 C), the NMOS pair (0.10 and 0.11 C) and, at 110 C, the amplifier's offset (0.15 C), with 0.03 to 0.07 C from each output copy, the sink mirror and the core mirror's cascodes. These are offsets of the core's ΔVBE and of the amplifier's VBE, which chopping the core's pair and the amplifier's input and rotating the mirror fingers would remove. The resistors and the pnp saturation currents scale N alone, so the trim removes them whole. The shares shift each listed device alone and add in squares, while the samples draw every device of the netlist at once. Why the samples read higher than the shares (0.94 against 0.76 C at 110 C) was not analysed further.

## Datasheet

Pins, the conversion sequence and its timing, the fixed cubic, the trim procedure and the characteristics over the corners are in the datasheet (tsen on-die thermal sensor).

## Running

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`), together with ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with its flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

Each folder holds one concern:

| folder | contents |
| --- | --- |
| `circuit/` | the analog subcircuits, and the scripts that type out the two generated ones |
| `layout/` | the Magic scripts that draw each block |
| `rtl/` | the controller |
| `model/` | the real-number model, its driver, and the scripts that fit it, trim it and run its bench |
| `benches/` | the decks, each with its post script, and the two scripts that type out longer copies of a deck |
| `flow/` | the stock flow's configuration, constraints and report readers |
| `tests/` | the own tests, the controller's testbenches, the logic bench (`tests/logic/`), test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `scripts/` | what several of the above share: the measurement library, the deck helpers, the controller's synthesis to gates, set-up and the runner of every configuration |
| `doc/` | the datasheet and the other documents, with the scripts that write them and their plots |
| `data/` | the fixed cubic and its fit |

    make convert    # one conversion at typical and 27 C: prints the count and the reading
    make layout     # every drawn block, build/layout/BLOCK.gds
    make check      # what CI runs: own tests, the layouts, then signoff run on every configuration
    make layout-plot        # the picture of the drawn blocks, with their sizes
    make crossings  # each block's shortest bench at the crossed corners, writes the crossings document
    make shares     # the mismatch share of each matched device at -20, 27 and 110 C, writes the mismatch shares document
    make model-check        # the real-number model with the controller in Icarus, then its tests
    make logic              # the controller testbench around the model and the reset test
    make flow               # the controller through the stock OpenROAD flow, timed at three corners
    make current-discharge  # the current bench run on into DISCHARGE, about half an hour
    make convert-avg        # an averaged reading of four conversions at tt, 27 C, against the tempsweep ratio

Each installs the Debian packages it calls (`scripts/setup.sh`) and builds what it needs from source: the controller for d_cosim and as gates, and the layouts. `make check` runs the seven configurations at once (`scripts/signoff.sh`): the sensor's with all cores, each block's with one job at a lower priority, and it prints each log whole once its run has ended. `tclsh doc/centroids.tcl` prints the distance between the centroids of each matched pair from the built layouts. `make cubic` fits the cubic again, `make netlists` types out the generated netlists again after their scripts change, and `signoff sim signoff/tsen.toml BENCH --corner tt` runs one bench at one corner.

`.ci/run` took 1782 s on 8 cores in a clean clone with an empty HOME, for commit cac9bf4, with nothing else running, and 1857 s in a like run of commit 8f0c5ab (section Results gives where the time went). It took 1363 s for commit 8647849, before the copies moved and the accuracy and drains rows were added, and 3689 s for commit 29fc062, before the changes to the benches that the failures document gives in its section CI past its aim of 30 minutes. `make crossings` took 33 minutes and `make shares` 17 minutes on 2026-12-26, each beside other runs. `make current-discharge` took 28 minutes with the controller of single conversions and `make convert-avg` about 24 minutes, each before those changes and not timed since. They stay outside CI.

## Testbenches

| bench | configuration | what it runs |
| --- | --- | --- |
| convert | tsen | power-up, then one conversion of the whole sensor on transistors, tsen_ctrl in Icarus through d_cosim with its clock from a digital oscillator; it also prints vref where vc crosses it at the end of PREDISCHARGE and of DISCHARGE |
| convert | tsen_comp | the same conversion from the settled operating point (`benches/convert_settled.sp`), 105 us instead of 171 us |
| tempsweep | tsen, tsen_r2 | front-end count from -20 to 110 C in steps of 10 C |
| trimsteps | tsen_r2 | front-end count at 27 C at every trim code from staircases of the sink in one transient, and each step to the next code as a share of the count |
| ratio | tsen | front-end count at 27 C, 30 mismatch samples |
| rescorner | tsen, tsen_cap | front-end count at the kit's high and low passive corners, built from the corner's header |
| capacitance | tsen_cap | the drawn array's capacitance at vc against the schematic's, by an AC analysis of both, and the extraction's coupling from vc to any net but vss |
| supply | tsen, tsen_steer | front-end count at 1.62 and 1.98 V |
| inject | tsen_steer | vc held at vref and then at the top of the ramp while chg and dis change over as at the start and at the end of CHARGE; the charge of each pair of edges is the integral of the current into vc less the settled currents before and after it |
| startup | tsen | core and VBE/R branch currents 50 us after 10 us and 1 ms supply ramps, each against an operating point solved with the core's nodes preset; the larger error is the figure |
| core_startup | tsen_core | the same for the drawn core alone, with the other blocks as its load |
| dip | tsen | core and VBE/R branch currents 50 us after a supply dip to 0 V or to 1.0 V (`dip_v`) for 10 us with a 1 us fall and the 10 us ramp back, each against the operating point, which both currents must hold within 1 % just before the dip; the larger error is the figure. It shares the analog top, the probes and the nodesets with startup (`benches/probes.inc`) |
| current | tsen | whole sensor with tsen_ctrl as the kit's standard cells, supply current over windows of IDLE, RESET, PRECHARGE, PREDISCHARGE and CHARGE, four clock periods of PRECHARGE, PREDISCHARGE and CHARGE, 14 of RESET and two of IDLE; the figure is the largest of the converting states. `make current-discharge` types out a longer copy with a DISCHARGE window into build/ and runs it outside CI |
| loop | tsen, tsen_vamp | loop gain of the VBE/R amplifier by double injection at codes 0, 16 and 31, with the blocks wired as in tsen_top and the injection on fb between tsen_r2 and tsen_vamp |
| model | tsen | block sweeps at the corner fit the model's parameters (VBE1 and dVBE against temperature, one R segment, the source and sink against vc at 15 temperatures, vref, the capacitance, the comparator's delays); the model then runs the datasheet's trim and single conversions from -20 to 110 C in steps of 10 C with the start residue at k/8 of a code, the residual offset and averaged readings of K = 16 at the same points, the cycles of each K at -20 and 110 C, one conversion at the start phase of a transistor conversion that the bench runs itself from the settled operating point, and its front-end ratio against the transistors' from the same sweeps |
| logic | tsen | tsen_ctrl around the model in Icarus: conversions at -20 and 110 C, continuous mode, the three err cases and rst_n in every state; runs of 1, 4, 16 and 64 conversions, each against as many conversions of continuous mode from the same start and against the model's ratio, and one of 64 with counts near 505 (`tests/cases/logic_count_top.params`); avg, alert_th and alert_clr changed during a run; an err in the first, a middle and the last conversion of a run, forced by leaving trim undriven; the alert with the mean at alert_th - 1, alert_th, alert_clr and alert_clr - 1; rst_n in every state of a run of four; and the reset test, result and alert included, on the RTL and on the synthesised netlist |
| flow | tsen | tsen_ctrl through the stock OpenROAD flow on sky130hd at 10 MHz with a 5 % derate, then OpenSTA at the slow corner at -40 C and at 100 C and at the fast corner, one at a time |
| noise | tsen | `.noise` of the PTAT source and the VBE/R sink into vc and of the comparator at its trip point, weighted by the integration windows (no row; run by hand) |
| cases | tsen | conversions from vc preset at 0 V or at VDD, and a conversion cut by rst_n in CHARGE (no row; run by hand) |
| shares | tsen | each finger of every matched device shifted by one sigma of threshold mismatch in turn (no row; `make shares` at -20, 27 and 110 C) |
| drains | tsen | the capacitance that CHARGE and DISCHARGE each add at vc over the idle state, by AC at the middles of five parts of the corner's ramp from vref to the top of the charge; the figure is the difference of their means, C_ptat - C_nout. The model bench runs the same deck |
| accuracy | tsen | one mismatch sample at tt: the front-end currents with vc held at 0.6 V at -20, 27 and 110 C, then the datasheet's trim and residual offset applied to the counts, 30 samples |
| gradient | tsen | the front-end count with 0.1 K emulated between tsen_vamp's and tsen_core's PMOS rows and along the sink mirror, each finger's threshold shifted by its own calibrated step on top of the kit's delvto (no row; run by hand) |
| excess | tsen | the PTAT copy and the other side of the core mirror against the diode side at -20, 27 and 110 C with vc held at 0.7 V, and their source-drain voltages; it reads device currents, so it runs with `--schematic` (no row; run by hand) |

The logic bench compares the mean of a run with the ratio of the model's equations over a ramp that starts and ends td_fall and 2.5 clock cycles of discharge below vref, where a conversion of a run starts after the previous trip. With g_p and g_v at 0.02 per volt this raises the ratio by about 0.06 code at 27 C, and the mean must lie within 1/K + 0.02 code of it.

The front-end benches compute the count as a conversion sees it. vc steps across the corner's own ramp and holds each level for 29 us after a 1 us step, the current is read at the end of each hold, and N = 256 · ∫dv/Ivbe / ∫dv/Iptat over the range from vref to where the charge integral C·∫dv/Iptat reaches 256 cycles. The capacitance is measured at vc by an AC analysis. Each temperature runs that analysis and one transient, which starts with both switches off (the operating point that gives vref), then holds the charge staircase and then the discharge staircase. These benches and the injection bench integrate by Gear, because the source that holds vc on 45 pF rings from step to step under trapezoidal integration.

The own tests (`tests/run.sh`) cover the measurement scripts (among them the readers of the start phase, the trim steps, the edge charge and the coupling), the model and its fits, the flow's report readers (`tests/*.test`), the controller's RTL and its synthesised netlist (`tests/ctrl`), the generated netlists against what their scripts type out, the loop bench's wiring against tsen_top's, and the operating point of the analog top on the kit's standard library at tt (`tests/cases/stdlib_op.sp`, trim code 16, switches open, ve1 between 0.5 and 0.8 V with no model refused). The last one takes about half a minute, most of it the kit's `.lib` call.
