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

set netlist {.subckt tsen_core vdd vss ve1 pbias pcas ncas
xmpa pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=20 ad=92.8 as=92.8 pd=640.58 ps=640.58
.ends
.subckt tsen_steer vdd vss pbias pcas ncas pvbe chg dis rst vc
xmpa x pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.6 ps=80.6
.ends
}

test size-block {a device is read from its own block} -body {
    list [device_size $netlist core xmpa] [device_size $netlist steer xmpa]
} -result {{pfet_01v8_lvt 320 20} {pfet_01v8_lvt 40 5}}

test size-missing {a device that is not there fails} -body {
    device_size $netlist core xmpb
} -returnCodes error -result {no device xmpb in tsen_core}

test size-no-block {a block that is not there fails} -body {
    device_size $netlist vbe xmpa
} -returnCodes error -result {no subcircuit tsen_vbe in the netlist}
