Mismatch shares
===============

The untrimmed error at 27 C from mismatch is 1.53 C at one sigma over 30 samples of the kit's mismatch models (``ratio`` bench, ``signoff run``, schematic, tt). To see where it comes from, ``signoff sim signoff/tsen.toml shares --corner tt`` shifts the threshold of each matched device in turn by one sigma of the kit's coefficient (A_VT / sqrt(W·L)) and measures the front-end count again. Resistor and pnp shares are computed from the kit's coefficients, not simulated. One code is 0.719 C at the count of 229.07.

.. list-table::
   :header-rows: 1

   * - share
     - C at one sigma
   * - core pmos mirror
     - 0.765
   * - core mirror cascodes
     - 0.152
   * - nmos pair
     - 0.474
   * - nmos pair cascodes
     - 0.020
   * - ptat copy
     - 0.335
   * - vbe/r pmos pair
     - 0.474
   * - nmos sink mirror
     - 0.424
   * - amplifier offset
     - 0.484
   * - r1 to r2 (kit coefficient)
     - 0.193
   * - pnp is (kit coefficient)
     - 0.181

The root sum of squares is 1.29 C, against 1.53 C from the 30 samples. The samples also hold devices that are not listed (the bias generators and the start-up), the pnp current gain, and the sampling spread of a sigma from 30 draws (about 13 %).

The diode side of the core mirror weighs about twice the other side (-0.94 against +0.49 code for the same shift), because a ratio error on the diode side also unbalances the NMOS pair, as finding 4 of the design review says.

.. list-table:: Single devices
   :header-rows: 1

   * - device
     - group
     - type
     - W x L (um)
     - sigma (mV)
     - codes
     - C
   * - xmpa
     - core pmos mirror
     - pfet_01v8_lvt
     - 320 x 20
     - 0.136
     - -0.9448
     - -0.6790
   * - xmpb
     - core pmos mirror
     - pfet_01v8_lvt
     - 320 x 20
     - 0.136
     - +0.4893
     - +0.3517
   * - xmpac
     - core mirror cascodes
     - pfet_01v8_lvt
     - 80 x 4
     - 0.609
     - -0.1889
     - -0.1357
   * - xmpbc
     - core mirror cascodes
     - pfet_01v8_lvt
     - 80 x 4
     - 0.609
     - +0.0954
     - +0.0685
   * - xmna
     - nmos pair
     - nfet_01v8_lvt
     - 80 x 20
     - 0.136
     - -0.4683
     - -0.3366
   * - xmnb
     - nmos pair
     - nfet_01v8_lvt
     - 80 x 20
     - 0.136
     - +0.4636
     - +0.3332
   * - xmnac
     - nmos pair cascodes
     - nfet_01v8_lvt
     - 40 x 4
     - 0.431
     - -0.0195
     - -0.0140
   * - xmnbc
     - nmos pair cascodes
     - nfet_01v8_lvt
     - 40 x 4
     - 0.431
     - +0.0196
     - +0.0141
   * - xp1
     - ptat copy
     - pfet_01v8_lvt
     - 320 x 20
     - 0.136
     - +0.4586
     - +0.3296
   * - xp2
     - ptat copy
     - pfet_01v8_lvt
     - 80 x 4
     - 0.609
     - +0.0848
     - +0.0609
   * - xmvbe
     - vbe/r pmos pair
     - pfet_01v8_lvt
     - 320 x 20
     - 0.136
     - +0.4658
     - +0.3348
   * - xmvbec
     - vbe/r pmos pair
     - pfet_01v8_lvt
     - 160 x 4
     - 0.430
     - +0.0310
     - +0.0223
   * - xpv
     - vbe/r pmos pair
     - pfet_01v8_lvt
     - 320 x 20
     - 0.136
     - -0.4648
     - -0.3341
   * - xpvc
     - vbe/r pmos pair
     - pfet_01v8_lvt
     - 160 x 4
     - 0.430
     - -0.0305
     - -0.0219
   * - xnd
     - nmos sink mirror
     - nfet_01v8
     - 80 x 20
     - 0.084
     - -0.4136
     - -0.2972
   * - xn1
     - nmos sink mirror
     - nfet_01v8
     - 80 x 20
     - 0.084
     - +0.4145
     - +0.2979
   * - xnci
     - nmos sink mirror
     - nfet_01v8
     - 10 x 1
     - 1.061
     - -0.0472
     - -0.0339
   * - xn2
     - nmos sink mirror
     - nfet_01v8
     - 10 x 1
     - 1.061
     - +0.0466
     - +0.0335
   * - xmin1
     - amplifier offset
     - pfet_01v8_lvt
     - 10 x 16
     - 0.861
     - -0.2619
     - -0.1882
   * - xmin2
     - amplifier offset
     - pfet_01v8_lvt
     - 10 x 16
     - 0.861
     - +0.2625
     - +0.1886
   * - xmsink1
     - amplifier offset
     - nfet_01v8
     - 10 x 20
     - 0.237
     - -0.2105
     - -0.1513
   * - xmsink2
     - amplifier offset
     - nfet_01v8
     - 10 x 20
     - 0.237
     - +0.2114
     - +0.1519
   * - xml1
     - amplifier offset
     - pfet_01v8_lvt
     - 10 x 10
     - 1.089
     - -0.3363
     - -0.2417
   * - xml2
     - amplifier offset
     - pfet_01v8_lvt
     - 10 x 10
     - 1.089
     - +0.3382
     - +0.2430
