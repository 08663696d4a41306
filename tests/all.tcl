package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
tcltest::configure -verbose {e}
# scratch files of the tests go under build/, never into the work tree
file mkdir [file join $root build test_scratch]
tcltest::configure -tmpdir [file join $root build test_scratch]
# one suite alone when its file name is given, as in make model-check
set suites [expr {[llength $argv] > 0 ? [lindex $argv 0] : "*.test"}]
foreach path [lsort [glob -directory $here $suites]] {
    source $path
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
if {$passed + $failed == 0} {
    puts "no test ran"
    exit 1
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0}]
