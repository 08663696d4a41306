source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

measure::main {
    set folder [measure::run_folder]
    set record [measure::read_info [file join $folder conversion.txt] \
        {tstart tdone vdd tclk err count0 count1 count2 count3 count4 count5 count6 count7 count8}]
    set result [measure::read_conversion $record [dict get $record vdd] [dict get $record tclk]]
    set count [dict get $result count]
    puts "count = $count"
    puts "cycles = [dict get $result cycles]"
    if {[dict exists $record vref_pre] || [dict exists $record vref_dis]} {
        set trips [measure::read_info [file join $folder conversion.txt] {vref_pre vref_dis}]
        puts [format "vref_shift_mv = %.4f" \
            [expr {1e3 * abs([dict get $trips vref_dis] - [dict get $trips vref_pre])}]]
    }
    if {[dict get $result err]} {
        error "the conversion ended with err, count $count"
    }

    # the mean of an averaged reading, in 1/64 code
    if {[dict exists $record result0]} {
        set mean 0
        for {set bit 14} {$bit >= 0} {incr bit -1} {
            if {![dict exists $record result$bit]} {
                error "the conversion record has no result$bit"
            }
            set level [measure::logic_level [dict get $record result$bit] [dict get $record vdd] result$bit]
            set mean [expr {2 * $mean + $level}]
        }
        puts "result = $mean"
        puts [format "result_codes = %.4f" [expr {$mean / 64.0}]]
    }
    set cubic [measure::read_cubic [file join [measure::root] data cubic.txt]]
    set reading [measure::cubic_eval $cubic $count]
    set temp [measure::number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]
    puts [format "reading_c = %.4f" $reading]
    puts [format "error_c = %.4f" [expr {abs($reading - $temp)}]]
}
