Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by arithmetic and by reading the kit's model cards. A second reading of the plan added cases 10 and 11, a reading of the first circuit added cases 12 to 16, and the review of the plan beyond the specification (every block drawn) added cases 17 to 19, and its modes cases 20 and 21. Cases 22 to 25 come from the reviews of the macro and of the copies beside their references, where they are cases 17, 20, 21 and 22. Each row below gives the failing case, its severity, the fix and the test or run that covers it now. Figures are from the schematic unless a row names the extracted core. The run that made each is named in the README's results table, or in the row itself for rows 12 to 16.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - An uncascoded core moves the count 9 to 12 codes between 1.62 and 1.98 V at 27 C, because the kit's long-channel output resistance comes from PDIBLC2 alone.
     - blocking
     - NMOS pair cascoded on both sides, both sides of the PMOS mirror cascoded on pcas with the diode taken below its cascode, PTAT and VBE/R copies cascoded.
     - ``supply`` at every corner (row supply_shift). The core without cascodes (``tests/cases/tsen_core_nocascode.spice``) gave 10.2 codes with the first-cut blocks, recorded in the failures list, and 9.90 codes against 0.70 with the cascoded core when ``tests/cases/supply_ratio.sp`` was run again with the present blocks at tt (DC, 27 C).
   * - 2
     - A reset level biased near 1 uA moves 40 pF by only 80 mV in 16 cycles, so PRECHARGE times out after power-up and the first conversion ends in err.
     - blocking
     - vc is pulled to vss by a strong switch in RESET, PRECHARGE may last 400 cycles, err at conversion cycle 1023.
     - ``convert`` from power-up at every corner (rows function_typical, function_corners, conversion_cycles). Conversions from vc at 0 V and at VDD, and rst_n asserted in CHARGE: the controller testbench (``tests/ctrl``) and the ``cases`` bench once on transistors at tt.
   * - 3
     - The datasheet trim formula moved the code the wrong way: a part reading +3 C got code 12 and read about +6 C.
     - major
     - code = 16 + round((reading - 27) / step), with step the trim step measured on the part (0.79 C at 27 C by arithmetic on the schematic: one R2 segment in 211 against the slope of the typical ``tempsweep``).
     - ``tests/model.test`` trims the hand-fitted typical part with its VBE/R current scaled to read +3 C and -3 C. By the model at commit 9b4fedf, the part reading 29.99 C got code 20 and then read 26.83 C, and the part reading 24.02 C got code 12 and then read 27.10 C, with a measured step of 0.78 C.
   * - 4
     - The mismatch budget counted the core mirror's error as VT·e, but the NMOS pair then runs at unequal currents too, so dVBE moves by e·(VT + 1/(gm/I)). The first sizes reached 2.1 to 2.6 C against 2.5 C.
     - major
     - Weak-inversion PMOS family at W 320 L 20, corrected budget with a target of 1.8 C.
     - ``ratio`` with 30 mismatch samples (row mismatch_untrimmed). Each source's share was run once at tt by the ``shares`` bench (the mismatch shares document); that bench runs outside CI (``make shares``), because no row reads it.
   * - 5
     - Quantisation took most of the trimmed-error row: one code at 27 C from a single-conversion trim, plus 0.92 C at -20 C, and a trim step of 0.80 C.
     - major
     - Continuous mode carries the residue, the trim reads the mean of 16 conversions, the tap step is one R2 segment in 211, 0.47 % of N.
     - ``model`` at every corner (rows trimmed_error and model_agreement). The controller testbench checks that the mean of 16 continuous counts lies within 0.1 code of the ratio, ``tests/model.test`` that it lies within 1/16 code of the model's ratio, and the ``logic`` bench that it lies within 1/8 code of the ratio of the model's equations.
   * - 6
     - With uncascoded source and sink the ramp's mid-point moves 0.15 V between passive corners, which moves N by 2.6 codes, and a bench that holds vc at one voltage would miss it.
     - major
     - Cascoded source and sink, C of 45 pF, vref 0.35 to 0.45 V, and ratio benches that integrate across the corner's own ramp.
     - ``rescorner`` at the kit's paired high and low passive corners (row res_corner_shift), ``convert`` at both extreme corners.
   * - 7
     - A core mirror at W/L near 2 broke the headroom at ss, -20 C, 1.62 V and added a cold-only offset.
     - major
     - Weak inversion at W/L of 16 with L = 20 um.
     - ``startup`` and ``convert`` at slow_cold. The crossed corner with slow transistors, 1.62 V, -20 C and low passives (``tests/cases/crossings.toml``) is run outside CI by ``make crossings``, which takes about 24 minutes, and its figures are in the README.
   * - 8
     - The CPU estimate was low: six conversions, fault reruns, and a gate-level controller over a whole conversion.
     - minor
     - The gate-level controller runs only in short windows of each state.
     - CI wall time in the README.
   * - 9
     - Scale factors were optimistic (1 % of N is 1.64 C at 27 C, the least slope 1.085 codes/C).
     - minor
     - Corrected in the plan.
     - ``tempsweep`` at every corner (row resolution).
   * - 10
     - After an err, continuous mode went straight from DONE to CHARGE with vc nowhere near the trip point, so every later conversion gave a false cold count with done and no err. A core that never starts ends DISCHARGE at once with count 0 or 1.
     - major
     - DONE goes to CHARGE only after a conversion without err, else through RESET. err is set when the synchronised comp is already low as DISCHARGE begins.
     - Controller testbench: err followed by RESET in continuous mode, and comp low at DISCHARGE start.
   * - 11
     - A conversion from IDLE starts up to one code below the trip level, so one temperature can give two counts. A deterministic model prints one of them, and an average of continuous conversions hides both, while the specification applies to each reading.
     - major
     - The trimmed-error bench steps the start residue across one code at each temperature and reports the largest error of single conversions.
     - ``model`` at every corner: 14 temperatures from -20 to 110 C, each with the start residue at k/8 of a code, k = 0 to 7. ``tests/model.test`` checks that an even sweep of the residue ends one code up in the share given by the fraction of the ratio.
   * - 12
     - Eight devices of 160 to 400 um were written as one finger. The kit's standard binned library, which an integrator loads, stops at the operating point with "could not find a valid modelname" above 100 um, while the continuous model set used for sign-off takes any width.
     - major
     - Every device over 100 um is written as repeated fingers of W 80 with junction areas per finger (the comparator's W 400 diode as five), and the core's matched devices are split as the layout draws them.
     - ``tests/stdlib.test``: the analog top's operating point on the standard library at tt, with ve1 between 0.5 and 0.8 V (0.677 V in the own tests of the CI run of commit 91e6c32).
   * - 13
     - The 0 V loop-break source of the stability bench sat inside the product netlist of tsen_vbe, which fails LVS once the block is drawn.
     - minor
     - The block is split at its feedback net into tsen_vamp and tsen_r2, and the loop bench wires the blocks itself with its injection source between them on fb. The bench copies that first held the break are gone.
     - ``tests/netlists.test`` (no source in a product netlist, the loop bench wired as tsen_top but for fb, generated netlists equal their generator's output). ``loop`` and ``tempsweep`` at tt gave the same phase margin (68.64 deg at -20 C) and the same counts to the digit before and after the split (``signoff sim signoff/tsen.toml loop`` and ``tempsweep``, commits c0f2bc2 and 8de448c, 2026-12-25, extracted core, other blocks as schematics).
   * - 14
     - The start-up bench probed the core alone. With P_vbe probed too, the pvbe kick fired during a 1 ms ramp before the core ran, drove pvbe to vss, and the branch was still 312 % off at tt and 393 % at slow_cold (-20 C) 50 us after the ramp (``signoff sim signoff/tsen.toml startup``, 2026-12-25, whose output was not kept, so these figures can't be traced).
     - blocking
     - The kick's source hangs on a device gated by nbias, so it waits for the core's current.
     - ``startup`` at every corner reports the larger of the core's and the VBE/R branch's settling errors (row startup).
   * - 15
     - The crossed corners were run once by hand, with no command to repeat them and no record beside the design.
     - minor
     - ``make crossings`` runs each block's shortest bench at the three crossings and fails on a miss, ``make shares`` runs the mismatch shares.
     - The crossings and mismatch shares documents, each naming the run that made it.
   * - 16
     - The scripts that type out tsen_vbe and tsen_cap sat apart from their output, and nothing stopped a hand edit of a generated netlist.
     - minor
     - The generators sit beside their netlists in ``circuit/``, and ``make netlists`` types them out again.
     - ``tests/netlists.test``.
   * - 17
     - model_agreement rested on the start residue. At fast_hot, 110 C the transistors' ratio was 385.83 and the model's 384.64, and the model bench converted at residue 0, so a transistor conversion reading 386 would have failed the row.
     - blocking
     - The model bench measures the start phase of its own transistor conversion and converts the model at that phase. It also computes the transistors' front-end ratio from its own sweeps at every 10 C and compares the model's with it. The copies' gain that rises at the hot end is carried by a cubic in temperature (the failures list).
     - ``model`` at every corner (rows model_agreement and the own row model_ratio_agreement, at most 0.5 code). In the CI run of commit fc70ae9 the two conversions agreed to the code at every corner, and the ratios within 0.32 code (fast_hot, 110 C). ``tests/measure.test`` reads the start phase of a waveform with the trip before and after a clock edge and refuses one with no trip, and ``tests/model.test`` checks that the model's start phase falls by its residue.
   * - 18
     - The locked block rows do not test what the layouts must get right: a tap one segment off passes the resolution row, the supply bench never switches, the count ignores the comparator by design, and C barely enters rescorner.
     - major
     - Own rows in each block configuration, on the extracted block.
     - ``trimsteps`` (every step 0.42 to 0.52 % of N) in the tsen_r2 configuration, ``inject`` (at most 14 fC) in tsen_steer's, vref at both trips (at most 0.25 mV) in tsen_comp's, ``capacitance`` (within 2 %, coupling under 1 fF) in tsen_cap's. Each reader has a test with a known answer in ``tests/measure.test``.
   * - 19
     - Five more configurations, each with single-threaded DRC, LVS and extraction and rows at three corners, put CI past 30 minutes.
     - major
     - ``make check`` runs the block configurations beside the sensor's, one job each at a lower priority, and the sensor's with every core. The comparator's configuration converts from the settled operating point (105 us instead of 171 us). The co-simulated controller is clocked by a digital oscillator, the front-end benches solve two operating points a temperature, every sweep is a held staircase, and the current bench's windows of PRECHARGE, PREDISCHARGE and CHARGE are four clock periods.
     - CI wall time of each configuration in the README. The CI run of commit fc70ae9 took 2307 s and that of commit e3dbfdb 2131 s, past the aim of 30 minutes: the sensor's configuration alone took 1962 and 1874 s with seven cores, of which 523 and 563 s were its planted faults. With the averaged reading, the alert and the dip bench, a clean-clone run of commit 29fc062 took 3689 s. After the changes above, a clean-clone run of commit 8647849 took 1363 s, the sensor's configuration 1239 s, of which 104 s were its planted faults. With the copies beside their references and the accuracy and drains rows, clean-clone runs of commits 8f0c5ab and cac9bf4 took 1857 and 1782 s, the sensor's configuration 1733 and 1611 s; the README gives where the time went.
   * - 20
     - Mode changes: avg and alert_th read live would scale a K = 64 sum as K = 4 when a pin changes during a run, a fixed 4-code hysteresis is 3.6 C cold but 1.7 C hot, and a run cut by an error could clear the alert on a hot die.
     - major
     - avg, alert_th and alert_clr are latched at start, alert_clr sets the release level in count units, and an err in any conversion of a run ends it with result and alert unchanged.
     - The ``logic`` bench (row logic_bench): every K against as many continuous conversions and the model's ratio, a K = 64 run near the top of the range, the pins changed during a run, an err in the first, a middle and the last conversion, the alert on both sides of each level, rst_n in every state of a run of four. The reset test covers result and alert on the RTL and the gates. The planted sum kept between runs is caught by the logic bench.
   * - 21
     - A supply dip leaves a self-biased circuit where no ramp from 0 V puts it: a dip to 1.0 V may keep the core half on, and a dip to 0 V couples pbias and pvbe below vss.
     - major
     - None needed in the circuit. The host asserts rst_n after a dip, because the controller's flops may hold any state.
     - ``dip`` at every corner, -20 and 110 C, dips to 0 V and 1.0 V (own row dip_restart, at most 1 %).
   * - 22
     - The macro's supply ring would carry the integrator's grid current between the halves of split mirrors (the core diode and the PTAT copy, P_vbe and its copy). In weak inversion 1 mV between their sources moves N by 2.3 to 3 %, and 0.1 K between the blocks moved it by 0.73 code.
     - major
     - Each copy moved into its reference's row (the PTAT copy ABCCBAABCCBA in the core mirror, the VBE/R copy ABBAABBA with P_vbe), so no matched pair spans two blocks. The supply's star point and the hand bounds of what still joins blocks come with the macro.
     - ``gradient`` at tt, 27 C, before and after the move: +0.727 and -0.0003 code for 0.1 K between tsen_vamp's and tsen_core's PMOS rows. ``doc/centroids.tcl`` prints 0.00 um between every pair's centroids. The star point, the bounds and the macro's LVS wait for the macro.
   * - 23
     - The sink cascodes' gate ncas_local comes from xpa on pbias. A tsen_steer without pbias would cut both cascodes off, and every conversion would end in err after 64 cycles of PREDISCHARGE.
     - blocking
     - pbias still reaches tsen_steer for xpa, a bias with no matching role.
     - Every conversion row (function_typical, function_corners, conversion_cycles) and tsen_steer's configuration (supply_shift, edge_charge).
   * - 24
     - The drain nodes add to C: ptat follows vc during CHARGE and nout during DISCHARGE, so N = 256 (Iptat / Ivbe) (C + C_nout) / (C + C_ptat), which the front-end benches and the model missed. The drawn tsen_steer differed by up to 28.6 fF (fast_hot).
     - major
     - The copy's cascode at the core's east edge with one shared drain on ptat, a gate pad on nout, and the model carries both capacitances from the extraction at its corner.
     - ``drains`` at every corner (own row drain_capacitance, within 20 fF), model_agreement at every corner, and a model test that the drain nodes scale the mean count by (C + C_nout) / (C + C_ptat).
   * - 25
     - The gradient bench as first planned shifted tsen_steer's copies, which cancel, and alter on delvto replaces the kit's mismatch expression, so it would have read zero or lost the mismatch.
     - minor
     - The bench shifts tsen_vamp's PMOS row against tsen_core's, and the sink pair along its fingers, each finger by its own calibrated step added to the delvto it already has.
     - ``gradient`` before and after the move, in the README (-0.366 and 0.000 code for 0.1 K along the sink pair).
