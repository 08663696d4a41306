source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

measure::main {
    set folder [measure::run_folder]
    # every temperature of benches/tempsweep.sp must have its run; a missing one fails
    set temps {-20 -10 0 10 20 27 30 40 50 60 70 80 90 100 110}
    set found [llength [glob -nocomplain -directory $folder frontend_*.txt]]
    if {$found != [llength $temps]} {
        error "$found front-end records in $folder, [llength $temps] expected"
    }
    set points {}
    foreach temp $temps {
        lappend points [list $temp [dict get [measure::front_count $folder _$temp] count]]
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
