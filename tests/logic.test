package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root tests logic logic.tcl]

set logic_output "pass  convert_cold count 170 err 0\nFAIL  count_limit_then_reset rst 0 chg 1\n1 passed, 1 failed\nfailures = 1\nreset_unknowns = 0\n"

test logic-count {the count printed under its name} -body {
    list [logic::count $logic_output failures run] [logic::count $logic_output reset_unknowns run]
} -result {1 0}

test logic-count-missing {an output without the count is refused} -body {
    logic::count "1 passed, 0 failed\n" failures run
} -returnCodes error -result {run printed no failures}

test logic-count-repeated {a count printed twice is refused} -body {
    logic::count "failures = 0\nfailures = 2\n" failures run
} -returnCodes error -result {run printed failures more than once}

test logic-count-garbled {a count that is not a whole number is refused} -body {
    logic::count "failures = x\n" failures run
} -returnCodes error -result {run: failures 'x' is not a count}

test logic-count-prefix {a longer name is not taken for the count} -body {
    logic::count "all_failures = 3\n" failures run
} -returnCodes error -result {run printed no failures}
