# file reading and list-table rows for the generated pages

proc slurp {path} {
    if {![file readable $path]} {
        error "no file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc row {cells} {
    set text "   * - [lindex $cells 0]\n"
    foreach cell [lrange $cells 1 end] {
        append text "     - $cell\n"
    }
    return $text
}

# which view of the core the runs simulated, from signoff's list of schematic cells
proc core_view {netlists} {
    if {[llength $netlists] == 0} {
        error "no run says which netlists it simulated"
    }
    if {[lsort -unique $netlists] eq [list "Configured netlists"]} {
        return "Every block was the netlist extracted from its layout."
    }
    set schematic 0
    foreach words $netlists {
        if {[regexp {\mtsen_core\M} $words]} {
            incr schematic
        }
    }
    if {$schematic == 0} {
        return "The core was the netlist extracted from its layout, and signoff words a row as met on the schematic while any other block is one."
    } elseif {$schematic == [llength $netlists]} {
        return "The core was its schematic."
    }
    return "The core was its schematic in some runs and extracted from its layout in others."
}
