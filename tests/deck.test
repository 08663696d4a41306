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

# deck text

test body-kept {title, includes, comments and a lone .end go; .ends and .endc stay} -body {
    set path [file join [tcltest::temporaryDirectory] body.sp]
    spill $path "tsen front end\n.include /kit/models.spice\n* the core\n.subckt tsen_core vdd vss\nr1 vdd vss 1k\n.ends tsen_core\n  .INCLUDE /kit/other.spice\n.control\nop\n.endc\n.end  \n"
    deck_body $path
} -result ".subckt tsen_core vdd vss\nr1 vdd vss 1k\n.ends tsen_core\n.control\nop\n.endc\n"

# ngspice runs

test simulate-divider {a good deck runs and leaves its log} -body {
    set folder [file join [tcltest::temporaryDirectory] divider]
    set before [pwd]
    simulate $folder "* divider\nv1 in 0 dc 1.8\nr1 in mid 1k\nr2 mid 0 2k\n.control\nop\nprint v(mid)\n.endc\n.end\n"
    regexp -line {^v\(mid\) = (\S+)} [slurp [file join $folder run.log]] -> mid
    list [format %.4f $mid] [expr {[pwd] eq $before}]
} -result {1.2000 1}

test simulate-device {an unknown subcircuit fails, back in the bench folder} -body {
    set before [pwd]
    set failed [catch {simulate [file join [tcltest::temporaryDirectory] device] \
        "* unknown device\nv1 in 0 dc 1.8\nx1 in 0 tsen_none\n.control\nop\n.endc\n.end\n"} message]
    list $failed [string match {ngspice failed in *unknown subckt*} $message] [expr {[pwd] eq $before}]
} -result {1 1 1}

# a misspelt command would silently skip a step of the measurement
test simulate-command {an unknown control command fails} -body {
    simulate [file join [tcltest::temporaryDirectory] command] \
        "* unknown command\nv1 in 0 dc 1.8\nr1 in 0 1k\n.control\nop\nwrdat out.txt v(in)\n.endc\n.end\n"
} -returnCodes error -match glob -result {ngspice failed in *wrdat*}
