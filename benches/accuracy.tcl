source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

# The datasheet's trim on one mismatch sample: the reading at code 16 and 27 C sets the code,
# with the step measured between codes 12 and 20, and the averaged reading at the new code gives
# the residual offset. A code moves N by one R2 segment in 211, so the counts at other codes are
# scaled from those at code 16 by the ratio of their segments.
proc at_code {count code} {
    return [expr {$count * (227.0 - $code) / 211.0}]
}

measure::main {
    set folder [measure::run_folder]
    set cubic [measure::read_cubic [file join [measure::root] data cubic.txt]]
    set counts [dict create]
    foreach line [split [measure::read_text [file join $folder run.log] "run log"] \n] {
        if {[regexp {^front (\S+) (\S+)$} $line -> temperature count]} {
            dict set counts $temperature [measure::number $count "count at $temperature C"]
        }
    }
    foreach temperature {-20 27 110} {
        if {![dict exists $counts $temperature]} {
            error "no count at $temperature C in the run log"
        }
    }

    set reading [measure::cubic_eval $cubic [dict get $counts 27]]
    set step [expr {([measure::cubic_eval $cubic [at_code [dict get $counts 27] 12]] \
        - [measure::cubic_eval $cubic [at_code [dict get $counts 27] 20]]) / 8.0}]
    set code [expr {min(31, max(0, 16 + round(($reading - 27.0) / $step)))}]
    set offset [expr {[measure::cubic_eval $cubic [at_code [dict get $counts 27] $code]] - 27.0}]
    puts [format "trim_code = %d" $code]
    puts [format "residual_offset_c = %.4f" $offset]

    foreach temperature {-20 27 110} name {cold room hot} {
        set count [dict get $counts $temperature]
        set untrimmed [expr {[measure::cubic_eval $cubic $count] - $temperature}]
        set trimmed [expr {[measure::cubic_eval $cubic [at_code $count $code]] - $offset - $temperature}]
        puts [format "count_$name = %.4f" $count]
        puts [format "untrimmed_${name}_c = %.4f" $untrimmed]
        puts [format "trimmed_${name}_c = %.4f" $trimmed]
    }
}
