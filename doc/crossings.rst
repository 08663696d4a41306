.. typed out by doc/crossings.tcl from the runs of make crossings; run that, and edit the script rather than this page

Crossed corners
===============

The locked corners move process, supply, temperature and passives together (slow_cold is ss, 1.62 V, -20 C with high resistors and capacitors, fast_hot is ff, 1.98 V, 110 C with low ones). The specification's ranges also allow them apart. Each block's shortest bench is run once at the crossed corners below, outside CI, and judged by the rows of the specification as at any corner. A row that sets its own temperatures (``at``) runs at those in place of the corner's. The corner given to ``signoff sim`` replaces each row's own list of corners, so function_typical, which the locked file holds at tt alone, is judged at the crossed corners too.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - process
     - supply (V)
     - temperature (C)
     - resistors and capacitors
   * - fast_hot_low_supply
     - ff
     - 1.62
     - 110
     - low
   * - slow_cold_low_passives
     - ss
     - 1.62
     - -20
     - low
   * - fast_hot_high_passives
     - ff
     - 1.98
     - 110
     - high

.. list-table:: Benches
   :header-rows: 1

   * - bench
     - blocks it covers
   * - startup
     - tsen_core and VBE/R start-up
   * - loop
     - VBE/R amplifier loop (tsen_vamp, tsen_r2)
   * - supply
     - front end (tsen_core, tsen_vamp, tsen_r2, tsen_steer, tsen_cap)
   * - rescorner
     - front end (tsen_core, tsen_vamp, tsen_r2, tsen_steer, tsen_cap)
   * - tempsweep
     - front end (tsen_core, tsen_vamp, tsen_r2, tsen_steer, tsen_cap)
   * - convert
     - whole sensor, with tsen_comp and tsen_ctrl

The figures come from ``make crossings``, which runs ``signoff sim tests/cases/crossings.toml BENCH --corner CORNER`` for each bench and crossed corner, on 2026-12-26. The netlists simulated were, in the words of signoff: Configured netlists. Every block was the netlist extracted from its layout. Each line gives the worst figure of a row over the conditions of one bench at one corner.

Rows missed: function_typical at fast_hot_high_passives (1.6031 C, fast_hot_high_passives temp=-20). Their causes, where known, are kept in Design failures.

.. list-table:: Results
   :header-rows: 1

   * - bench
     - corner
     - row
     - limit
     - worst
     - where
     - status
   * - startup
     - fast_hot_low_supply
     - startup
     - at most 1 %
     - 0.10365 %
     - fast_hot_low_supply ramp_us=10 temp=110
     - met
   * - startup
     - slow_cold_low_passives
     - startup
     - at most 1 %
     - 0.071592 %
     - slow_cold_low_passives ramp_us=10 temp=-20
     - met
   * - startup
     - fast_hot_high_passives
     - startup
     - at most 1 %
     - 0.2435 %
     - fast_hot_high_passives ramp_us=10 temp=110
     - met
   * - loop
     - fast_hot_low_supply
     - vbe_loop_stability
     - at least 60 deg
     - 70.082 deg
     - fast_hot_low_supply temp=-20
     - met
   * - loop
     - fast_hot_low_supply
     - vbe_loop_margin
     - at least 65 deg
     - 70.082 deg
     - fast_hot_low_supply temp=-20
     - met
   * - loop
     - slow_cold_low_passives
     - vbe_loop_stability
     - at least 60 deg
     - 67.301 deg
     - slow_cold_low_passives temp=-20
     - met
   * - loop
     - slow_cold_low_passives
     - vbe_loop_margin
     - at least 65 deg
     - 67.301 deg
     - slow_cold_low_passives temp=-20
     - met
   * - loop
     - fast_hot_high_passives
     - vbe_loop_stability
     - at least 60 deg
     - 69.077 deg
     - fast_hot_high_passives temp=-20
     - met
   * - loop
     - fast_hot_high_passives
     - vbe_loop_margin
     - at least 65 deg
     - 69.077 deg
     - fast_hot_high_passives temp=-20
     - met
   * - supply
     - fast_hot_low_supply
     - supply_shift
     - at most 1 codes
     - 0.7341 codes
     - fast_hot_low_supply temp=27
     - met
   * - supply
     - slow_cold_low_passives
     - supply_shift
     - at most 1 codes
     - 0.7216 codes
     - slow_cold_low_passives temp=27
     - met
   * - supply
     - fast_hot_high_passives
     - supply_shift
     - at most 1 codes
     - 0.6653 codes
     - fast_hot_high_passives temp=27
     - met
   * - rescorner
     - fast_hot_low_supply
     - res_corner_shift
     - at most 2 codes
     - 0.0458 codes
     - fast_hot_low_supply temp=27
     - met
   * - rescorner
     - slow_cold_low_passives
     - res_corner_shift
     - at most 2 codes
     - 0.0609 codes
     - slow_cold_low_passives temp=27
     - met
   * - rescorner
     - fast_hot_high_passives
     - res_corner_shift
     - at most 2 codes
     - 0.0229 codes
     - fast_hot_high_passives temp=27
     - met
   * - tempsweep
     - fast_hot_low_supply
     - resolution
     - at least 1 codes/C
     - 1.1199 codes/C
     - fast_hot_low_supply
     - met
   * - tempsweep
     - slow_cold_low_passives
     - resolution
     - at least 1 codes/C
     - 1.1221 codes/C
     - slow_cold_low_passives
     - met
   * - tempsweep
     - fast_hot_high_passives
     - resolution
     - at least 1 codes/C
     - 1.1106 codes/C
     - fast_hot_high_passives
     - met
   * - convert
     - fast_hot_low_supply
     - function_typical
     - at most 1.5 C
     - 0.936 C
     - fast_hot_low_supply temp=110
     - met
   * - convert
     - fast_hot_low_supply
     - function_corners
     - at most 10 C
     - 0.936 C
     - fast_hot_low_supply
     - met
   * - convert
     - fast_hot_low_supply
     - conversion_cycles
     - at most 1024 cycles
     - 798 cycles
     - fast_hot_low_supply
     - met
   * - convert
     - slow_cold_low_passives
     - function_typical
     - at most 1.5 C
     - 0.8124 C
     - slow_cold_low_passives temp=27
     - met
   * - convert
     - slow_cold_low_passives
     - function_corners
     - at most 10 C
     - 0.2156 C
     - slow_cold_low_passives
     - met
   * - convert
     - slow_cold_low_passives
     - conversion_cycles
     - at most 1024 cycles
     - 671 cycles
     - slow_cold_low_passives
     - met
   * - convert
     - fast_hot_high_passives
     - function_typical
     - at most 1.5 C
     - 1.6031 C
     - fast_hot_high_passives temp=-20
     - missed
   * - convert
     - fast_hot_high_passives
     - function_corners
     - at most 10 C
     - 1.3454 C
     - fast_hot_high_passives
     - met
   * - convert
     - fast_hot_high_passives
     - conversion_cycles
     - at most 1024 cycles
     - 874 cycles
     - fast_hot_high_passives
     - met
