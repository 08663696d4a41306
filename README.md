# tsen

tsen is an on-die thermal sensor IP for the power and throttling controller of an application processor, built in SKY130 for 1.62 to 1.98 V and -20 to 110 C. It converts the die temperature to a 9-bit count within 1024 cycles of a 10 MHz clock, at finer than 1 C per code over the whole range. A fixed cubic maps the count to degrees.

The conversion is ratiometric dual slope. A PTAT current, VT·ln(8)/R1, charges a 45 pF MIM capacitor for exactly 256 clock cycles, and a VBE/R2 current then discharges it until the comparator trips. Every conversion starts from that same trip point, reached by a short pre-discharge with the VBE/R2 current, so

    N = 256 · Iptat / Ivbe = 256 · (R2 / R1) · VT · ln(8) / VBE1

depends on neither R, C, nor the comparator's threshold and delay. R1 and R2 are strings of one res_high_po unit segment, so only their ratio enters.

## Block diagram

```
  tsen_core  -- pbias, pcas, ncas ------------------------------+
  Q1 + 8 x Q8, R1, NMOS pair,  |                                |
  PMOS mirror, start-up        | ve1                            |
                               v                                v
                    tsen_vbe: amplifier, P_vbe, R2 taps   trim[4:0]
                               | pvbe
                               v
                    tsen_steer: PTAT source, VBE/R sink, reset switch
                               | vc               ^ chg dis rst
                               v                  |
                    tsen_cap (45 pF)       tsen_ctrl --> count[8:0] done busy err
                    tsen_comp: vc against vref --comp--^   ^ clk rst_n start
```

| block | file | contents |
| --- | --- | --- |
| tsen_core | `circuit/tsen_core.spice` | nine pnp_05v5_W3p40L3p40 for the 1:8 pair and two more under the cascode biases, R1 of 19 unit segments, cascoded nfet_01v8_lvt pair, pfet_01v8_lvt mirror (W 320 L 20, both sides cascoded on pcas), cascode biases, current-sensing start-up |
| tsen_vbe | `circuit/tsen_vbe.spice` (typed out by `circuit/tsen_vbe.tcl`) | folded-cascode amplifier with a pfet_01v8_lvt input pair, cascoded P_vbe, R2 string with 32 taps and a 5-bit tap mux, pvbe start-up |
| tsen_steer | `circuit/tsen_steer.spice` | cascoded PTAT source and VBE/R sink, steering switches with dump nodes, reset switch, control buffers |
| tsen_cap | `circuit/tsen_cap.spice` (typed out by `circuit/tsen_cap.tcl`) | 25 cap_mim_m3_1 units of 30 x 30 um |
| tsen_comp | `circuit/tsen_comp.spice` | two-stage open-loop comparator with PMOS input and its own vref of 0.35 to 0.45 V |
| tsen_ctrl | `rtl/tsen_ctrl.sv` | synchroniser, sequencer, 9-bit counter, result register (41 flops, 180 sky130_fd_sc_hd cells) |

`circuit/tsen_top.spice` wires the analog blocks and is included by the testbenches. The loop bench includes `benches/tsen_top_loop.spice` instead, the same wiring with tsen_vbe_loop in place of tsen_vbe. tsen_vbe_loop (`benches/tsen_vbe_loop.spice`) is tsen_vbe with a 0 V source between the tap mux output and the amplifier input, where the bench injects. The break sits in this bench copy so that the product's tsen_vbe holds kit devices only. Both files are typed out by `circuit/tsen_vbe.tcl`, tsen_top_loop from `circuit/tsen_top.spice` as it stands, so `make netlists` is run again after that file changes. Wide devices are written as repeated fingers of W 80 (five for the comparator's reference diode), since the kit's standard binned library refuses a finger wider than 100 um.

## Results

All figures come from the `signoff run signoff/tsen.toml` of one CI run (`.ci/run` in a clean clone, 2026-12-25) on the schematic (no block is drawn yet) and are the worst over the row's corners and conditions. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 110 C, resistors and capacitors low).

| row | limit | worst figure | where | status |
| --- | --- | --- | --- | --- |
| untrimmed reading at tt, -20, 27 and 110 C (function_typical) | at most 1.5 C | 0.73 C | tt, -20 C | met |
| untrimmed reading at every corner (function_corners) | at most 10 C | 1.35 C | fast_hot | met |
| cycles from start to a held count (conversion_cycles) | at most 1024 | 802 | slow_cold | met |
| least slope of the count, -20 to 110 C (resolution) | at least 1.0 codes/C | 1.113 codes/C | tt | met |
| untrimmed error at 27 C, 1 sigma of 30 mismatch samples (mismatch_untrimmed) | at most 2.5 C | 1.53 C | tt | met |
| count shift between resistor corners at 27 C (res_corner_shift) | at most 2 codes | 0.05 code | slow_cold | met |
| count shift from 1.62 to 1.98 V at 27 C (supply_shift) | at most 1 code | 0.73 code | fast_hot | met |
| core start-up, 10 us and 1 ms ramps at -20 and 110 C (startup) | at most 1 % | 0.25 % | slow_cold, 10 us, -20 C | met |
| supply current while converting, logic included (supply_current) | at most 80 uA | 21.6 uA | tt | met |
| VBE/R loop phase margin at -20 and 110 C (vbe_loop_stability) | at least 60 deg | 66.0 deg | slow_cold, -20 C | met |
| error after one-point trim (trimmed_error, stretch 2.0 C) | at most 3.0 C | | | model not built |
| model against transistors (model_agreement) | at most 1 code | | | model not built |
| controller bench and reset test (logic_bench, logic_reset) | 0 | | | not built |
| controller through the stock flow (flow_violations, flow_setup_slack, flow_hold_slack) | 0, 0 ns, 0 ns | | | not built |

The conversions of the convert bench read:

| corner, temperature | count | reading (C) | cycles |
| --- | --- | --- | --- |
| tt, -20 C | 172 | -19.27 | 725 |
| tt, 27 C | 229 | 26.94 | 731 |
| tt, 110 C | 382 | 109.71 | 831 |
| slow_cold (-20 C) | 170 | -21.09 | 802 |
| fast_hot (110 C) | 386 | 111.35 | 795 |

Both tables above come from that same CI run: the rows from its `table.md`, the counts and cycles from the `conversion.txt` that the convert bench writes at each corner. A single conversion may land one code apart from run to run, since the start residue depends on where the clock edge falls in PREDISCHARGE.

Beyond the rows, these runs were made once, outside CI, on the schematic:

| run | figure |
| --- | --- |
| current bench at slow_cold and fast_hot (`signoff sim ... current --corner slow_cold,fast_hot`, run 2026-12-25) | 17.0 uA and 30.9 uA |
| count shift from 1.62 to 1.98 V with the core's pair and mirror cascodes removed (`tests/cases/tsen_core_nocascode.spice` in `tests/cases/supply_ratio.sp`, DC at tt and 27 C, the present tsen_vbe and cascoded copies; run 2026-12-25) | 9.90 codes (223.685 to 233.586), against 0.70 code (228.871 to 229.570) with `circuit/tsen_core.spice` in the same deck |
| conversions from vc at 0 V and at VDD, and a conversion cut by rst_n in CHARGE (`signoff sim ... cases --corner tt --at vc_start=0,1.8`, run 2026-12-25) | 229, 229 and 229 after the cut, every switch open under rst_n |
| mismatch shares (`signoff sim ... shares --corner tt`, `doc/mismatch.rst`; run again 2026-12-25 with the same root sum) | largest: core PMOS mirror 0.77 C, root sum 1.29 C |
| crossed corners (`tests/cases/crossings.toml`: ff 1.62 V 110 C low passives; ss 1.62 V -20 C low passives; ff 1.98 V 110 C high passives) | conversions within 1.09 C at -20, 27 and 110 C, start-up within 0.31 %, phase margin at least 67.4 deg, supply shift at most 0.73 code, resistor-corner shift at most 0.05 code, least slope 1.111 codes/C |

The crossed conversions were run with the reset released 20 us after the supply ramp. Two planted faults are listed in `signoff/tsen.toml`: the VBE/R copy without its cascode (the supply shift grows to 1.65 to 2.20 codes) and a controller that continues after err (two cases of the controller testbench fail). Both are caught in the last run.

![count against temperature](doc/count_vs_temperature.png)

![one conversion at tt, 27 C](doc/conversion.png)

The plots are drawn by `scripts/plots.sh` from the runs named above: the front-end counts of the tempsweep bench at the three corners with the residue of the fixed cubic at tt, and vc and comp during the conversion at tt, 27 C (power-up, RESET, PRECHARGE, PREDISCHARGE, CHARGE of 256 cycles, DISCHARGE).

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Pins

| pin | direction | function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | in | 10 MHz conversion clock |
| rst_n | in | asynchronous reset, low opens every switch and returns to IDLE |
| start | in | starts a conversion; held high, conversions follow one another |
| trim[4:0] | in | static trim code, 16 nominal; a larger code selects a lower R2 tap and lowers N. One code is one R2 segment in the 211 below tap 15 (code 16), 0.47 % of N, about 0.79 C at 27 C by the 1.38 codes/C slope of the typical tempsweep in that CI run (arithmetic on the schematic, no trimmed run yet) |
| count[8:0] | out | result, held until the next conversion ends |
| done | out | high for one cycle when count is valid |
| busy | out | high from leaving IDLE until DONE |
| err | out | the last conversion timed out, saturated, or found vc below the trip point at DISCHARGE |

## Conversion sequence

| state | switches | ends |
| --- | --- | --- |
| IDLE | none | start high |
| RESET | rst (vc to vss) | after 16 cycles |
| PRECHARGE | chg | synchronised comp high for 4 cycles, err after 400 |
| PREDISCHARGE | dis | synchronised comp low, err after 64 |
| CHARGE | chg | after exactly 256 cycles |
| DISCHARGE | dis, counting | synchronised comp low; err at count 511 or conversion cycle 1023 |
| DONE | none | count and done for one cycle; CHARGE while start stays high after a conversion without err, RESET after an err, else IDLE |

PREDISCHARGE and DISCHARGE end through the same synchroniser and decision path, so the comparator delay and the synchroniser latency leave the same overshoot at both ends and cancel.

## Reading

The count maps to degrees through the cubic in `data/cubic.txt`, which `scripts/fit_cubic.tcl` writes from the typical-corner `tempsweep` bench at trim code 16 (`make cubic`):

    reading = c0 + c1·u + c2·u² + c3·u³,   u = (count - 256) / 128

## Running

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`), together with ngspice 45, Icarus Verilog, Yosys and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

    make convert    # one conversion at typical and 27 C: prints the count and the reading
    make check      # what CI runs: own tests, then signoff run on every configuration

Both install the Debian packages they call (`scripts/setup.sh`) and build the controller for d_cosim and as gates from source. `make cubic` fits the cubic again, `make netlists` types out the generated netlists again after their scripts change, and `signoff sim signoff/tsen.toml BENCH --corner tt` runs one bench at one corner.

CI (`.ci/run`) took 543 s on 8 cores in a clean clone with an empty HOME.

## Testbenches

| bench | what it runs |
| --- | --- |
| convert | power-up, then one conversion of the whole sensor on transistors, tsen_ctrl in Icarus through d_cosim |
| tempsweep | front-end count from -20 to 110 C in steps of 10 C |
| ratio | front-end count at 27 C, 30 mismatch samples |
| rescorner | front-end count at the kit's high and low passive corners, built from the corner's header |
| supply | front-end count at 1.62 and 1.98 V |
| startup | core current 50 us after 10 us and 1 ms supply ramps, against an operating point solved with the core's nodes preset |
| current | whole sensor with tsen_ctrl as the kit's standard cells, supply current over windows of RESET, PRECHARGE, PREDISCHARGE and CHARGE |
| loop | loop gain of the VBE/R amplifier by double injection at codes 0, 16 and 31, in tsen_top_loop |
| cases | conversions from vc preset at 0 V or at VDD, and a conversion cut by rst_n in CHARGE (no row; run by hand) |
| shares | each matched device shifted by one sigma of threshold mismatch in turn (no row; run by hand) |

The front-end benches compute the count as a conversion sees it. vc steps across the corner's own ramp and holds each level for 29 us after a 1 us step, the current is read at the end of each hold, and N = 256 · ∫dv/Ivbe / ∫dv/Iptat over the range from vref to where the charge integral C·∫dv/Iptat reaches 256 cycles. The capacitance is measured at vc by an AC analysis.

The own tests (`tests/run.sh`) cover the measurement scripts (`tests/*.test`), the controller's RTL and its synthesised netlist (`tests/ctrl`), the generated netlists against what their scripts type out, and the operating point of the analog top on the kit's standard library at tt (`tests/cases/stdlib_op.sp`, trim code 16, switches open, ve1 between 0.5 and 0.8 V with no model refused). The last one takes about half a minute, most of it the kit's `.lib` call.
