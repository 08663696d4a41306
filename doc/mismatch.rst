.. typed out by doc/mismatch.tcl from the output of make shares; run that, and edit the script rather than this page

Mismatch shares
===============

The untrimmed error at 27 C from mismatch is judged by the ratio bench over 30 samples of the kit's mismatch models (row mismatch_untrimmed). This page splits it into the share of each matched device. The shares command shifts the threshold of one finger at a time by one sigma of the kit's coefficient for that finger's own area (A_VT / sqrt(W·L), as delvto) and measures the front-end count again. The shifts of a device's fingers add up in squares, so a device drawn as four fingers of W 80 has the share of one device of W 320. Groups add up their devices in squares, and a device's share carries the sign of its fingers' shifts. Resistor and pnp shares are computed from the kit's coefficients, not simulated.

The figures come from ``make shares`` (``signoff sim signoff/tsen.toml shares --corner tt``), run 2026-12-25 at tt, 27 C. The netlists simulated were, in the words of signoff: Schematic of tsen_vbe, tsen_steer, tsen_cap, tsen_comp. The core was the netlist extracted from its layout, and signoff words a row as met on the schematic while any other block is one. One code is 0.719 C at the count of 229.10.

.. list-table:: Groups
   :header-rows: 1

   * - share
     - C at one sigma
   * - core pmos mirror
     - 0.766
   * - core mirror cascodes
     - 0.153
   * - nmos pair
     - 0.473
   * - nmos pair cascodes
     - 0.020
   * - ptat copy
     - 0.336
   * - vbe/r pmos pair
     - 0.475
   * - nmos sink mirror
     - 0.424
   * - amplifier offset
     - 0.484
   * - r1 to r2 (kit coefficient)
     - 0.194
   * - pnp is (kit coefficient)
     - 0.181

The root sum of squares is 1.29 C. The largest share is the core pmos mirror at 0.77 C.

The diode side of the core mirror (xmpa, -0.95 code) weighs 1.9 times the other side (xmpb, +0.49 code), because a ratio error on the diode side also unbalances the NMOS pair, as finding 4 of the design review of the plan says.

.. list-table:: Devices
   :header-rows: 1

   * - device
     - group
     - type
     - fingers x W x L (um)
     - sigma a finger (mV)
     - codes
     - C
   * - xmpa
     - core pmos mirror
     - pfet_01v8_lvt
     - 4 x 80 x 20
     - 0.272
     - -0.9465
     - -0.6802
   * - xmpb
     - core pmos mirror
     - pfet_01v8_lvt
     - 4 x 80 x 20
     - 0.272
     - +0.4894
     - +0.3517
   * - xmpac
     - core mirror cascodes
     - pfet_01v8_lvt
     - 2 x 40 x 4
     - 0.861
     - -0.1902
     - -0.1367
   * - xmpbc
     - core mirror cascodes
     - pfet_01v8_lvt
     - 2 x 40 x 4
     - 0.861
     - +0.0962
     - +0.0691
   * - xmna
     - nmos pair
     - nfet_01v8_lvt
     - 2 x 40 x 20
     - 0.193
     - -0.4677
     - -0.3361
   * - xmnb
     - nmos pair
     - nfet_01v8_lvt
     - 2 x 40 x 20
     - 0.193
     - +0.4629
     - +0.3326
   * - xmnac
     - nmos pair cascodes
     - nfet_01v8_lvt
     - 2 x 20 x 4
     - 0.610
     - -0.0194
     - -0.0140
   * - xmnbc
     - nmos pair cascodes
     - nfet_01v8_lvt
     - 2 x 20 x 4
     - 0.610
     - +0.0195
     - +0.0140
   * - xp1
     - ptat copy
     - pfet_01v8_lvt
     - 4 x 80 x 20
     - 0.272
     - +0.4591
     - +0.3299
   * - xp2
     - ptat copy
     - pfet_01v8_lvt
     - 1 x 80 x 4
     - 0.609
     - +0.0848
     - +0.0609
   * - xmvbe
     - vbe/r pmos pair
     - pfet_01v8_lvt
     - 4 x 80 x 20
     - 0.272
     - +0.4662
     - +0.3350
   * - xmvbec
     - vbe/r pmos pair
     - pfet_01v8_lvt
     - 2 x 80 x 4
     - 0.609
     - +0.0312
     - +0.0224
   * - xpv
     - vbe/r pmos pair
     - pfet_01v8_lvt
     - 4 x 80 x 20
     - 0.272
     - -0.4658
     - -0.3347
   * - xpvc
     - vbe/r pmos pair
     - pfet_01v8_lvt
     - 2 x 80 x 4
     - 0.609
     - -0.0306
     - -0.0220
   * - xnd
     - nmos sink mirror
     - nfet_01v8
     - 1 x 80 x 20
     - 0.084
     - -0.4137
     - -0.2973
   * - xn1
     - nmos sink mirror
     - nfet_01v8
     - 1 x 80 x 20
     - 0.084
     - +0.4145
     - +0.2979
   * - xnci
     - nmos sink mirror
     - nfet_01v8
     - 1 x 10 x 1
     - 1.061
     - -0.0471
     - -0.0339
   * - xn2
     - nmos sink mirror
     - nfet_01v8
     - 1 x 10 x 1
     - 1.061
     - +0.0465
     - +0.0334
   * - xmin1
     - amplifier offset
     - pfet_01v8_lvt
     - 1 x 10 x 16
     - 0.861
     - -0.2619
     - -0.1882
   * - xmin2
     - amplifier offset
     - pfet_01v8_lvt
     - 1 x 10 x 16
     - 0.861
     - +0.2625
     - +0.1886
   * - xmsink1
     - amplifier offset
     - nfet_01v8
     - 1 x 10 x 20
     - 0.237
     - -0.2106
     - -0.1513
   * - xmsink2
     - amplifier offset
     - nfet_01v8
     - 1 x 10 x 20
     - 0.237
     - +0.2114
     - +0.1520
   * - xml1
     - amplifier offset
     - pfet_01v8_lvt
     - 1 x 10 x 10
     - 1.089
     - -0.3363
     - -0.2417
   * - xml2
     - amplifier offset
     - pfet_01v8_lvt
     - 1 x 10 x 10
     - 1.089
     - +0.3382
     - +0.2430
