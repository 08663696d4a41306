source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main {
    set folder [measure::run_folder]
    set points {}
    foreach path [glob -nocomplain -directory $folder frontend_*.txt] {
        set temp [string range [file rootname [file tail $path]] 9 end]
        lappend points [list [measure::number $temp "temperature of $path"] \
            [dict get [measure::front_count $folder _$temp] count]]
    }
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 10 || [lindex $points 0 0] > -20 || [lindex $points end 0] < 110} {
        error "the sweep in $folder does not reach from -20 to 110 C in ten steps or more"
    }
    set handle [open [file join $folder counts.txt] w]
    puts $handle "# temperature count, front-end ratio at code 16"
    foreach point $points {
        puts $handle [format "%g %.4f" {*}$point]
    }
    close $handle
    puts [format "count_cold = %.4f" [lindex $points 0 1]]
    puts [format "count_hot = %.4f" [lindex $points end 1]]
    puts [format "codes_per_c = %.4f" [measure::least_slope $points]]
}
