Design failures
===============

Each entry gives what failed, the figure measured, the cause and the fix. Each figure names its run and whether the blocks were schematics or extracted from their layouts, except in the first entries, which are schematic simulations at the corner named.

Core without cascodes
---------------------

The core was first simulated with the NMOS pair, the non-diode PMOS and the PTAT copy uncascoded (``tests/cases/tsen_core_nocascode.spice`` with ``tests/cases/supply_ratio.sp``, tt, 27 C). The count moved from 230.02 to 240.21 between 1.62 and 1.98 V, 10.2 codes against the limit of 1 code. The kit's output resistance at long channels comes from PDIBLC2 alone, so the pair and the mirror see the whole supply step. With the cascodes the same run gives 227.565 and 227.829, a shift of 0.26 code.

False operating point of the core at 1.62 V
-------------------------------------------

At tt and 1.62 V the first core settled at 0.14 and 0.065 uA in its two branches. Its cascode biases were I·R drops, which collapse at low current and starved the non-diode PMOS. The biases were replaced by a stack of narrow devices whose drop does not depend on current in weak inversion.

Supply shift from the cascode bias sink
---------------------------------------

The PTAT current rose 0.175 % from 1.62 to 1.98 V (0.41 code) because the sink that sets pcas moved with its drain voltage. Cascoding that sink brought the shift to 0.26 code.

Phase margin of the VBE/R loop
------------------------------

The first amplifier had 49.5 degrees at tt. A mirror pole near 48 kHz came from a W 80 L 20 load run at about 0.1 uA. Smaller loads and halved amplifier currents gave 69 degrees. A voltage-only injection also showed a false second crossing near 30 MHz, because the input gate capacitance is comparable to the string impedance there, so the loop bench uses double injection (Middlebrook).

Loop gain of the VBE/R amplifier at 110 C
-----------------------------------------

At ff and 110 C the loop gain fell to 32 dB and VBE1 was forced 14.4 mV low. The input pair ran in triode with 6 mV across it. The pair became W 10 L 16 and the folding cascodes W 2 L 4. A residual 1.6 mV offset came from the cascoded load, which could not reach pvbe at vdd - 0.21 V. The load cascodes were removed, which leaves 0.31 mV and 55.5 dB.

Comparator kick on pbias
------------------------

The comparator's tail and second-stage load first hung on pbias. At tt with a slope of 2 mV per 100 ns, vref jumped 1.1 mV at a crossing and was still 0.42 to 0.51 mV off 1.4 us later, against a budget of 0.25 mV. The second stage swings rail to rail and its load's gate-drain capacitance kicked pbias, which settles in microseconds and moved the vref copy. The tail and second stage now run from a local diode, so pbias only sees devices whose drains stay still. The residue is 0.03 mV.

Comparator first stage at fast_hot
----------------------------------

At ff and 110 C the trip moved 5.5 mV early. The input pair's body was tied to its tail, which left a gate-source voltage of 0.30 V, and with vref at 0.35 V the tail sat too low for the nfet_01v8 mirror load, so the pair went into triode. The pair's body now sits at vdd and its loads are lvt devices.

Comparator reference out of its window when cold
------------------------------------------------

The first reference (an lvt diode W 200 L 2 with 100 kOhm and a W 40 L 2.5 copy) gave 0.413 to 0.485 V over the corners, above the 0.35 to 0.45 V window. A half-unit copy into a W 400 L 2 diode with 200 kOhm in its source gives 0.351 to 0.446 V.

PTAT copy error that varied with temperature
--------------------------------------------

With its drain at 0.15 to 0.23 V below the supply, the PTAT copy in tsen_steer read 2.9 % low at -20 C and 0.7 % low at 110 C (tt), and 3.6 % low at slow_cold, which a one-point trim can't remove. Drain-induced barrier lowering gives the weak-inversion lvt PMOS an effective Early voltage near 13 V. A replica of the core diode and cascode now puts the copy's drain at the pbias level, and the error is -0.02 to +0.24 %.

Steering switches collapsing the source cascode
-----------------------------------------------

After that fix, the regular PMOS steering switches (W 0.42 L 0.5) needed their common node at 1.19 V at slow_cold to pass the current to vc at 0.4 V, which pushed the cascode into triode (-1.0 %). lvt switches of W 1 L 0.35 bring that node to 0.71 V.

Sink dump level far below the ramp
----------------------------------

The first dump diode of the sink (a regular PMOS, W 1 L 4) left the dump node at 0.49 V at tt and 0.24 V at slow_cold, far from the ramp. An lvt diode of W 2 L 2 puts it at 0.83 to 1.57 V.

Gate-level controller in ngspice
--------------------------------

With ngspice's default integration (trapezoidal, trtol 7) the gate-level controller lost flop states at clock edges: RESET lasted 17 cycles, and a timer bit missed a toggle. Gear integration kept the logic but read a calibration load (clkbuf_4 into 1 pF at 10 MHz) 5 % low. ``.option method=trap trtol=1`` gives both the right sequence and the calibration current (18.22 uA against 18.2 expected).

Front-end sweeps under HSPICE compatibility
-------------------------------------------

The first ratio benches swept vc with ``.dc``. Under the compatibility mode that the sign-off command sets (``ngbehavior=hsa``), ngspice solves a full operating point with gmin stepping at every point of a DC sweep, and one temperature took 3.5 minutes against 4 s without that mode. The benches now step vc as a held staircase in a transient and read the current at the end of each 30 us hold, which takes 4 s a temperature.

Every operating point under that mode also goes through dynamic gmin stepping, at about 2.5 s of CPU each, and each temperature took four of them (an op, the ac's and one before each transient). Each temperature now runs the ac and a single transient that starts with both switches off, then runs the charge staircase and the discharge staircase, each with its first 30 us hold after its switch turns on. The tempsweep deck took 187 s of ngspice CPU at tt before and 128 s after, with every count within 0.0001 code.

The trim-step bench likewise runs its charge staircase and the discharge staircases of all 32 codes in one transient. A return of vc to 0.3 V between the parts, through vref, made that transient slower than the 33 it replaced (177 s of ngspice CPU against 150 s at tt), so the staircases now run up and down in turn. The deck then took 133 s against 161 s for the old one run beside it, with every count within 0.0001 code.

Core mirror sides at different VSD
----------------------------------

In the first core the diode side of the PMOS mirror sat at its VSG (0.31 to 0.61 V) and the cascoded side at 0.16 to 0.30 V, so the branch currents differed by 1.2 % at tt, 27 C and 3.3 % at ss, -20 C, and 0 % at 110 C. The error changes with temperature and corner, so a one-point trim can't remove it. Driving the cascoded side's drain up to the diode's level does not fit at ss, 1.62 V, -20 C (0.27 V left for the device and its cascode against a VSG of 0.617 V). Both sides now get identical cascodes on pcas with the diode taken below its own cascode, and pcas is set by a replica so both devices sit at 0.09 to 0.14 V. The branch mismatch is now 0.02 % at tt, -0.13 % at ss, -20 C and +0.51 % at ff, 110 C.

PTAT copy left on its old cascode bias
--------------------------------------

After the core mirror moved to a low VSD, the PTAT copy in tsen_steer still had its cascode biased by a replica of the old diode level, so it worked at 0.28 to 0.61 V against the mirror's 0.1 V and read 5.1 % high at tt (7.1 % at ss, -20 C). The count at 27 C rose from 229 to 248. Its cascode now matches the core's (W 80 L 4 on pcas). With the copy right the count was 236.7, because R2 had been set to make up for the old error, and R2 was then set from 218 to 211 unit segments at code 16, which gives 229.07.

VBE/R copy at another VSD than P_vbe
------------------------------------

The VBE/R copy in tsen_steer had its drain near vdd - 0.5 V while P_vbe's drain sat at the top of the R2 string (0.56 to 0.82 V), and the sink read 2.8 to 4.0 % high at tt against a stand-in, moving 1.1 % between 1.62 and 1.98 V. P_vbe and the copy now have identical W 160 L 4 cascodes on pcas, and the copy reads within 0.09 % of P_vbe.

Slow VBE loop after power-up
----------------------------

pvbe starts at vdd and the amplifier slewed it at about 4 mV/us, so Ivbe was valid only 150 to 200 us after the supply ramp, and the first conversion at tt ended in err because PREDISCHARGE found no discharge current. A comparator in tsen_vbe now pulls pvbe down at a few uA while the output current is below a third of the core current, and the loop settles 11 to 31 us after a 10 us ramp.

Start-up of the core
--------------------

The first start-up tied its kick to pbias. At ss, -20 C ng sits above pbias, so the kick pulled pbias up and held the core near off, and at tt, 110 C with a 1 ms ramp a copy charged the start-up node by subthreshold current before the core ran, so the core stayed off (11.8 %). With 10 us ramps the core settled slowly (3.7 to 45 % after 50 us), because pbias carries about 150 pF of W 320 L 20 gates and the loop relaxes with a time constant of 10 to 15 us. The start-up now compares a cascoded copy of the mirror current with a fixed sink and kicks pbias down and ng up while the sink wins. A sense copy without its cascode read the current that pbias set even with the core's cascodes off, and released at once (96 to 100 % error), so the copy reads through a cascode on pcas. A kick on pcas released while ng was still low and hovered half on for 15 us (1.1 % at slow_cold, 110 C), so only ng and pbias are kicked. During the kick ncas stayed near 0.1 V, the NMOS cascodes were off and the sense copy read nothing, so pbias was held down until the current stood about ten times above nominal, and the core then relaxed with a time constant near 8.6 us (0.47 % at slow_cold, -20 C, 10 us ramp). A small PMOS now pulls ncas up with the kick, the landing is about 1.8 times nominal, and the worst point reads 0.25 %.

Start-up bench reading numerical ringing
----------------------------------------

The start-up bench read 1.23 % at fast_hot, -20 C with a 10 us ramp, while every node was within 0.14 mV of its operating point. Under the trapezoidal rule the probe current alternated between -1.23 % and +1.36 % from one time step to the next, and a measure at one instant took one side of it. The bench now integrates with gear, which gives a smooth waveform and 0.05 % at that point.

Comparisons in ngspice control blocks
-------------------------------------

``if pm < worst`` in the loop bench and ``if core_final > 0`` in the start-up bench were read by ngspice as file redirections, so the loop bench reported the phase margin of the last trim code rather than the worst, and the start-up bench wrote a file named 0. The benches use ``lt`` and ``gt``.

Vectors of an earlier plot in ngspice control blocks
----------------------------------------------------

A vector made with ``let`` after ``op`` is not found by ``$&`` once an ``ac`` or ``tran`` analysis has made a new current plot, so ``alter vchg dc = $&supply`` failed and the first supply bench never switched chg on. Values that later analyses need are copied into control variables with ``set`` right after the analysis that makes them.

First conversion before the core had settled
--------------------------------------------

With rst_n released 20 us after the end of the 10 us supply ramp, the conversion at tt, 110 C read 381 in one run and 384 in another against a front-end count of 382.8, because the core is still within a few tenths of a percent of its final current at that time (the start-up row allows 1 % at 50 us). The convert bench now releases rst_n 55 us after the ramp. The conversion at tt, 110 C then read 382 (109.7 C) in the run that came with the change (commit 8bb8fca, whose output is not kept), and it reads 383 (110.11 C, with the cubic fitted since) in the CI run of commit 91e6c32 on the extracted core.

Start-up of the VBE/R branch after a slow ramp
----------------------------------------------

Once the start-up bench also probed P_vbe (a short copy on pvbe and pcas, compared with its own operating point 50 us after the ramp), the 1 ms ramp at -20 C read 312 % at tt and 393 % at slow_cold (``signoff sim signoff/tsen.toml startup``, schematic, 2026-12-25). Every other condition at the three corners read at most 0.26 %. While the supply creeps through 1.0 to 1.2 V, the core is not running yet, nbias is absent and the pvbe start-up comparator reads no current on either side and rests low, so its kick turns on and pulls pvbe to about 30 mV. When the core starts, P_vbe runs at about four times its current, and the amplifier can raise pvbe only with its tail current (0.10 uA at tt, -20 C) into the gates of P_vbe and its copy (31 pF in weak inversion, more in strong inversion). pvbe recovers at 1 to 3 mV/us and is still 0.24 V below its operating point 50 us after the ramp. With the kick device removed from a scratch copy, the same 1 ms ramp reads 0.0001 % and the 10 us ramp 100 %, which places the fault on the kick firing before the core runs. The kick's source now hangs on a W 20 L 0.5 device gated by nbias, so the kick waits for the core and is limited to a copy of its current once the core runs. The same bench then reads at most 0.30 % at tt (110 C, 10 us ramp), 0.29 % at slow_cold and 0.13 % at fast_hot, with the VBE/R branch at most 0.07 % (``signoff sim signoff/tsen.toml startup --corner tt``, then slow_cold and fast_hot, schematic, 2026-12-25). The outputs of the runs before the fix and of the scratch copy were not kept, so their figures can't be traced. The three worst figures after the fix are also those of the schematic sign-off run of commit 856df3b, which prints only the larger of the two errors, so the 0.07 % of the VBE/R branch can't be traced either.

Tap distance and pnp pitch in the drawn core
--------------------------------------------

The first drawn core failed DRC (``signoff run signoff/tsen_core.toml --only drc``, 2026-12-25, on the layout's GDS). Magic's full rules found 56 LU.3 and 31 LU.2 errors: the W 80 and W 40 fingers had taps only in the ring around their row, and the middle of a mirror finger was 40 um from the nearest one, against the limit of 15 um. A tap strip between every two fingers brings every diffusion within 10.7 um of a tap. The same run found the pnp devices placed at their cell width of 6.7 um, which leaves 0.26 um between the collector taps of neighbours (40 difftap.3 errors in KLayout's deck, 660 diff/tap.3 in Magic's). At the kit's own step of 6.44 um the collector taps abut, and both decks are clean (the CI run of commit 91e6c32). The failing layout was never committed and the output of its run was not kept, so the error counts can't be traced. The distances are measured on the GDS that ``make layout`` builds from the present script, where a mirror finger's diffusion is 20.58 um wide with a 0.5 um tap strip in each 1.3 um gap, 10.69 um from its middle, and the pnp cell's collector tap lies 0.13 um inside its 6.7 um outline.

Start residue of the model
--------------------------

The model first placed the start residue at the end of RESET, raising vc by a fraction of one discharge cycle. That moves the PRECHARGE crossing by the fraction times Ivbe/Iptat of a clock period, so whenever a clock edge fell inside that sweep the overshoot after PREDISCHARGE jumped by 1 - Iptat/Ivbe of a code, and some starts were met twice while others were never met. With the hand-fitted typical part at -20 C, 64 residues from 0 to 63/64 gave the upper count 35 times where the front-end ratio of 171.297 calls for 19 (model at commit ff95068, run by a scratch script whose output was not kept). The residue now raises the level at which PREDISCHARGE starts, whose slope is Ivbe, so it moves that crossing by exactly the fraction of a clock period. The same sweep then gives 19 (model, ``tests/model.test``, commit 9b4fedf, where the test asks for 19 within one).

Gain of the output copies at the hot end
----------------------------------------

At ff, 1.98 V the transistors' front-end ratio at 110 C stood 1.19 codes above the fitted model (385.83 against 384.64, CI run of commit c0f2bc2), and the excess grew faster with temperature than the model's linear gain terms allow. A DC deck at fast_hot with vc held at 0.7 V (the blocks other than the core as schematics, 2026-12-25, run by hand and not kept, so its figures can't be traced) split it up. The deck is now the excess bench (``benches/excess.sp``, outside the rows, run with ``--schematic`` for the device currents), with the copy in the core's row. The PTAT copy ran 0.48 % above the core's diode at -20 C, 0.40 % at 27 C and 0.58 % at 110 C, and the b side of the core mirror 0.10, 0.17 and 0.49 % above the a side. The copy's source node sat 3.4 mV below the diode's at -20 C and 8.7 mV at 110 C. At ff and 110 C the mirror runs at a source-drain voltage of only 0.136 V, about 4 VT, where a weak-inversion current still follows exp(-VSD/VT). The cascodes above the mirror devices have their drains at different voltages (pbias, ng, pout), and their drain-induced barrier lowering moves the mirror devices' source-drain voltages apart by a few millivolts, most at the hot end. Leakage was the smaller part. With every junction area set to zero the ratio at 110 C fell by 0.19 code (385.90 to 385.71), and the off switches and junctions on vc leaked 45 pA against a current of 1.3 uA. No leakage path carried enough of the excess to be worth a change in the circuit. The model carries the excess instead. Its output gains are cubic in temperature, fitted from output sweeps at all fifteen temperatures of the model bench, and the bench compares the model's front-end ratio with the transistors' at every 10 C (row model_ratio_agreement). A quadratic left the model 0.63 code low at 110 C, and the cubic leaves 0.32 code (``signoff sim signoff/tsen.toml model --corner fast_hot``, commit 6507068 with the blocks other than the core as schematics, 2026-12-25). A larger source-drain voltage on the mirror would take the excess out at its cause, but the headroom at slow_cold does not allow it with the present core. With the copy beside the diode, the excess bench reads the copy 0.40, 0.33 and 0.54 % above the diode side at -20, 27 and 110 C, and the other side 0.11, 0.17 and 0.49 %, with source-drain voltages of 91.6, 108.7 and 136.1 mV on the diode side against 94.4, 112.0 and 144.0 mV on the copy (``signoff sim signoff/tsen.toml excess --corner fast_hot --schematic``, commit a3e0982, 2026-12-26). The copy's cascode, like the other side's, has its drain far from the diode's, so the move leaves the excess as it was.

Ringing in the injected-charge bench
------------------------------------

The first injected-charge bench read 150 fC at tt and 123 to 164 fC over the corners on the drawn steering block (``signoff sim signoff/tsen_steer.toml inject``, commit 6dc2f9f, 2026-12-25), against 7.4 fC on the schematic. Under trapezoidal integration the current of the source that holds vc on the 45 pF capacitor rang after each edge, between +1.4 and -3.4 uA around its mean of -1.0 uA, and the settled means of the window took the ringing for charge. The bench now integrates by Gear, set on a dot line because reset drops options set in the control block, and reads 2.5 to 3.8 fC over the corners on the same layout.

Ringing in the front-end benches
--------------------------------

With every block extracted, the typical tempsweep read 182.61 at -10 C and 317.16 at 80 C, 0.19 and 0.40 code above a smooth curve through its neighbours, and the least slope rose from 1.113 to 1.132 codes/C (``signoff run signoff/tsen.toml``, commit 0629cf4, 2026-12-25). At -10 C vref sits at 0.447 V, next to the held level of 0.45 V. The current of the source that holds vc on 45 pF alternated by ±8.3 nA from one time step to the next for the whole hold, the undamped ringing of trapezoidal integration on a capacitor driven by an ideal source, and the last sample of the hold, which the bench reads, sat 1 % off. The front-end benches now integrate by Gear, and the same sweep reads 182.44 at -10 C and 316.76 at 80 C, within 0.02 code of the schematic blocks, with a least slope of 1.1126 codes/C (``signoff sim signoff/tsen.toml tempsweep --corner tt``, 2026-12-25, on the files of commit cc7b5f8 before it was made).

Metal4 over the capacitor's top plate
-------------------------------------

The first drawing of tsen_cap took the generator's default top-plate contact, which covers the plate with metal4. Magic counts metal4 to metal3 capacitance even where the MIM lies between them, so vc carried 2.17 pF more than the schematic, nearly 5 %. A top-plate contact stripe of 0.9 um (``ccov 3``) brings the array to 0.54 % above the schematic at tt. Without a substrate tap the uncovered capm also showed 30 fF to an untied substrate, so a tap strip ties the substrate to vss. The figures are from the checks made while drawing (``signoff extract signoff/tsen_cap.toml``, 2026-12-25, output not kept).

Contact heads of a resistor drawn in segments
---------------------------------------------

The comparator's two res_high_po resistors of L 107 are drawn as two segments each, because one body does not fit beside the diode row. Each segment brings its own contact head of about 0.7 kOhm, so segments of L 53.5 read 0.9 % high. They are drawn at L 53.0, and the extracted chain reads 214.78 kOhm against the schematic's 214.84 kOhm at 27 C. The figures are from the checks made while drawing (2026-12-25, output not kept).

vref kicked through the comparator's wiring
-------------------------------------------

The first drawing of tsen_comp put vref's met2 tracks beside those of stage2, which swings rail to rail at every decision, and beside the local bias lines. vref took 7.3 fF from stage2 and 11.6 fF from pbias and the local bias lines, and at the PREDISCHARGE trip, 1.6 us after the PRECHARGE decision, it had not settled: vref stood 0.36 mV (tt), 0.63 mV (slow_cold) and 0.12 mV (fast_hot) apart between the two trips, against 0.25 mV (``signoff run signoff/tsen_comp.toml``, commit 45fcbbe, 2026-12-25). The schematic gives 0.04 mV at tt. With the extracted couplings from vref to every net but vss, vdd and vref_source moved to vss in a scratch copy, the extraction gave 0.03 mV, which placed the fault on the wiring. vref's tracks now lie beside quiet nets only and its met3 joins keep 3 um from any other, which leaves 2.4 fF to stage2, and the shift reads at most 0.14 mV, at slow_cold (``signoff run signoff/tsen_comp.toml``, commit 0629cf4, 2026-12-25).

Controller path in lower case
-----------------------------

In a clone whose folder name held capitals, the model bench's own transistor conversion never reached done, at every corner, and the three model rows were not measured (``.ci/run`` on commit 758dc08 in a folder under ``/tmp/ci.JFBI``, 2026-12-25). ngspice reads the model line of d_cosim in lower case, so the absolute path of the controller in sim_args named no file, and the co-simulator came up with no ports. The convert bench was not hit, because signoff copies the controller into each run folder under a name of its own. The model bench now copies the controller into its conversion folder and names it by a relative path.

Averaged reading at the hot end of fast_hot
-------------------------------------------

The error of an averaged reading (K = 16) after the one-point trim and the residual offset read 0.62 C at fast_hot, 110 C, against the limit of 0.5 C (row trimmed_error_avg, ``signoff sim`` of the model bench at fast_hot on commit be1bd12 with every block extracted, 2026-12-26, model, from a configuration under ``build/`` that includes ``signoff/tsen.toml`` and triples the time-outs). tt read 0.13 C and slow_cold 0.15 C, both at -20 C, in the same bench at those corners. At fast_hot the error stays at or below 0.20 C from -20 to 90 C and then rises to 0.31 C at 100 C and 0.62 C at 110 C. The trim code (17) and the offset (-0.23 C) are set at 27 C. The front-end ratio at ff, 1.98 V stands above an ideal-equation ratio by an excess that grows from 0.47 % at -20 C to 1.04 % at 110 C, and the trim removes only its value at 27 C. The model's ratio sits 0.32 code below the transistors' at 110 C in the same run, so the transistors would read higher still. No fix yet. A larger source-drain voltage on the mirrors would remove the excess at its cause but costs headroom at slow_cold (Gain of the output copies at the hot end).

Current bench with the controller of averaged readings
------------------------------------------------------

With runs of K conversions and the alert, the controller grew from 41 flops and 180 cells to 99 flops and 451 cells, about 5300 transistors against 2100. The current bench then did not finish within its limit of 25 minutes (``signoff sim signoff/tsen.toml current --corner tt``, commit 5965390, 2026-12-26). The same deck with the limit raised took 24 minutes and read 28.70 uA, against 9.5 minutes for the controller of single conversions in a like run. Each step of the gate-level transient evaluates every transistor, so the time grows with the cell count. The windows were shortened to 6 to 14 clock periods of each state, which ends the run at 5.8 us instead of 8.5 us, and the bench's limit was raised to 45 minutes. The shortened bench read 28.73 uA in 15 minutes (commit c8a5ed5).

CI past its aim of 30 minutes
-----------------------------

The clean-clone run of ``.ci/run`` on commit 29fc062 took 3689 s, and a like run of commit 59db32a 4003 s. Profiles of single runs found three causes.

- The co-simulated controller took its clock from an analog pulse through a bridge. Each clock edge was a breakpoint, after which ngspice cut the step to a tenth of the last one and took about ten steps to grow it back, so a conversion from power-up took 55,159 time points and 291 s at tt. The benches now drive the controller's clock as a digital node from an XSPICE oscillator, which only places a time point at each edge. The comparator's configuration converted in 34 s against 192 s, with the same count, the same cycles and trip times within 1 ns (``signoff sim signoff/tsen_comp.toml convert --corner tt``, 2026-12-26, run side by side on the files of commit 59db32a with and without the change).
- The model's output sweeps and the trim-step bench still used ``.dc``, which the compatibility mode solves as a whole operating point at every point. Both now read held staircases. At 27 C the two sweeps of the model's deck took 18 s against 54 s, with currents within 2e-7 of the dc sweep's (ngspice on the deck of the model bench at tt with every block extracted and the sign-off's settings, 2026-12-26, on a machine shared with other runs).
- The current bench runs the controller as about 5300 transistors. Run in ngspice by itself at tt on commit 59db32a it took 1176 s on a machine shared with other runs, and any looser step control moved its figures by 2 to 9 % (trapezoidal integration with trtol 2 or 7, Gear with trtol 7), so the step control stays. Its windows are now four clock periods of PRECHARGE, PREDISCHARGE and CHARGE, 14 of RESET and two of IDLE (four before), and the run ends at 4.8 us instead of 5.8 us. It read 29.01 uA in 13 minutes on a machine shared with other runs, against 28.73 uA before. The CHARGE window holds four counter steps instead of eight.

The sensor's configuration now takes every core and the block configurations run at a lower priority, because the current bench, which the sensor's run starts after the rows listed before it in the locked limits, and the planted faults, which start after every row, make the longest path. The amplifier's input fault is now caught by function_typical through three conversions. Aimed at trimmed_error, it reran the model bench at the three corners one after another, about 6 minutes each, after every row had ended. A clean-clone run of ``.ci/run`` on commit 87ade38, on a machine shared with other runs on three cores, took 1720 s. With the front-end benches' operating points cut as the section Front-end sweeps under HSPICE compatibility gives, the run of commit 8647849 took 1363 s with nothing else running.

Copies drawn in another block than their references
----------------------------------------------------

The PTAT copy and the VBE/R copy were drawn interleaved in tsen_steer, 100 to 200 um from the core diode and from P_vbe in the planned floorplan. A temperature step between the blocks therefore reached the count. The gradient bench (``benches/gradient.tcl``) emulates 0.1 K by the threshold shift that moves each finger's current at its own operating point as 0.1 K does, 0.214 mV for the PMOS fingers at 0.23 to 0.25 uA (3.3 %/K) and -0.074 mV for the sink fingers at 1.02 uA (1.6 %/K). With tsen_vamp's row 0.1 K warmer than tsen_core's and tsen_steer half way between, the front-end count at tt, 27 C moved by +0.727 code, and 0.1 K along the sink mirror, whose diode and sink were single fingers 21.9 um apart, moved it by -0.366 code (``signoff sim signoff/tsen.toml gradient --corner tt`` on the blocks of commit 89daf8d, every block extracted, 2026-12-26). The copies now sit in their references' rows, the PTAT copy in the core mirror's (ABCCBAABCCBA) and the VBE/R copy in P_vbe's (ABBAABBA), and the sink mirror is split into two fingers a side drawn ABBA, so every pair shares its centroid. The same steps then moved the count by -0.0003 and 0.0000 code.

Drain nodes beside the capacitor
--------------------------------

During CHARGE the PTAT output's drain follows vc once its switch leaves saturation, and during DISCHARGE the sink's drain nout follows vc through its switch, so a conversion reads 256 (Iptat / Ivbe) (C + C_nout) / (C + C_ptat). The drains bench (``benches/drains.sp``) reads the capacitance that each state adds at vc over the idle state at five levels across the corner's own ramp. With the copies in tsen_steer, C_ptat - C_nout was 12.8 fF at tt, -6.5 fF at slow_cold and 28.6 fF at fast_hot (``signoff sim signoff/tsen.toml drains`` on the blocks of commit 89daf8d, every block extracted, 2026-12-26), against the project's limit of 20 fF. Along the ramp the two differ far more than their means. The PMOS switch saturates at the bottom of the ramp and hides ptat (8 fF with vc at 0.4 V against 61 fF at 0.8 V at tt, in a first run of the bench at fixed levels), while nout follows vc all the way, so junction sizes alone can't match the two nodes. The copy's cascode now sits at the core's east edge as one device whose two fingers share their drain, and a gate of W 1.5 L 1 pads nout. A gate grows from slow_cold to fast_hot as the threshold falls, as C_ptat does, where a junction or a fixed capacitor grows less. The difference is now -1.5, -13.6 and +10.8 fF at tt, slow_cold and fast_hot (own row drain_capacitance, CI run of commit a3e0982).

Start-up of the VBE/R branch with the capacitor on pvbe
-------------------------------------------------------

With 7.3 pF of MIM on pvbe for the loop's margin (next entry), the VBE/R branch was still 1.48 % off its operating point 50 us after a 10 us supply ramp at slow_cold, -20 C, against the locked limit of 1 % (``signoff sim signoff/tsen.toml startup``, every block extracted, 2026-12-26). The kick pulled pvbe from vdd at only 33 mV/us, limited by its source device on nbias (W 20 L 0.5), and took 20 us to reach the level where it lets go, so the amplifier was still settling at the end. Shortening the kick device from L 8 to L 4 alone changed nothing, and read 1.18 %. The source device is now W 40 as well, which pulls pvbe down in under 10 us, and the worst start-up reads 0.30 % (core, slow_cold, -20 C) and the worst dip 0.37 % in the same bench with every block extracted.

Phase margin of the VBE/R loop on layout
----------------------------------------

Drawn, the VBE/R loop's margin fell from 65.9 deg on the schematic to 61.4 deg at slow_cold, -20 C with every block extracted, and to 63.6 deg in tsen_vamp's own configuration, where the other blocks are schematics. The margin is set by the mirror pole at x1, where the two load gates of W 10 L 10 run on about 43 nA (gm 0.85 uS into 0.44 pF, near 270 kHz at slow_cold, -20 C). The loop bench with each node's extracted capacitance taken out in turn gave back 0.73 deg at x1, 0.69 and 0.47 deg at the folded nodes f1 and f2, 0.57 deg at cs and 0.46 deg at rtop, against 0.16 deg at pvbe (copies of the bench's deck on the extracted tsen_vamp, code 0, 2026-12-26). Shortening the folding cascodes to L 1 gained only 0.5 deg, because they run in weak inversion, and it doubled the amplifier's input error at fast_hot, 110 C (314 to 595 uV). Four MIM units (7.3 pF) from pvbe to vdd now lower the dominant pole beside the 30 pF of gate, and the crossover at slow_cold, -20 C falls from about 60 to about 48 kHz. The loop reads 66.96 deg at slow_cold, -20 C with every block extracted (own row vbe_loop_margin, at least 65 deg) and at least 68.9 deg in tsen_vamp's own configuration. The larger capacitance slowed the branch's start-up, which the entry on the start-up of the VBE/R branch with the capacitor on pvbe mends.

Untrimmed reading at a crossed corner
-------------------------------------

At the crossed corner of ff, 1.98 V with high resistors and capacitors, one conversion at -20 C read 173 codes, -18.40 C through the fixed cubic, 1.60 C off against function_typical's 1.5 C (``make crossings``, commit a5394f1 with every block extracted, 2026-12-26). The row holds at tt alone in the specification, and the crossed corners judge it only because ``signoff sim`` replaces each row's corners. At 27 and 110 C the same corner read 0.63 and 1.35 C off, and the one-point trim takes the process spread up. A single conversion is quantised to one code, 0.92 C at -20 C, and the run of 2026-12-25 with the copies in tsen_steer read at most 1.34 C at the crossings. No change was made.
