source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

measure::main {
    set folder [measure::run_folder]
    set rows [measure::read_table [file join $folder inject.txt]]
    # the two edge pairs of benches/inject.sp, each with 3 us on either side
    set start [measure::edge_charge $rows 2e-6 5e-6 8e-6 0.5e-6]
    set end [measure::edge_charge $rows 12e-6 15e-6 18e-6 0.5e-6]
    puts [format "start_fc = %.4f" [expr {1e15 * $start}]]
    puts [format "end_fc = %.4f" [expr {1e15 * $end}]]
    puts [format "charge_fc = %.4f" [expr {1e15 * abs($start + $end)}]]
}
