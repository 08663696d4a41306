# writes doc/mismatch.rst from the record of benches/shares.tcl and the log of its signoff run
# (make shares): tclsh doc/mismatch.tcl RECORD LOG > doc/mismatch.rst

source [file join [file dirname [info script]] rst.tcl]

set preface {.. typed out by doc/mismatch.tcl from the output of make shares; run that, and edit the script rather than this page

Mismatch shares
===============

The untrimmed error at 27 C from mismatch is judged by the ratio bench over 30 samples of the kit's mismatch models (row mismatch_untrimmed). This page splits it into the share of each matched device. The shares command shifts the threshold of one finger at a time by one sigma of the kit's coefficient for that finger's own area (A_VT / sqrt(W·L), as delvto) and measures the front-end count again. The shifts of a device's fingers add up in squares, so a device drawn as four fingers of W 80 has the share of one device of W 320. Groups add up their devices in squares, and a device's share carries the sign of its fingers' shifts. Resistor and pnp shares are computed from the kit's coefficients, not simulated.

}

# devices' signed codes and the base count of one record
proc device_codes {record_path} {
    set codes [dict create]
    foreach line [split [slurp $record_path] \n] {
        switch -- [lindex $line 0] {
            base_count { dict set codes base_count [lindex $line 1]; dict set codes degrees [lindex $line 3] }
            device { dict set codes [lindex $line 1] [lindex $line 4] }
        }
    }
    foreach name {base_count degrees} {
        if {![dict exists $codes $name]} {
            error "$record_path holds no $name"
        }
    }
    return $codes
}

# A device's shift of N at 27 C is what the one-point trim takes out, as a gain. The trim
# scales N by its value there, which leaves (dN - dN27 N / N27) at the ends, the part that
# acts as an offset of the reading.
proc split_device {name records} {
    set shifts {}
    foreach temp {-20 27 110} {
        set record [dict get $records $temp]
        if {![dict exists $record $name]} {
            error "the record at $temp C holds no $name"
        }
        dict set shifts $temp [list [dict get $record base_count] [dict get $record degrees] [dict get $record $name]]
    }
    lassign [dict get $shifts 27] room_count - room_shift
    set results [list [expr {$room_shift / $room_count}]]
    foreach temp {-20 110} {
        lassign [dict get $shifts $temp] count degrees shift
        lappend results [expr {($shift - $room_shift * $count / $room_count) * $degrees}]
    }
    return $results
}

proc page {record_path log_path {cold_path ""} {hot_path ""}} {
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
    append text [format "The figures come from \`\`make shares\`\` (\`\`signoff sim signoff/tsen.toml shares --corner tt --at temp=-20,27,110\`\`), run %s at tt. The shares below are those at 27 C. The netlists simulated were, in the words of signoff: %s. %s One code is %.3f C at the count of %.2f.\n\n" \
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

    if {$cold_path ne ""} {
        append text [split_table $record_path $cold_path $hot_path $devices]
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

# gain and offset of each group, and what the trim leaves of them at the ends
proc split_table {room_path cold_path hot_path devices} {
    set records [dict create 27 [device_codes $room_path] -20 [device_codes $cold_path] 110 [device_codes $hot_path]]
    set groups [dict create]
    foreach device $devices {
        lassign $device name group
        set values [split_device $name $records]
        if {![dict exists $groups $group]} {
            dict set groups $group {0.0 0.0 0.0}
        }
        set sums {}
        foreach sum [dict get $groups $group] value $values {
            lappend sums [expr {$sum + $value * $value}]
        }
        dict set groups $group $sums
    }
    set text "The shares command was also run at -20 and 110 C. The one-point trim scales N so that the reading at 27 C is right, so it takes out each device's share at 27 C as a gain. What it leaves at the ends of the range acts as an offset of the reading, and it is given below as the one-sigma error after trim that each group adds (devices in squares). The resistors and the pnp saturation current scale N alone, so the trim takes them out whole.\n\n"
    append text ".. list-table:: Gain and offset at one sigma\n   :header-rows: 1\n\n"
    append text [row {group "gain at 27 C, taken out by the trim (% of N)" "left after trim at -20 C (C)" "left after trim at 110 C (C)"}]
    set totals {0.0 0.0}
    dict for {group sums} $groups {
        lassign [lmap sum $sums {expr {sqrt($sum)}}] gain cold hot
        append text [row [list $group [format %.3f [expr {100 * $gain}]] [format %.3f $cold] [format %.3f $hot]]]
        set totals [list [expr {[lindex $totals 0] + $cold * $cold}] [expr {[lindex $totals 1] + $hot * $hot}]]
    }
    lassign [lmap total $totals {expr {sqrt($total)}}] cold hot
    append text [format "\nThe root sum of squares after trim is %.3f C at -20 C and %.3f C at 110 C, so three sigma is %.2f C and %.2f C.\n\n" \
        $cold $hot [expr {3 * $cold}] [expr {3 * $hot}]]
    return $text
}

if {[llength $argv] != 2 && [llength $argv] != 4} {
    puts stderr "mismatch.tcl: give the record and the log, and the records at -20 and 110 C"
    exit 1
}
if {[catch {page {*}$argv} text]} {
    puts stderr "mismatch.tcl: $text"
    exit 1
}
puts -nonewline $text
