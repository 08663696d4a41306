set here [file dirname [file normalize [info script]]]
set shared [file join [file dirname $here] scripts]
source [file join $shared measure.tcl]
source [file join $shared deck.tcl]

measure::main {
    set root [measure::root]
    set folder $env(SIGNOFF_DIR)
    set cells [slurp $env(SIGNOFF_NETLIST)]
    set schematic [slurp [file join $root circuit tsen_cap.spice]]
    if {[regsub -nocase -line {^\.subckt\s+tsen_cap\s} $schematic ".subckt tsen_cap_schematic " schematic] != 1} {
        error "circuit/tsen_cap.spice holds no subcircuit tsen_cap"
    }

    # both views side by side, vc at the middle of the ramp
    set deck "* tsen_cap, drawn against schematic\n[slurp $env(SIGNOFF_HEADER)]\n$cells\n$schematic\n"
    append deck "vdrawn drawn 0 dc 0.6 ac 1\nxdrawn drawn 0 tsen_cap\n"
    append deck "vschematic schematic 0 dc 0.6 ac 1\nxschematic schematic 0 tsen_cap_schematic\n"
    append deck ".control\nset num_threads=1\nac lin 1 100k 100k\n"
    append deck "let drawn = abs(imag(i(vdrawn))) / (2 * pi * 100k)\n"
    append deck "let schematic = abs(imag(i(vschematic))) / (2 * pi * 100k)\n"
    append deck "echo \"drawn \$&drawn\" > cap.txt\necho \"schematic \$&schematic\" >> cap.txt\n.endc\n.end\n"
    simulate [file join $folder cap] $deck
    set caps [measure::read_info [file join $folder cap cap.txt] {drawn schematic}]
    set drawn [dict get $caps drawn]
    set reference [dict get $caps schematic]
    if {$reference <= 0} {
        error "the schematic gives no capacitance"
    }
    puts [format "cap_pf = %.4f" [expr {1e12 * $drawn}]]
    puts [format "cap_schematic_pf = %.4f" [expr {1e12 * $reference}]]
    puts [format "cap_delta_pct = %.4f" [expr {100 * abs($drawn / $reference - 1)}]]
    puts [format "coupling_ff = %.4f" [expr {1e15 * [measure::coupling $cells tsen_cap vc {vss}]}]]
}
