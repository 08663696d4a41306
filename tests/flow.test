package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root flow reports.tcl]

set flow_cases [file join $root tests cases]

proc flow_report {name text} {
    set path [file join [tcltest::temporaryDirectory] $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc flow_case {name} {
    return [file join $::flow_cases $name]
}

# routing violations

test flow-drc-count {each violation of the routing report counts once} -body {
    flow::drc_count [flow_case flow_drc.rpt]
} -result 3

test flow-drc-empty {an empty routing report is no violation} -body {
    flow::drc_count [flow_report empty_drc.rpt ""]
} -result 0

test flow-drc-missing {a missing routing report is refused} -body {
    flow::drc_count [file join [tcltest::temporaryDirectory] no_such_drc.rpt]
} -returnCodes error -match glob -result {no report at *no_such_drc.rpt}

test flow-drc-garbled {a line that is no part of a violation is refused} -body {
    flow::drc_count [flow_report garbled_drc.rpt \
        "violation type: Short\n\tsrcs: net:a net:b\nSegmentation fault\n"]
} -returnCodes error -match glob -result {unparsed line in *: Segmentation fault}

test flow-drc-orphan {a detail line before any violation is refused} -body {
    flow::drc_count [flow_report orphan_drc.rpt "\tbbox = (1.0, 2.0) - (1.1, 2.1) on Layer met1\n"]
} -returnCodes error -match glob -result {unparsed line in *}

test flow-route-last {the last count of detailed routing is taken} -body {
    flow::route_violations [flow_case flow_route.log]
} -result 3

test flow-route-none {a routing log without a count is refused} -body {
    flow::route_violations [flow_report route_cut.log "\[INFO DRT-0195\] Start 0th optimization iteration.\n"]
} -returnCodes error -match glob -result {no violation count in *}

# timing logs

test flow-timing-slow {every figure of one corner's log} -body {
    set timing [flow::timing [flow_case flow_timing_slow.log]]
    lmap key {setup hold slew cap fanout antenna} {dict get $timing $key}
} -result {76.748 0.923 1 0 0 0}

test flow-timing-missing-file {a missing timing log is refused} -body {
    flow::timing [file join [tcltest::temporaryDirectory] no_such_timing.log]
} -returnCodes error -match glob -result {no report at *}

test flow-timing-no-hold {a log without the hold slack is refused} -body {
    flow::timing [flow_report no_hold.log [string map {"worst slack min 0.111\n" ""} \
        [flow::read_report [flow_case flow_timing_fast.log]]]]
} -returnCodes error -match glob -result {no hold figure in *}

test flow-timing-unconstrained {an infinite slack is refused} -body {
    flow::timing [flow_report unconstrained.log [string map {"max 78.891" "max INF"} \
        [flow::read_report [flow_case flow_timing_fast.log]]]]
} -returnCodes error -match glob -result {setup slack in *: 'INF' is not a finite number}

test flow-timing-garbled-count {a count that is not a whole number is refused} -body {
    flow::timing [flow_report garbled_count.log [string map {"cap violation count 0" "cap violation count -"} \
        [flow::read_report [flow_case flow_timing_fast.log]]]]
} -returnCodes error -match glob -result {cap count in *: '-' is not a count}

test flow-timing-repeated {a figure printed twice is refused} -body {
    set text [flow::read_report [flow_case flow_timing_fast.log]]
    flow::timing [flow_report repeated.log "$text\nworst slack max 12.5\n"]
} -returnCodes error -match glob -result {setup figure repeated in *}

# worst over the corners

test flow-worst-min {the least value in both orders} -body {
    list [flow::worst {0.923 0.111} min] [flow::worst {0.111 0.923} min]
} -result {0.111 0.111}

test flow-worst-max {the largest value in both orders} -body {
    list [flow::worst {1 0} max] [flow::worst {0 1} max]
} -result {1 1}

test flow-worst-negative {a negative slack is the worst} -body {
    list [flow::worst {-0.2 3.0} min] [flow::worst {3.0 -0.2} min]
} -result {-0.2 -0.2}

test flow-figures-orders {slacks and counts are the worst of the corners in either order} -body {
    set slow [flow_case flow_timing_slow.log]
    set fast [flow_case flow_timing_fast.log]
    lmap logs [list [list $slow $fast] [list $fast $slow]] {
        set figures [flow::figures [flow_case flow_drc.rpt] [flow_case flow_route.log] $logs]
        lmap key {violations setup_slack_ns hold_slack_ns} {dict get $figures $key}
    }
} -result {{4 76.748 0.111} {4 76.748 0.111}}

test flow-figures-disagree {a routing report and log that disagree are refused} -body {
    flow::figures [flow_report empty_drc.rpt ""] [flow_case flow_route.log] \
        [list [flow_case flow_timing_fast.log]]
} -returnCodes error -match glob -result {*lists 0 violations, *counts 3}

test flow-figures-no-corner {no timing log is refused} -body {
    flow::figures [flow_case flow_drc.rpt] [flow_case flow_route.log] {}
} -returnCodes error -result {no timing log}
