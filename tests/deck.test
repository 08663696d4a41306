package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root scripts deck.tcl]

set header {.include /kit/continuous/parameters_res_nom.spice
.include /kit/continuous/parameters_cap_nom.spice
.include /kit/rescap/res_typical__cap_typical.spice
.include /kit/rescap/res_typical__cap_typical__lin.spice
}

test passive-high {every passive corner name moves to high} -body {
    passive_header $header high
} -result {.include /kit/continuous/parameters_res_high.spice
.include /kit/continuous/parameters_cap_high.spice
.include /kit/rescap/res_high__cap_high.spice
.include /kit/rescap/res_high__cap_high__lin.spice
}

test passive-from-corner {a corner already at high moves to low} -body {
    passive_header [passive_header $header high] low
} -result {.include /kit/continuous/parameters_res_low.spice
.include /kit/continuous/parameters_cap_low.spice
.include /kit/rescap/res_low__cap_low.spice
.include /kit/rescap/res_low__cap_low__lin.spice
}

test passive-missing {a header without the passive files fails} -body {
    passive_header ".include /kit/continuous/models_fet.spice\n" high
} -returnCodes error -result {the header names the passive corner in 0 places, 4 expected}
