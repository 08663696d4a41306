source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

measure::main {
    set folder [measure::run_folder]
    set vdd [measure::number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    set start [measure::number $env(SIGNOFF_VC_START) SIGNOFF_VC_START]
    set wanted {vc_first charge_cut chg_before_cut chg_after_cut dis_after_cut rst_after_cut err_first err_last}
    for {set bit 0} {$bit <= 8} {incr bit} {
        lappend wanted count${bit}_first count${bit}_last
    }
    set record [measure::read_info [file join $folder cases.txt] $wanted]
    set first [measure::read_count $record $vdd count _first]
    set last [measure::read_count $record $vdd count _last]
    # charge_cut is the fourth rise of chg: PRECHARGE and CHARGE of the first conversion,
    # then PRECHARGE and CHARGE of the second. Before the cut at 130 us and with chg still
    # high just before it, the cut falls in that CHARGE.
    set failures 0
    set checks [list \
        "vc starts at the preset level" [expr {abs([dict get $record vc_first] - $start) < 0.01}] \
        "the first conversion ends without err" [expr {![measure::logic_level [dict get $record err_first] $vdd err_first]}] \
        "rst_n falls in CHARGE" [expr {[dict get $record charge_cut] < 130e-6 && [measure::logic_level [dict get $record chg_before_cut] $vdd chg]}] \
        "rst_n opens every switch" [expr {![measure::logic_level [dict get $record chg_after_cut] $vdd chg] && ![measure::logic_level [dict get $record dis_after_cut] $vdd dis] && ![measure::logic_level [dict get $record rst_after_cut] $vdd rst]}] \
        "the conversion after the cut ends without err" [expr {![measure::logic_level [dict get $record err_last] $vdd err_last]}] \
        "both counts agree within one code" [expr {abs($first - $last) <= 1}]]
    foreach {name held} $checks {
        puts "[expr {$held ? "held" : "MISSED"}]: $name"
        incr failures [expr {!$held}]
    }
    puts "count_first = $first"
    puts "count_after_cut = $last"
    puts "case_failures = $failures"
    if {$failures} {
        error "$failures of [expr {[llength $checks] / 2}] checks missed"
    }
}
