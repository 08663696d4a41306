source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

measure::main {
    set folder [measure::run_folder]
    set cubic [measure::read_cubic [file join [measure::root] data cubic.txt]]
    set count [dict get [measure::front_count $folder] count]
    set reading [measure::cubic_eval $cubic $count]
    set temp [measure::number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]
    puts [format "ratio_count = %.4f" $count]
    puts [format "reading_c = %.4f" $reading]
    puts [format "untrimmed_error_c = %.4f" [expr {$reading - $temp}]]
}
