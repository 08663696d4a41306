source [file join [file dirname [file normalize [info script]]] reports.tcl]

if {[llength $argv] < 3} {
    puts stderr "usage: figures.tcl DRC_REPORT ROUTE_LOG TIMING_LOG..."
    exit 1
}
if {[catch {flow::figures [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} figures]} {
    puts stderr "figures.tcl: $figures"
    exit 1
}
foreach path [lrange $argv 2 end] {
    set timing [flow::timing $path]
    puts [format "corner %s: setup slack %.3f ns, hold slack %.3f ns" \
        [regsub {^timing_(.*)\.log$} [file tail $path] {\1}] [dict get $timing setup] [dict get $timing hold]]
}
puts "violations = [dict get $figures violations]"
puts [format "setup_slack_ns = %.3f" [dict get $figures setup_slack_ns]]
puts [format "hold_slack_ns = %.3f" [dict get $figures hold_slack_ns]]
