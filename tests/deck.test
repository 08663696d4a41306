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
xmpa_0 pa pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpa_1 pa pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpac_0 pbias pcas pa vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb pb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=20 ad=46.4 as=46.4 pd=320.58 ps=320.58
xr1_0 rt r1 vss sky130_fd_pr__res_high_po_1p41 l=12.5
.ends
.subckt tsen_steer vdd vss pbias pcas ncas pvbe chg dis rst vc
xmpa x pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.6 ps=80.6
.ends
}

test fingers-split {a split device is the set of its fingers, and a longer name is another device} -body {
    device_fingers $netlist core xmpa
} -result {{xmpa_0 pfet_01v8_lvt 80 20} {xmpa_1 pfet_01v8_lvt 80 20}}

test fingers-whole {an unsplit device is its own finger, read from its own block} -body {
    list [device_fingers $netlist core xmpb] [device_fingers $netlist steer xmpa]
} -result {{{xmpb pfet_01v8_lvt 160 20}} {{xmpa pfet_01v8_lvt 40 5}}}

test fingers-missing {a device that is not there fails} -body {
    device_fingers $netlist core xmp
} -returnCodes error -result {no device xmp in tsen_core}

test fingers-no-block {a block that is not there fails} -body {
    device_fingers $netlist vamp xmpa
} -returnCodes error -result {no subcircuit tsen_vamp in the netlist}

test fingers-garbled {a device without a plain width fails} -body {
    device_fingers [string map {w=160 w=1.6e2u} $netlist] core xmpb
} -returnCodes error -result {xmpb in tsen_core has no plain w}

# an extraction names devices by number, on a continued line, with drain and source swapped,
# and may cut a finger in two (X1 and X7). X5 and X6 differ from xmpa only in gate and in type.
set extracted {.subckt tsen_core vdd vss ve1 pbias pcas ncas
X0 vdd pbias pa vdd sky130_fd_pr__pfet_01v8_lvt ad=23.2 pd=160.58 as=23.2 ps=160.58
+ w=80 l=20
X1 pa pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=40
X2 pbias pcas pa vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=40
X3 pb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=160
X4 pa pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=80
X5 pa pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=80
X6 pa pbias vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=80
X7 vdd pbias pa vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=40
.ends
}

test fingers-extracted {an extraction's fingers are found on the schematic's nets} -body {
    device_fingers $extracted core xmpa $netlist
} -result {{x0 pfet_01v8_lvt 80 20} {x1 pfet_01v8_lvt 40 20} {x7 pfet_01v8_lvt 40 20}}

test fingers-extracted-short {an extraction with less width on the nets than the schematic fails} -body {
    device_fingers [string map {"X7 vdd pbias pa" "X7 vdd pbias pz"} $extracted] core xmpa $netlist
} -returnCodes error -result {xmpa in tsen_core is 120 um wide on its nets, 160 um in the schematic}

test fingers-extracted-missing {a device on no net of the extraction fails} -body {
    device_fingers [string map {" pa " " pz "} $extracted] core xmpa $netlist
} -returnCodes error -result {no device xmpa in tsen_core, by name or on its nets}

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

# a block configuration gives its one block; the rest of the top level comes from circuit/
test top-cells-fill {the blocks that signoff does not give are read from their schematics} -body {
    set given ".subckt tsen_cap vc vss\nXC0 vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n.ends\n"
    set cells [top_cells $root $given]
    list [regexp -all -line {^\.subckt tsen_cap } $cells] [regexp -all -line {^\.subckt tsen_vamp } $cells] \
        [regexp -all -line {^\.subckt tsen_r2 } $cells] [regexp -all -line {^\.subckt tsen_core } $cells]
} -result {1 1 1 1}

test top-cells-all-given {a netlist that holds every block is left as it is} -body {
    set given {}
    foreach block {core vamp r2 steer cap comp} {
        append given ".subckt tsen_$block a b\n.ends\n"
    }
    expr {[top_cells $root $given] eq $given}
} -result 1

test replace-once {a passage that stands once is replaced, the rest kept} -body {
    replace_once deck "tran 10n 5.8u\nmeas tran a\n" "tran 10n 5.8u" "tran 10n 31.8u"
} -result "tran 10n 31.8u\nmeas tran a\n"

test replace-once-missing {a missing passage fails and names the deck} -body {
    replace_once benches/current.sp "tran 10n 5.8u\n" "tran 10n 8.5u" "tran 10n 33.5u"
} -returnCodes error -result {benches/current.sp holds "tran 10n 8.5u" other than once}

test replace-once-twice {a passage that stands twice fails} -body {
    replace_once deck "save v(a)\nsave v(a)\n" "save v(a)" "save v(b)"
} -returnCodes error -result {deck holds "save v(a)" other than once}
