set here [file dirname [file normalize [info script]]]
set shared [file join [file dirname $here] scripts]
source [file join $shared measure.tcl]
source [file join $shared deck.tcl]

measure::main {
    set root [measure::root]
    set folder $env(SIGNOFF_DIR)
    lassign [front_end_parts $root] header cells top front measure
    set counts {}
    foreach end {high low} {
        set deck "* tsen front-end ratio, resistors and capacitors $end\n"
        append deck [passive_header $header $end] \n $cells \n $top \n $front \n $measure \n .end \n
        set place [file join $folder $end]
        simulate $place $deck
        dict set counts $end [dict get [measure::front_count $place] count]
        puts [format "count_%s = %.4f" $end [dict get $counts $end]]
    }
    puts [format "shift_codes = %.4f" [expr {abs([dict get $counts high] - [dict get $counts low])}]]
}
