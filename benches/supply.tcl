source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

measure::main {
    set folder [measure::run_folder]
    set low [dict get [measure::front_count $folder _1.62] count]
    set high [dict get [measure::front_count $folder _1.98] count]
    puts [format "count_low = %.4f" $low]
    puts [format "count_high = %.4f" $high]
    puts [format "shift_codes = %.4f" [expr {abs($high - $low)}]]
}
