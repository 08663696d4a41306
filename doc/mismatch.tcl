# writes doc/mismatch.rst from the record of benches/shares.tcl and the log of its signoff run
# (make shares): tclsh doc/mismatch.tcl RECORD LOG > doc/mismatch.rst

source [file join [file dirname [info script]] rst.tcl]

set preface {.. typed out by doc/mismatch.tcl from the output of make shares; run that, and edit the script rather than this page

Mismatch shares
===============

The untrimmed error at 27 C from mismatch is judged by the ratio bench over 30 samples of the kit's mismatch models (row mismatch_untrimmed). This page splits it into the share of each matched device. The shares command shifts the threshold of one finger at a time by one sigma of the kit's coefficient for that finger's own area (A_VT / sqrt(W·L), as delvto) and measures the front-end count again. The shifts of a device's fingers add up in squares, so a device drawn as four fingers of W 80 has the share of one device of W 320. Groups add up their devices in squares, and a device's share carries the sign of its fingers' shifts. Resistor and pnp shares are computed from the kit's coefficients, not simulated.

}

proc page {record_path log_path} {
    set shares {}
    set devices {}
    set fingers [dict create]
    foreach line [split [slurp $record_path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        switch -- [lindex $line 0] {
            base_count {
                set base [lindex $line 1]
                set degrees [lindex $line 3]
            }
            finger {
                lassign $line - finger block group name type w l sigma codes
                dict lappend fingers $name [list $w $l $sigma]
                dict set types $name $type
            }
            device { lappend devices [lrange $line 1 end] }
            share { lappend shares [lrange $line 1 end] }
            largest { set largest [lrange $line 1 end] }
            sigma_sum_c { set total [lindex $line 1] }
            default { error "$record_path: unknown line '$line'" }
        }
    }
    foreach name {base degrees largest total} {
        if {![info exists $name]} {
            error "$record_path holds no $name"
        }
    }
    foreach name {xmpa xmpb} {
        if {[lsearch -exact -index 0 $devices $name] < 0} {
            error "$record_path holds no $name"
        }
    }
    if {![regexp -line {^Not a sign-off\. (.*); runs in } [slurp $log_path] -> netlists]} {
        error "$log_path does not say which netlists were simulated"
    }
    set date [clock format [file mtime $record_path] -format %Y-%m-%d -gmt 1]

    set text $::preface
    append text [format "The figures come from \`\`make shares\`\` (\`\`signoff sim signoff/tsen.toml shares --corner tt\`\`), run %s at tt, 27 C. The netlists simulated were, in the words of signoff: %s. %s One code is %.3f C at the count of %.2f.\n\n" \
        $date $netlists [core_view [list $netlists]] $degrees $base]

    append text ".. list-table:: Groups\n   :header-rows: 1\n\n"
    append text [row {share "C at one sigma"}]
    foreach share $shares {
        append text [row [list [lindex $share 0] [format %.3f [lindex $share 1]]]]
    }
    append text [format "\nThe root sum of squares is %.2f C. The largest share is the %s at %.2f C.\n\n" \
        $total [lindex $largest 0] [expr {abs([lindex $largest 1])}]]

    set diode [lindex $devices [lsearch -exact -index 0 $devices xmpa] 3]
    set other [lindex $devices [lsearch -exact -index 0 $devices xmpb] 3]
    # the reason holds only while the diode side weighs more
    if {abs($diode) > abs($other)} {
        append text [format "The diode side of the core mirror (xmpa, %+.2f code) weighs %.1f times the other side (xmpb, %+.2f code), because a ratio error on the diode side also unbalances the NMOS pair, as finding 4 of the design review of the plan says.\n\n" \
            $diode [expr {abs($diode / $other)}] $other]
    } else {
        append text [format "The diode side of the core mirror (xmpa, %+.2f code) weighs no more than the other side (xmpb, %+.2f code).\n\n" \
            $diode $other]
    }

    append text ".. list-table:: Devices\n   :header-rows: 1\n\n"
    append text [row {device group type "fingers x W x L (um)" "sigma a finger (mV)" codes C}]
    foreach device $devices {
        lassign $device name group count codes shift
        set sizes [lsort -unique [lmap finger [dict get $fingers $name] {format "%g x %g" {*}[lrange $finger 0 1]}]]
        set sigmas [lsort -unique [lmap finger [dict get $fingers $name] {format %.3f [lindex $finger 2]}]]
        append text [row [list $name $group [dict get $types $name] "$count x [join $sizes {, }]" \
            [join $sigmas {, }] [format %+.4f $codes] [format %+.4f $shift]]]
    }
    return $text
}

if {[llength $argv] != 2} {
    puts stderr "mismatch.tcl: give the record and the log"
    exit 1
}
if {[catch {page {*}$argv} text]} {
    puts stderr "mismatch.tcl: $text"
    exit 1
}
puts -nonewline $text
