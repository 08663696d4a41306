tsen on-die thermal sensor
==========================

tsen converts the die temperature to a 9-bit count for the power and throttling controller of an application processor. It is built in SKY130 for a supply of 1.62 to 1.98 V and a die temperature of -20 to 110 C, and runs from a 10 MHz clock. A conversion takes at most 1024 cycles, and one code is finer than 1 C over the whole range. A fixed cubic maps the count to degrees, and a one-point trim at 27 C sets a 5-bit code on pins.

Design
------

The conversion is ratiometric and dual slope. A PTAT current charges a 45 pF MIM capacitor for exactly 256 clock cycles, and a VBE/R current then discharges it until the comparator trips. Each conversion starts from that same trip point, reached by a short pre-discharge with the VBE/R current, so

.. code-block:: text

   N = 256 · Iptat / Ivbe = 256 · (R2 / R1) · VT · ln(8) / VBE1

The count depends on neither the absolute value of the resistors, nor the capacitor, nor the comparator's threshold and delay. R1 and R2 are strings of one res_high_po segment (W 1.41 um, L 12.5 um), R1 of 19 segments and R2 of 211 at trim code 16, which makes the two currents nearly equal at 45 C.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - block
     - function
   * - tsen_core
     - Self-biased ΔVBE core. Q1 and eight Q8 (pnp_05v5_W3p40L3p40) in a common-centroid array, a cascoded nfet_01v8_lvt pair that holds the top of R1 at VBE1, a cascoded pfet_01v8_lvt mirror in weak inversion (W 320 L 20 a side) with the PTAT output copy interleaved in its row, the cascode biases and a current-sensing start-up.
   * - tsen_vamp
     - Folded-cascode amplifier with a pfet_01v8_lvt input pair that forces VBE1 onto the selected tap of R2 through the cascoded output device P_vbe, and the VBE/R output copy interleaved with P_vbe.
   * - tsen_r2
     - The R2 string of 227 segments with 32 taps, and a 5-bit tap multiplexer with its trim inverters.
   * - tsen_steer
     - Cascoded VBE/R sink mirror, switches that steer each output current either into vc or into a dump node, and the reset switch from vc to vss.
   * - tsen_cap
     - 25 cap_mim_m3_1 units of 30 x 30 um, 45 pF.
   * - tsen_comp
     - Two-stage open-loop comparator with a PMOS input pair and its own trip level vref of 0.35 to 0.45 V.
   * - tsen_ctrl
     - Synthesisable SystemVerilog controller: two-flop synchroniser on comp, sequencer, 9-bit counter and result register.

Every analog block is drawn in Magic from the kit's device generators. From the left: tsen_core, tsen_vamp, tsen_r2, tsen_steer, tsen_comp and tsen_cap.

.. image:: tsen_blocks_layout.png
   :alt: layout of the six analog blocks

.. list-table::
   :header-rows: 1
   :widths: 20 30 30

   * - block
     - size (um)
     - area (um²)
   * - tsen_core
     - 309.92 x 202.50
     - 62,759
   * - tsen_vamp
     - 248.52 x 194.60
     - 48,362
   * - tsen_r2
     - 83.23 x 174.99
     - 14,565
   * - tsen_steer
     - 237.02 x 66.30
     - 15,714
   * - tsen_comp
     - 54.82 x 176.30
     - 9,665
   * - tsen_cap
     - 165.86 x 170.70
     - 28,312
   * - analog blocks
     -
     - 179,377

The blocks are not yet placed in one top cell, so the total holds no wiring between them.

Every matched pair lies in one row of one block, interleaved about one centroid: the core mirror's diode side, other side and PTAT copy (ABCCBAABCCBA), P_vbe and the VBE/R copy (ABBAABBA), the NMOS pair, the amplifier's input pair and the sink mirror (ABBA). The centroids of each pair's fingers coincide in the drawn layouts (``tclsh doc/centroids.tcl``), where the sink mirror's diode and sink were 21.9 um apart and the two output copies sat in another block than their references. A temperature step between the blocks therefore no longer reaches the count (GRAD below).

The VBE/R loop's dominant pole is the gate of P_vbe and its copy on pvbe, with 7.3 pF of MIM beside it. The MIM was added because the drawn capacitance of the amplifier's mirror node x1 and folded nodes lowered the next pole and had cost 4.5 deg of phase margin.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - clk
     - in
     - conversion clock, 10 MHz
   * - rst_n
     - in
     - asynchronous reset. Low opens every switch and returns the controller to IDLE.
   * - start
     - in
     - starts a conversion, sampled on the rising clock edge. Held high, conversions follow one another.
   * - trim[4:0]
     - in
     - trim code, static during a conversion, 16 nominal. A larger code selects a lower R2 tap and lowers the count.
   * - avg[1:0]
     - in
     - conversions a reading, K = 1, 4, 16 or 64 for 0 to 3, latched at start
   * - alert_th[8:0]
     - in
     - alert threshold in count units, latched at start
   * - alert_clr[8:0]
     - in
     - alert release level in count units, at most alert_th, latched at start
   * - count[8:0]
     - out
     - count of the last single conversion, held until the next conversion ends
   * - result[14:0]
     - out
     - mean of the K counts of the last reading without err, in 1/64 code. result[14:6] is its whole part in count units.
   * - done
     - out
     - high for one cycle when a reading has ended, after its K-th conversion or an err
   * - busy
     - out
     - high from leaving IDLE until the DONE of the reading's last conversion
   * - err
     - out
     - the last conversion timed out, saturated at 511, or found vc already below the trip point at the start of DISCHARGE
   * - alert
     - out
     - set by a reading whose result[14:6] reaches alert_th, cleared by a reading whose result[14:6] is below alert_clr

Power-up and supply dips
------------------------

The analog blocks start by themselves. After a 10 us or 1 ms supply ramp from 0 V, the core and the VBE/R branch are within 1 % of their operating currents 50 us after the ramp ends (row startup). The same holds 50 us after a supply dip to 0 V or to 1.0 V for 10 us followed by the same 10 us ramp back (row dip_restart, worst 0.36 % at slow_cold, -20 C, after a dip to 0 V, in the run CI of the characteristics below, every analog block extracted). The controller has no power-on reset of its own: after a dip below the voltage at which its flops keep their state, they may hold any state, with any switch closed. After a dip the host must therefore assert rst_n, and start the first conversion no earlier than 50 us after the supply is back at its level. Neither row runs a conversion across a dip.

Conversion sequence
-------------------

Every state changes on the rising clock edge. comp is high while vc is above vref and reaches the sequencer through two flops.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - state
     - switches
     - ends
   * - IDLE
     - none
     - start high
   * - RESET
     - rst (vc to vss)
     - after 16 cycles
   * - PRECHARGE
     - chg
     - synchronised comp high for 4 cycles, err after 400 cycles
   * - PREDISCHARGE
     - dis
     - synchronised comp low, err after 64 cycles
   * - CHARGE
     - chg
     - after exactly 256 cycles
   * - DISCHARGE
     - dis, counting
     - synchronised comp low. err when the count reaches 511 or the conversion reaches cycle 1023.
   * - DONE
     - none
     - count and done for one cycle. CHARGE follows while start stays high after a conversion without err, RESET after an err, else IDLE.

PREDISCHARGE and DISCHARGE end through the same synchroniser and the same decision logic, so the comparator delay and the synchroniser latency leave the same overshoot below vref at both ends and cancel. The count is the number of DISCHARGE cycles.

A conversion from IDLE takes 16 cycles of RESET, PRECHARGE until vc has reached vref from vss and stayed above it for 4 cycles, a few cycles of PREDISCHARGE (together 170 to 280 cycles at tt, longest when cold), 256 cycles of CHARGE, N cycles of DISCHARGE and two more cycles to DONE. While start stays high, DONE goes straight to CHARGE. vc then already sits just below vref, the residue of each conversion carries into the next, and a conversion takes 256 + N + 1 cycles. The mean of K such counts resolves 1/K code.

.. image:: conversion.png
   :alt: vc and comp during one conversion at tt and 27 C

Averaged reading
----------------

avg[1:0] sets the number of conversions in a reading, K = 1, 4, 16 or 64. The controller latches avg, alert_th and alert_clr when the reading starts, so a pin changed during a reading takes effect at the next start. After the first conversion, DONE leads straight to CHARGE and each conversion starts where the last one ended. The residue of each conversion then carries into the next, and the sum of the K counts lies within one code of K times the front-end ratio. busy stays high through the reading, count is updated after every conversion, and done pulses once, after the K-th.

result[14:0] holds the sum of the K counts times 64 / K, the mean in 1/64 code, so result[14:6] is the mean in count units and result / 64 is read through the cubic like a single count. The mean is quantised to 1/K code. Its noise, estimated at 0.10 to 0.20 code rms for a single conversion, falls by the square root of K (about 0.05 code at K = 16). K = 1 is the single conversion of the sequence above.

An err in any conversion ends the reading: done pulses with err, and result and alert keep their values from the last reading without err. While start stays high, the next reading follows at once, from RESET after an err.

A reading takes the first conversion from IDLE and then 256 + N + 1 cycles for each further conversion. The cycles from start to done, from the model at tt with code 16 (run CI of the characteristics below):

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - temperature
     - K = 1
     - K = 4
     - K = 16
     - K = 64
   * - -20 C
     - 729
     - 2014
     - 7154
     - 27715
   * - 110 C
     - 837
     - 2756
     - 10433
     - 41140

At 10 MHz a reading of K = 16 takes 0.72 to 1.04 ms.

Alert
-----

alert rises at the end of a reading whose result[14:6] is at or above alert_th, and falls at the end of a reading whose result[14:6] is below alert_clr. alert_clr must not exceed alert_th. alert changes only at the end of a reading without err, or under rst_n, which clears it. The host sets both levels in count units from the cubic, because one code is 0.9 C at -20 C but only 0.42 C at 110 C, so a release a fixed number of codes below the threshold would be a different hysteresis in degrees at each temperature. With K = 1 the alert follows single counts, which carry one code of quantisation, so averaged readings are the normal use.

Reading
-------

The count maps to degrees through a fixed cubic, fitted once to the front-end count of the typical corner at trim code 16:

.. code-block:: text

   reading = c0 + c1·u + c2·u² + c3·u³,   u = (count - 256) / 128

.. list-table::
   :header-rows: 1
   :widths: 20 30

   * - coefficient
     - value (C)
   * - c0
     - 45.27940666
   * - c1
     - 82.34803044
   * - c2
     - -21.55700626
   * - c3
     - 4.455088878

The coefficients were fitted by ``make cubic`` to the front-end counts of the ``tempsweep`` bench at tt, with every analog block extracted from its layout, at the 15 temperatures from -20 to 110 C (``make cubic``, 2026-12-25, committed as ac6b8ce). The worst residue of the fit is 0.07 C. The same coefficients serve every part at the three corners, and there the one-point trim takes up the spread between parts. At the kit's fs corner it does not: the error after the trim grows at the hot end and fails the ±3.0 C limit at 110 C.

Trim
----

The trim sets the code once, at 27 C, with the part held at a known temperature:

1. Set trim[4:0] to 16 and hold start high. Take the mean of the first 16 counts and read it through the cubic.
2. Measure the trim step on the part: take the mean of 16 counts at code 12 and at code 20, read each through the cubic, and divide their difference by 8. It is about 0.78 C at 27 C.
3. Set code = 16 + round((reading - 27) / step), clamped to 0 to 31.
4. With the new code set, take one averaged reading of 16 conversions (avg[1:0] = 2, one start pulse) and read result / 64 through the cubic. The reading less 27 C is the residual offset, which the host stores and subtracts from every later reading.

A part that reads high gets a larger code, which raises Ivbe and lowers the count. One code moves N by one R2 segment in 211, 0.47 %, and the 32 codes span about +12.6 C (code 0) to -11.9 C (code 31) against code 16. The code alone leaves up to half a step at 27 C (about 0.39 C). The offset reduces it to the resolution of the reading, 1/16 code (0.05 C at 27 C). A single conversion is quantised to one code, so the offset serves averaged readings. The code and the offset hold at the supply at which they were found.

Characteristics
---------------

Each measured figure below is from one of five runs, named in the last column:

- CI: ``signoff run signoff/tsen.toml`` and the block configurations in a run of ``.ci/run`` in a clean clone of commit a3e0982 (2026-12-26), at the corners tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 110 C, resistors and capacitors low).
- DIS: ``make current-discharge`` at tt, commit 0629cf4 (2026-12-25), with the controller of single conversions (41 flops). It was not run again with the present controller.
- AVG: ``make convert-avg`` at tt and 27 C, with the controller of commit 5965390 and the bench scripts of commit d4404d1 (2026-12-26).
- NOISE: ``signoff sim signoff/tsen.toml noise --corner tt,slow_cold,fast_hot``, commit 648187e (2026-12-26), every block extracted.
- GRAD: ``signoff sim signoff/tsen.toml gradient --corner tt``, commit 648187e (2026-12-26), every block extracted. The bench emulates a temperature step by each finger's threshold. Before the output copies moved beside their references it read +0.727 and -0.366 code.

The curves marked CI were drawn from the same CI run.

The view is every analog block extracted from its layout (extracted), the real-number model with parameters fitted at the corner from block sweeps of those netlists (model), or the controller routed by the stock flow (routed). Min and max are over the three corners unless the condition names one, and typ is tt.

.. list-table::
   :header-rows: 1
   :widths: 26 22 8 8 8 8 20

   * - parameter
     - condition
     - min
     - typ
     - max
     - unit
     - source, view
   * - error after trim, three sigma over mismatch
     - one-point trim and residual offset at 27 C, 30 samples at tt, at -20 C
     -
     - 0.69
     - 1.5
     - C
     - CI accuracy, extracted, vc held
   * - error after trim, three sigma over mismatch
     - the same at 110 C
     -
     - 0.94
     - 1.5
     - C
     - CI accuracy, extracted, vc held
   * - supply voltage
     -
     - 1.62
     - 1.8
     - 1.98
     - V
     - specification
   * - die temperature
     -
     - -20
     -
     - 110
     - C
     - specification
   * - clock
     -
     -
     - 10
     -
     - MHz
     - specification
   * - front-end count
     - -20 C, code 16
     - 170.49
     - 171.29
     - 171.93
     - codes
     - CI tempsweep, extracted
   * - front-end count
     - 27 C, code 16
     - 228.32
     - 229.09
     - 229.86
     - codes
     - CI tempsweep, extracted
   * - front-end count
     - 110 C, code 16
     - 381.36
     - 382.83
     - 385.79
     - codes
     - CI tempsweep, extracted
   * - least slope of the count
     - -20 to 110 C
     - 1.113
     - 1.113
     - 1.117
     - codes/C
     - CI tempsweep, extracted
   * - trim step as a share of the count
     - 27 C, each of the 31 steps
     - 0.441
     -
     - 0.509
     - %
     - CI trimsteps, extracted tsen_r2
   * - untrimmed error of one conversion
     - tt at -20, 27 and 110 C, and each corner at its own temperature
     -
     - 0.09
     - 1.35
     - C
     - CI convert, extracted
   * - untrimmed error at 27 C, 1 sigma of mismatch
     - tt, 30 samples
     -
     - 1.09
     -
     - C
     - CI ratio, extracted
   * - trimmed error of one conversion
     - one-point trim at 27 C, -20 to 110 C, any start residue, at the supply of the trim
     - 0.70
     - 0.70
     - 1.00
     - C
     - CI model, model
   * - trimmed error of an averaged reading
     - K = 16, one-point trim and residual offset at 27 C, -20 to 110 C, any start residue, at the supply of the trim
     - 0.13
     - 0.13
     - 0.62
     - C
     - CI model, model. Its ratio sits 0.32 code below the transistors' at fast_hot, 110 C, so a part's error there is larger than this figure.
   * - averaged reading against the front-end ratio
     - K = 4, tt, 27 C
     -
     - +0.14
     -
     - codes
     - AVG, extracted
   * - trim step
     - 27 C, codes 12 to 20
     - 0.783
     - 0.786
     - 0.786
     - C
     - CI model, model
   * - trim span against code 16
     - codes 0 and 31, 27 C
     - -11.9
     -
     - +12.6
     - C
     - arithmetic on the tap string
   * - count shift over the supply
     - 1.62 to 1.98 V, 27 C
     - 0.66
     - 0.69
     - 0.73
     - codes
     - CI supply, extracted
   * - count shift between resistor corners
     - high and low passives, 27 C
     - 0.021
     - 0.021
     - 0.061
     - codes
     - CI rescorner, extracted
   * - conversion time from IDLE
     - start to done
     - 728
     - 737
     - 836
     - cycles
     - CI convert, extracted
   * - conversion time in continuous mode
     - 256 + N + 1
     - 427
     - 486
     - 643
     - cycles
     - from the front-end counts above
   * - vref at the two trips of a conversion
     - DISCHARGE against PREDISCHARGE
     - 0.023
     - 0.079
     - 0.090
     - mV
     - CI convert, extracted tsen_comp
   * - drain-node capacitance C_ptat - C_nout
     - mean over the corner's ramp
     - -13.6
     - -1.5
     - 10.8
     - fF
     - CI drains, extracted
   * - count shift for 0.1 K between blocks
     - tsen_vamp's PMOS row against tsen_core's, tt, 27 C
     -
     - -0.0003
     -
     - codes
     - GRAD, extracted
   * - count shift for 0.1 K along the sink mirror
     - tt, 27 C
     -
     - 0.0000
     -
     - codes
     - GRAD, extracted
   * - charge of the steering edges
     - start and end of CHARGE, net
     - 2.5
     - 4.0
     - 4.0
     - fC
     - CI inject, extracted tsen_steer
   * - capacitance at vc
     - above the schematic's 45.5 pF at tt
     - 0.42
     - 0.47
     - 0.53
     - %
     - CI capacitance, extracted tsen_cap
   * - noise of one conversion, estimate
     - from .noise, 1 Hz to 1 GHz
     - 0.103
     - 0.159
     - 0.200
     - codes rms
     - NOISE, extracted
   * - supply current, IDLE
     - after power-up
     -
     - 28.6
     -
     - uA
     - CI current, extracted, controller as standard cells
   * - supply current while converting
     - RESET to CHARGE
     - 27.5
     -
     - 29.0
     - uA
     - CI current, extracted, controller as standard cells
   * - core start-up
     - error 50 us after a 10 us or 1 ms ramp, -20 and 110 C
     -
     - 0.10
     - 0.30
     - %
     - CI startup, extracted
   * - restart after a supply dip
     - error 50 us after a 10 us dip to 0 V or 1.0 V and a 10 us ramp back, -20 and 110 C
     -
     - 0.12
     - 0.37
     - %
     - CI dip, extracted
   * - VBE/R loop phase margin
     - codes 0, 16, 31, -20 and 110 C
     - 66.9
     - 68.9
     - 76.6
     - deg
     - CI loop, extracted
   * - model against transistors
     - one conversion at the start phase of a transistor conversion
     - 0
     - 0
     - 0
     - codes
     - CI model, model against extracted
   * - model's front-end ratio against the transistors'
     - every 10 C from -20 to 110 C
     - 0.05
     - 0.14
     - 0.32
     - codes
     - CI model, model against extracted
   * - controller setup slack
     - slow Liberty at -40 and 100 C, fast at -40 C, 5 % derate
     - 74.27
     -
     - 78.30
     - ns
     - CI flow, routed
   * - controller hold slack
     - slow Liberty at -40 and 100 C, fast at -40 C, 5 % derate
     - 0.097
     -
     - 0.866
     - ns
     - CI flow, routed
   * - area of the analog blocks
     - sum of the six drawn blocks
     -
     - 179,377
     -
     - um²
     - CI LVS of each block

A supply that moves after the trim adds the count shift over the supply.

The error after trim over mismatch is read with vc held in the middle of the ramp, which reads the typical counts within 0.09 code of the ramp's front-end ratio. The one-point trim takes out each device's mismatch at 27 C as a gain. What it leaves at the ends is set mostly by the core PMOS mirror, the NMOS pair and, at 110 C, the amplifier's offset (the mismatch shares document), offsets of ΔVBE and of VBE1 that chopping and the rotation of the mirror fingers would remove.

The noise estimate weights the output current noise density of the PTAT source (during CHARGE) and of the VBE/R sink (during DISCHARGE) by the response of an integrator open for 256 and for N clock periods, and adds the comparator's noise at both trip events, referred to vc through its first stage's gain. ngspice has no periodic noise analysis, and its devices are silent in a transient run, so this is an estimate. At the slopes of the count it is at most 0.11 C rms (tt, 27 C).

The supply current is averaged at tt and 27 C over 4 clock periods of PRECHARGE, PREDISCHARGE and CHARGE, 14 of RESET and 2 of IDLE, which is measured after power-up with vc at 0.53 V, where the operating point leaves it. DISCHARGE is reached at gate level only after 256 cycles of CHARGE and is left out of CI. With the controller of single conversions it read 22.9 uA (DIS), 1.3 uA above that controller's CHARGE, and the larger controller adds about 7 uA in every state measured.

Curves
------

.. image:: count_vs_temperature.png
   :alt: front-end count against temperature at the three corners

Front-end count at code 16 against temperature at the three corners (CI tempsweep, extracted), with the residue of the fixed cubic at tt.

.. image:: trimmed_error.png
   :alt: error after the one-point trim against temperature at the three corners

Error of every single conversion after the one-point trim at 27 C, 14 temperatures with 8 start residues each, at the three corners (CI model, model). The dashed lines are the limits of ±3.0 C.

.. image:: trimmed_error_avg.png
   :alt: error of an averaged reading after the trim and the residual offset at the three corners

Error of every averaged reading (K = 16) after the one-point trim and the residual offset at 27 C, 14 temperatures with 8 start residues each, at the three corners (CI model, model. Its ratio sits 0.32 code below the transistors' at fast_hot, 110 C, so a part's error there is larger than this figure). The readings at fast_hot above 100 C miss the project's own limit of 0.5 C.

.. image:: supply_current.png
   :alt: supply current in each state at tt

Supply current in each state at tt and 27 C (DIS, every block extracted, controller of single conversions as standard cells).
