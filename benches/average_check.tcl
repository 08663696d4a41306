# usage: tclsh benches/average_check.tcl POST_LOG TEMPSWEEP_COUNTS TEMP
# The mean of K telescoped counts lies within 1/K code of the front-end ratio. ngspice's devices
# are silent in transient, so the noise estimate of the noise bench is printed beside the
# difference and not added to it.
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

measure::main {
    if {[llength $argv] != 3} {
        error "usage: tclsh benches/average_check.tcl POST_LOG TEMPSWEEP_COUNTS TEMP"
    }
    lassign $argv log counts temp
    set temp [measure::number $temp temperature]

    set mean ""
    foreach line [split [measure::read_text $log log] \n] {
        if {[regexp {result_codes = ([-0-9.eE+]+)} $line -> value]} {
            if {$mean ne ""} {
                error "$log holds more than one result_codes"
            }
            set mean [measure::number $value result_codes]
        }
    }
    if {$mean eq ""} {
        error "$log holds no result_codes"
    }

    set ratio ""
    foreach row [measure::read_table $counts] {
        if {abs([lindex $row 0] - $temp) < 1e-9} {
            set ratio [lindex $row 1]
        }
    }
    if {$ratio eq ""} {
        error "$counts has no ratio at $temp C"
    }

    set difference [expr {$mean - $ratio}]
    puts [format "mean of four counts = %.4f codes" $mean]
    puts [format "front-end ratio = %.4f codes" $ratio]
    puts [format "difference = %+.4f codes (bound 0.25 code, noise estimate 0.06 to 0.08 code rms at K = 4 not included)" $difference]
    puts [expr {abs($difference) <= 0.25 ? "within the bound" : "outside the bound"}]
}
