# Count shift for a temperature step between the blocks and for a gradient along the sink
# mirror, at the corner's temperature. ngspice's BSIM4 takes no temperature of its own for a
# device, so this is an emulation: each shifted finger gets the threshold shift that moves its
# current at its own operating point as the temperature step would, added to the delvto that the
# kit already gives it (alter replaces that expression).
set here [file dirname [file normalize [info script]]]
set shared [file join [file dirname $here] scripts]
source [file join $shared measure.tcl]
source [file join $shared deck.tcl]

set kelvin 0.1

# the pmos rows: tsen_vamp's row is kelvin warmer than tsen_core's, with tsen_steer between them
set rows {
    {vamp xmvbe 1.0} {vamp xmvcp 1.0}
}

# the sink mirror, diode and sink, with kelvin across the span of their fingers
set sink {steer {xnd xn1}}

# fingers of a device in a layout script's order, from the centres the script wrote
proc centroid {path name} {
    set sum 0.0
    set count 0
    foreach line [split [slurp $path] \n] {
        if {[llength $line] < 2} continue
        set finger [lindex $line 0]
        if {$finger eq $name || [regexp "^${name}_\[0-9\]+\$" $finger]} {
            set sum [expr {$sum + [lindex $line 1]}]
            incr count
        }
    }
    if {$count == 0} {
        error "no finger of $name in $path"
    }
    return [list [expr {$sum / $count}] $count]
}

proc finger_span {path names} {
    set xs {}
    foreach line [split [slurp $path] \n] {
        if {[llength $line] < 2} continue
        foreach name $names {
            if {[lindex $line 0] eq $name || [regexp "^${name}_\[0-9\]+\$" [lindex $line 0]]} {
                lappend xs [lindex $line 1]
            }
        }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

measure::main {
    set root [measure::root]
    set folder $env(SIGNOFF_DIR)
    lassign [front_end_parts $root] header cells top front measure
    regexp {\.control\n(.*)\.endc} $measure -> steps

    set schematic ""
    foreach block {core vamp steer} {
        append schematic [slurp [file join $root circuit tsen_$block.spice]] \n
    }

    # kelvin for each shifted device, in each case
    set cases [dict create rows {} sink {}]
    foreach entry $rows {
        lassign $entry block name share
        dict lappend cases rows [list $block $name [expr {$share * $kelvin}]]
    }
    lassign $sink block names
    set fingers [file join $root build layout tsen_$block.fingers]
    lassign [finger_span $fingers $names] left right
    set middle [expr {($left + $right) / 2.0}]
    foreach name $names {
        lassign [centroid $fingers $name] x count
        set step [expr {$kelvin * ($x - $middle) / ($right - $left)}]
        dict lappend cases sink [list $block $name $step]
        puts [format "centroid %s %s: %.2f um over %d fingers, %+.4f K" $block $name $x $count $step]
    }

    # every finger of the shifted devices, with its inner device's name
    set shifted [dict create]
    dict for {case entries} $cases {
        foreach entry $entries {
            lassign $entry block name step
            foreach finger [device_fingers $cells $block $name $schematic] {
                lassign $finger finger type w l
                dict set shifted "$block $finger" [list "m.xtop.x$block.$finger.msky130_fd_pr__$type" $type $w $l]
            }
        }
    }

    # operating point of each shifted finger
    set control ".control\nset num_threads=1\nop\n"
    dict for {key device} $shifted {
        lassign $device inner
        foreach quantity {vgs vds vbs} {
            append control "let value = @$inner\[$quantity\]\necho bias $key $quantity \$&value\n"
        }
    }
    append control ".endc\n"
    set deck "* tsen operating points of the shifted fingers\n"
    append deck $header \n $cells \n $top \n $front \n $control .end \n
    simulate [file join $folder bias] $deck
    set bias [dict create]
    foreach line [split [slurp [file join $folder bias run.log]] \n] {
        if {[regexp {^bias (\S+) (\S+) (\S+) (\S+)$} $line -> block finger quantity value]} {
            dict set bias "$block $finger" $quantity [measure::number $value "$quantity of $finger"]
        }
    }

    # each finger alone at its bias: current at the corner's temperature, one kelvin up, and
    # with one millivolt more delvto
    set temp $env(SIGNOFF_TEMP)
    set netlist ""
    set control ".control\nset num_threads=1\n"
    set index 0
    dict for {key device} $shifted {
        lassign $device inner type w l
        if {![dict exists $bias $key]} {
            error "no operating point of $key"
        }
        # BSIM4 gives a pmos's voltages with the sign of the device type
        set point [dict get $bias $key]
        set sign [expr {[string match pfet* $type] ? -1.0 : 1.0}]
        foreach terminal {g d b} quantity {vgs vds vbs} {
            append netlist "v$terminal$index $terminal$index 0 [expr {$sign * [dict get $point $quantity]}]\n"
        }
        append netlist "xcal$index d$index g$index 0 b$index sky130_fd_pr__$type w=$w l=$l\n"
        dict set shifted $key [list {*}$device $index]
        incr index
    }
    append control "op\n"
    for {set k 0} {$k < $index} {incr k} {
        append control "let current = i(vd$k)\necho calibrate $k base \$&current\n"
    }
    append control "option temp = [expr {$temp + 1}]\nop\n"
    for {set k 0} {$k < $index} {incr k} {
        append control "let current = i(vd$k)\necho calibrate $k warm \$&current\n"
    }
    append control "option temp = $temp\n"
    dict for {key device} $shifted {
        lassign $device - type - - k
        append control [lindex [delvto_shift "m.xcal$k.msky130_fd_pr__$type" 1e-3 nominal_cal$k] 0]
    }
    append control "op\n"
    for {set k 0} {$k < $index} {incr k} {
        append control "let current = i(vd$k)\necho calibrate $k shifted \$&current\n"
    }
    append control ".endc\n"
    set deck "* tsen threshold shift of a kelvin for each shifted finger\n"
    append deck $header \n $netlist \n $control .end \n
    simulate [file join $folder calibrate] $deck
    set currents [dict create]
    foreach line [split [slurp [file join $folder calibrate run.log]] \n] {
        if {[regexp {^calibrate (\d+) (\w+) (\S+)$} $line -> k state value]} {
            dict set currents $k $state [measure::number $value "current $k $state"]
        }
    }
    set volts_per_kelvin [dict create]
    dict for {key device} $shifted {
        lassign $device - type w l k
        set base [dict get $currents $k base]
        set per_kelvin [expr {[dict get $currents $k warm] / $base - 1.0}]
        set per_millivolt [expr {[dict get $currents $k shifted] / $base - 1.0}]
        set shift [expr {1e-3 * $per_kelvin / $per_millivolt}]
        dict set volts_per_kelvin $key $shift
        puts [format "finger %-14s %-14s W %-4s L %-4s id %.4g A: %+.3f %%/K, %+.4f mV/K of delvto" \
            $key $type $w $l [expr {abs($base)}] [expr {100 * $per_kelvin}] [expr {1e3 * $shift}]]
    }

    # the front-end count as it is, and with each case's shifts
    set control ".control\nset wr_singlescale\n"
    append control [string map {frontend.txt frontend_base.txt staircase.txt staircase_base.txt} $steps]
    dict for {case entries} $cases {
        set undo ""
        foreach entry $entries {
            lassign $entry block name step
            foreach finger [device_fingers $cells $block $name $schematic] {
                lassign $finger finger
                set key "$block $finger"
                set inner [lindex [dict get $shifted $key] 0]
                set volts [expr {$step * [dict get $volts_per_kelvin $key]}]
                lassign [delvto_shift $inner $volts nominal_$index] apply back
                append control $apply
                append undo $back
                incr index
            }
        }
        append control [string map [list frontend.txt frontend_$case.txt staircase.txt staircase_$case.txt] $steps]
        append control $undo
    }
    append control ".endc\n"
    set deck "* tsen front-end count with a temperature step emulated\n"
    append deck $header \n $cells \n $top \n $front \n $control .end \n
    simulate [file join $folder runs] $deck

    set base [dict get [measure::front_count [file join $folder runs] _base] count]
    puts [format "base_count = %.4f" $base]
    foreach case {rows sink} {
        set shift [expr {[dict get [measure::front_count [file join $folder runs] _$case] count] - $base}]
        puts [format "${case}_shift_codes = %.4f" $shift]
    }
}
