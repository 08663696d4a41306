# prints the distance between the centroids of each matched pair's fingers, from the finger
# centres that the layout scripts write: tclsh doc/centroids.tcl [FOLDER]

set pairs {
    {tsen_core xmpa xmpb "core mirror, diode side and other side"}
    {tsen_core xmpa xmpc "core diode and PTAT copy"}
    {tsen_core xmna xmnb "NMOS pair"}
    {tsen_vamp xmvbe xmvcp "P_vbe and VBE/R copy"}
    {tsen_vamp xmin1 xmin2 "amplifier input pair"}
    {tsen_steer xnd xn1 "sink mirror, diode and sink"}
}

proc centroid {path name} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set xs {}
    set ys {}
    foreach line $lines {
        if {[llength $line] < 3} continue
        if {[lindex $line 0] eq $name || [regexp "^${name}_\[0-9\]+\$" [lindex $line 0]]} {
            lappend xs [lindex $line 1]
            lappend ys [lindex $line 2]
        }
    }
    if {[llength $xs] == 0} {
        return {}
    }
    return [list [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}] [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}] [llength $xs]]
}

set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/layout"}]
foreach pair $pairs {
    lassign $pair block first second words
    set path [file join $folder $block.fingers]
    if {![file exists $path]} {
        puts [format "%-42s no %s" $words $path]
        continue
    }
    set a [centroid $path $first]
    set b [centroid $path $second]
    if {$a eq "" || $b eq ""} {
        puts [format "%-42s %s and %s not both in %s" $words $first $second $block]
        continue
    }
    lassign $a xa ya na
    lassign $b xb yb nb
    puts [format "%-42s %s (%d) and %s (%d): %.2f um" $words $first $na $second $nb [expr {hypot($xb - $xa, $yb - $ya)}]]
}
