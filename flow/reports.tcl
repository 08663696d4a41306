source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

namespace eval flow {}

proc flow::read_report {path} {
    return [measure::read_text $path report]
}

# An unconstrained design reads as INF or 1e30, which is refused like text.
proc flow::finite {word what} {
    if {![string is double -strict $word] || [catch {expr {double($word)}} value]
        || !(abs($value) < 1e29)} {
        error "$what: '$word' is not a finite number"
    }
    return $value
}

# violations of detailed routing, one entry per violation
proc flow::drc_count {path} {
    set count 0
    set in_entry 0
    foreach line [split [read_report $path] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
            set in_entry 1
        } elseif {$in_entry && [regexp {^\s+(srcs:|bbox = |congestion)} $line]} {
            continue
        } else {
            error "unparsed line in $path: $line"
        }
    }
    return $count
}

# the count that detailed routing logged after its last iteration
proc flow::route_violations {path} {
    set matches [regexp -all -inline -line {Number of violations = (\d+)\.$} [read_report $path]]
    if {![llength $matches]} {
        error "no violation count in $path"
    }
    return [lindex $matches end]
}

# the log of flow/timing.tcl at one corner
proc flow::timing {path} {
    set patterns {
        setup   {^worst slack max (.*)$}
        hold    {^worst slack min (.*)$}
        slew    {^max slew violation count (.*)$}
        cap     {^max cap violation count (.*)$}
        fanout  {^max fanout violation count (.*)$}
        antenna {^\[INFO ANT-0002\] Found (.*) net violations\.$}
    }
    set text [read_report $path]
    set result [dict create]
    dict for {key pattern} $patterns {
        set matches [regexp -all -inline -line $pattern $text]
        if {[llength $matches] == 0} {
            error "no $key figure in $path"
        }
        if {[llength $matches] > 2} {
            error "$key figure repeated in $path"
        }
        set word [string trim [lindex $matches 1]]
        if {$key in {setup hold}} {
            dict set result $key [finite $word "$key slack in $path"]
        } elseif {[string is digit -strict $word]} {
            dict set result $key [scan $word %d]
        } else {
            error "$key count in $path: '$word' is not a count"
        }
    }
    return $result
}

proc flow::worst {values direction} {
    if {![llength $values]} {
        error "no value to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$direction eq "min" ? $value < $worst : $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# violations, setup_slack_ns and hold_slack_ns over the corners' timing logs
proc flow::figures {drc_report route_log timing_logs} {
    set drc [drc_count $drc_report]
    set logged [route_violations $route_log]
    if {$drc != $logged} {
        error "$drc_report lists $drc violations, $route_log counts $logged"
    }
    if {![llength $timing_logs]} {
        error "no timing log"
    }
    set setup {}
    set hold {}
    set checks {}
    foreach path $timing_logs {
        set timing [timing $path]
        lappend setup [dict get $timing setup]
        lappend hold [dict get $timing hold]
        lappend checks [expr {[dict get $timing antenna] + [dict get $timing slew]
            + [dict get $timing cap] + [dict get $timing fanout]}]
    }
    return [dict create \
        violations [expr {$drc + [worst $checks max]}] \
        setup_slack_ns [worst $setup min] \
        hold_slack_ns [worst $hold min]]
}
