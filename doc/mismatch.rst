.. typed out by doc/mismatch.tcl from the output of make shares; run that, and edit the script rather than this page

Mismatch shares
===============

The untrimmed error at 27 C from mismatch is judged by the ratio bench over 30 samples of the kit's mismatch models (row mismatch_untrimmed). This page splits it into the share of each matched device. The shares command shifts the threshold of one finger at a time by one sigma of the kit's coefficient for that finger's own area (A_VT / sqrt(W·L), as delvto) and measures the front-end count again. The shifts of a device's fingers add up in squares, so a device drawn as four fingers of W 80 has the share of one device of W 320. Groups add up their devices in squares, and a device's share carries the sign of its fingers' shifts. Resistor and pnp shares are computed from the kit's coefficients, not simulated.

The figures come from ``make shares`` (``signoff sim signoff/tsen.toml shares --corner tt --at temp=-20,27,110``), run 2026-12-26 at tt. The shares below are those at 27 C. The netlists simulated were, in the words of signoff: Configured netlists. Every block was the netlist extracted from its layout. One code is 0.719 C at the count of 229.09.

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
     - 0.423
   * - amplifier offset
     - 0.488
   * - r1 to r2 (kit coefficient)
     - 0.194
   * - pnp is (kit coefficient)
     - 0.181

The root sum of squares is 1.29 C. The largest share is the core pmos mirror at 0.77 C.

The diode side of the core mirror (xmpa, -0.95 code) weighs 1.9 times the other side (xmpb, +0.49 code), because a ratio error on the diode side also unbalances the NMOS pair, as finding 4 of the design review of the plan says.

The shares command was also run at -20 and 110 C. The one-point trim scales N so that the reading at 27 C is right, so it takes out each device's share at 27 C as a gain. What it leaves at the ends of the range acts as an offset of the reading, and it is given below as the one-sigma error after trim that each group adds (devices in squares). The resistors and the pnp saturation current scale N alone, so the trim takes them out whole.

.. list-table:: Gain and offset at one sigma
   :header-rows: 1

   * - group
     - gain at 27 C, taken out by the trim (% of N)
     - left after trim at -20 C (C)
     - left after trim at 110 C (C)
   * - core pmos mirror
     - 0.465
     - 0.119
     - 0.136
   * - core mirror cascodes
     - 0.093
     - 0.065
     - 0.062
   * - nmos pair
     - 0.287
     - 0.095
     - 0.113
   * - nmos pair cascodes
     - 0.012
     - 0.006
     - 0.007
   * - ptat copy
     - 0.204
     - 0.042
     - 0.046
   * - vbe/r pmos pair
     - 0.288
     - 0.044
     - 0.034
   * - nmos sink mirror
     - 0.257
     - 0.050
     - 0.070
   * - amplifier offset
     - 0.296
     - 0.052
     - 0.146

The root sum of squares after trim is 0.191 C at -20 C and 0.254 C at 110 C, so three sigma is 0.57 C and 0.76 C.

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
     - -0.9467
     - -0.6805
   * - xmpb
     - core pmos mirror
     - pfet_01v8_lvt
     - 4 x 80 x 20
     - 0.272
     - +0.4897
     - +0.3520
   * - xmpac
     - core mirror cascodes
     - pfet_01v8_lvt
     - 2 x 40 x 4
     - 0.861
     - -0.1896
     - -0.1363
   * - xmpbc
     - core mirror cascodes
     - pfet_01v8_lvt
     - 2 x 40 x 4
     - 0.861
     - +0.0959
     - +0.0690
   * - xmna
     - nmos pair
     - nfet_01v8_lvt
     - 2 x 40 x 20
     - 0.193
     - -0.4677
     - -0.3362
   * - xmnb
     - nmos pair
     - nfet_01v8_lvt
     - 2 x 40 x 20
     - 0.193
     - +0.4631
     - +0.3328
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
   * - xmpc
     - ptat copy
     - pfet_01v8_lvt
     - 4 x 80 x 20
     - 0.272
     - +0.4590
     - +0.3299
   * - xmpcc
     - ptat copy
     - pfet_01v8_lvt
     - 2 x 40 x 4
     - 0.861
     - +0.0852
     - +0.0612
   * - xmvbe
     - vbe/r pmos pair
     - pfet_01v8_lvt
     - 4 x 80 x 20
     - 0.272
     - +0.4662
     - +0.3351
   * - xmvbec
     - vbe/r pmos pair
     - pfet_01v8_lvt
     - 2 x 80 x 4
     - 0.609
     - +0.0311
     - +0.0224
   * - xmvcp
     - vbe/r pmos pair
     - pfet_01v8_lvt
     - 4 x 80 x 20
     - 0.272
     - -0.4658
     - -0.3348
   * - xmvcpc
     - vbe/r pmos pair
     - pfet_01v8_lvt
     - 2 x 80 x 4
     - 0.609
     - -0.0305
     - -0.0219
   * - xnd
     - nmos sink mirror
     - nfet_01v8
     - 2 x 40 x 20
     - 0.119
     - -0.4135
     - -0.2972
   * - xn1
     - nmos sink mirror
     - nfet_01v8
     - 2 x 40 x 20
     - 0.119
     - +0.4141
     - +0.2977
   * - xnci
     - nmos sink mirror
     - nfet_01v8
     - 1 x 10 x 1
     - 1.061
     - -0.0473
     - -0.0340
   * - xn2
     - nmos sink mirror
     - nfet_01v8
     - 1 x 10 x 1
     - 1.061
     - +0.0467
     - +0.0336
   * - xmin1
     - amplifier offset
     - pfet_01v8_lvt
     - 2 x 5 x 16
     - 1.218
     - -0.2632
     - -0.1892
   * - xmin2
     - amplifier offset
     - pfet_01v8_lvt
     - 2 x 5 x 16
     - 1.218
     - +0.2636
     - +0.1895
   * - xmsink1
     - amplifier offset
     - nfet_01v8
     - 1 x 10 x 20
     - 0.237
     - -0.2124
     - -0.1526
   * - xmsink2
     - amplifier offset
     - nfet_01v8
     - 1 x 10 x 20
     - 0.237
     - +0.2132
     - +0.1533
   * - xml1
     - amplifier offset
     - pfet_01v8_lvt
     - 1 x 10 x 10
     - 1.089
     - -0.3392
     - -0.2438
   * - xml2
     - amplifier offset
     - pfet_01v8_lvt
     - 1 x 10 x 10
     - 1.089
     - +0.3410
     - +0.2451
