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
     - VBE/R amplifier loop (tsen_vbe)
   * - supply
     - front end (tsen_core, tsen_vbe, tsen_steer, tsen_cap)
   * - rescorner
     - front end (tsen_core, tsen_vbe, tsen_steer, tsen_cap)
   * - tempsweep
     - front end (tsen_core, tsen_vbe, tsen_steer, tsen_cap)
   * - convert
     - whole sensor, with tsen_comp and tsen_ctrl

The figures come from ``make crossings``, which runs ``signoff sim tests/cases/crossings.toml BENCH --corner CORNER`` for each bench and crossed corner, on 2026-12-25. The netlists simulated differed between runs, in the words of signoff: Schematic of tsen_steer, tsen_cap, tsen_comp, then Schematic of tsen_vbe, tsen_steer, tsen_cap, tsen_comp. The core was the netlist extracted from its layout, and signoff words a row as met on the schematic while any other block is one. Each line gives the worst figure of a row over the conditions of one bench at one corner.

Every row is met at every crossed corner.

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
     - 0.097368 %
     - fast_hot_low_supply ramp_us=10 temp=110
     - met on the schematic
   * - startup
     - slow_cold_low_passives
     - startup
     - at most 1 %
     - 0.076223 %
     - slow_cold_low_passives ramp_us=10 temp=-20
     - met on the schematic
   * - startup
     - fast_hot_high_passives
     - startup
     - at most 1 %
     - 0.23203 %
     - fast_hot_high_passives ramp_us=10 temp=-20
     - met on the schematic
   * - loop
     - fast_hot_low_supply
     - vbe_loop_stability
     - at least 60 deg
     - 70.223 deg
     - fast_hot_low_supply temp=-20
     - met on the schematic
   * - loop
     - slow_cold_low_passives
     - vbe_loop_stability
     - at least 60 deg
     - 67.338 deg
     - slow_cold_low_passives temp=-20
     - met on the schematic
   * - loop
     - fast_hot_high_passives
     - vbe_loop_stability
     - at least 60 deg
     - 68.33 deg
     - fast_hot_high_passives temp=-20
     - met on the schematic
   * - supply
     - fast_hot_low_supply
     - supply_shift
     - at most 1 codes
     - 0.7295 codes
     - fast_hot_low_supply temp=27
     - met on the schematic
   * - supply
     - slow_cold_low_passives
     - supply_shift
     - at most 1 codes
     - 0.725 codes
     - slow_cold_low_passives temp=27
     - met on the schematic
   * - supply
     - fast_hot_high_passives
     - supply_shift
     - at most 1 codes
     - 0.6628 codes
     - fast_hot_high_passives temp=27
     - met on the schematic
   * - rescorner
     - fast_hot_low_supply
     - res_corner_shift
     - at most 2 codes
     - 0.0369 codes
     - fast_hot_low_supply temp=27
     - met on the schematic
   * - rescorner
     - slow_cold_low_passives
     - res_corner_shift
     - at most 2 codes
     - 0.0481 codes
     - slow_cold_low_passives temp=27
     - met on the schematic
   * - rescorner
     - fast_hot_high_passives
     - res_corner_shift
     - at most 2 codes
     - 0.0298 codes
     - fast_hot_high_passives temp=27
     - met on the schematic
   * - tempsweep
     - fast_hot_low_supply
     - resolution
     - at least 1 codes/C
     - 1.1197 codes/C
     - fast_hot_low_supply
     - met on the schematic
   * - tempsweep
     - slow_cold_low_passives
     - resolution
     - at least 1 codes/C
     - 1.122 codes/C
     - slow_cold_low_passives
     - met on the schematic
   * - tempsweep
     - fast_hot_high_passives
     - resolution
     - at least 1 codes/C
     - 1.1109 codes/C
     - fast_hot_high_passives
     - met on the schematic
   * - convert
     - fast_hot_low_supply
     - function_typical
     - at most 1.5 C
     - 0.5241 C
     - fast_hot_low_supply temp=110
     - met on the schematic
   * - convert
     - fast_hot_low_supply
     - function_corners
     - at most 10 C
     - 0.5241 C
     - fast_hot_low_supply
     - met on the schematic
   * - convert
     - fast_hot_low_supply
     - conversion_cycles
     - at most 1024 cycles
     - 792 cycles
     - fast_hot_low_supply
     - met on the schematic
   * - convert
     - slow_cold_low_passives
     - function_typical
     - at most 1.5 C
     - 1.1152 C
     - slow_cold_low_passives temp=-20
     - met on the schematic
   * - convert
     - slow_cold_low_passives
     - function_corners
     - at most 10 C
     - 1.1152 C
     - slow_cold_low_passives
     - met on the schematic
   * - convert
     - slow_cold_low_passives
     - conversion_cycles
     - at most 1024 cycles
     - 665 cycles
     - slow_cold_low_passives
     - met on the schematic
   * - convert
     - fast_hot_high_passives
     - function_typical
     - at most 1.5 C
     - 1.344 C
     - fast_hot_high_passives temp=110
     - met on the schematic
   * - convert
     - fast_hot_high_passives
     - function_corners
     - at most 10 C
     - 1.344 C
     - fast_hot_high_passives
     - met on the schematic
   * - convert
     - fast_hot_high_passives
     - conversion_cycles
     - at most 1024 cycles
     - 869 cycles
     - fast_hot_high_passives
     - met on the schematic
