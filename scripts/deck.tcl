# building and running ngspice decks from a command bench

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the corner's models with both passives moved to one end
proc passive_header {text end} {
    set replaced 0
    incr replaced [regsub -all {parameters_res_(nom|high|low)\.spice} $text "parameters_res_$end.spice" text]
    incr replaced [regsub -all {parameters_cap_(nom|high|low)\.spice} $text "parameters_cap_$end.spice" text]
    incr replaced [regsub -all {res_(typical|high|low)__cap_(typical|high|low)} $text "res_${end}__cap_$end" text]
    if {$replaced < 4} {
        error "the header names the passive corner in $replaced places, 4 expected"
    }
    return $text
}

# deck text with its title, comments and includes taken out
# a deck's text with one passage replaced, which must stand in it exactly once
proc replace_once {name text old new} {
    set at [string first $old $text]
    if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
        error "$name holds \"[lindex [split $old \n] 0]\" other than once"
    }
    return [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
}

proc deck_body {path} {
    set lines {}
    foreach line [lrange [split [slurp $path] \n] 1 end] {
        if {[regexp -nocase {^\s*(\.include|\.end\s*$|\*)} $line]} {
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# runs the deck in its own folder and fails on any ngspice error
proc simulate {folder deck} {
    file mkdir $folder
    spill [file join $folder run.sp] $deck
    set log [file join $folder run.log]
    set previous [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp > $log 2>@1} message]
    cd $previous
    ngspice_verdict $folder $failed $message
}

# fails on any ngspice error in a run folder's log, or on a run that exited badly
proc ngspice_verdict {folder failed message} {
    set text [slurp [file join $folder run.log]]
    if {[regexp -line {^.*(Error|error:|simulation\(s\) aborted|Timestep too small|no such command|is not available).*$} $text line]} {
        error "ngspice failed in $folder: [string trim $line]"
    }
    if {$failed} {
        error "ngspice failed in $folder: $message"
    }
}

# control lines that add volts to a device's own delvto, which alter would otherwise replace,
# and the line that puts the saved value back
proc delvto_shift {device volts saved} {
    set apply "let nominal = @$device\[delvto\]\nlet shifted = nominal + $volts\n"
    append apply "set $saved = \"\$&nominal\"\nset shifted = \"\$&shifted\"\n"
    append apply "alter $device delvto = \$shifted\n"
    return [list $apply "alter $device delvto = \$$saved\n"]
}

# MOS devices of an own subcircuit: name, drain, gate, source, bulk, type, w and l
proc block_devices {cells block} {
    set start [string first ".subckt tsen_$block " $cells]
    if {$start < 0} {
        error "no subcircuit tsen_$block in the netlist"
    }
    set body [string range $cells $start [string first ".ends" $cells $start]]
    regsub -all {\n\+} $body " " body
    set devices {}
    foreach line [split $body \n] {
        if {![regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet\w*)\s+(.*)$} $line \
                -> name drain gate source bulk type rest]} {
            continue
        }
        set size [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $rest] {
            dict set size [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $size $key] || ![string is double -strict [dict get $size $key]]} {
                error "$name in tsen_$block has no plain $key"
            }
        }
        lappend devices [list [string tolower $name] [string tolower $drain] [string tolower $gate] \
            [string tolower $source] [string tolower $bulk] $type [dict get $size w] [dict get $size l]]
    }
    return $devices
}

# The fingers of a device, as name, type, w and l: NAME itself or NAME_0, NAME_1 and so on.
# A netlist that names its devices otherwise (an extraction) is searched for devices on the
# schematic fingers' nets, of their type and length.
proc device_fingers {cells block name {schematic ""}} {
    set name [string tolower $name]
    set fingers {}
    foreach device [block_devices $cells $block] {
        set found [lindex $device 0]
        if {$found eq $name || ([string first $name $found] == 0
                && [regexp {^_[0-9]+$} [string range $found [string length $name] end]])} {
            lappend fingers [list $found {*}[lrange $device 5 7]]
        }
    }
    if {[llength $fingers] > 0} {
        return $fingers
    }
    if {$schematic eq ""} {
        error "no device $name in tsen_$block"
    }
    set drawn [device_fingers $schematic $block $name]
    set wanted {}
    foreach device [block_devices $schematic $block] {
        if {[lsearch -exact -index 0 $drawn [lindex $device 0]] >= 0} {
            lassign $device - drain gate source - type - l
            lappend wanted [list $type $gate [lsort [list $drain $source]] $l]
        }
    }
    foreach device [block_devices $cells $block] {
        lassign $device found drain gate source - type w l
        foreach signature $wanted {
            lassign $signature want_type want_gate want_ends want_l
            if {$type eq $want_type && $gate eq $want_gate && [lsort [list $drain $source]] eq $want_ends
                    && abs($l - $want_l) <= 0.01 * $want_l} {
                lappend fingers [list $found $type $w $l]
                break
            }
        }
    }
    if {[llength $fingers] == 0} {
        error "no device $name in tsen_$block, by name or on its nets"
    }

    # a finger lost to another net, or a stray device on these, would shift the share unseen
    set width 0.0
    foreach finger $fingers {
        set width [expr {$width + [lindex $finger 2]}]
    }
    set drawn_width 0.0
    foreach finger $drawn {
        set drawn_width [expr {$drawn_width + [lindex $finger 2]}]
    }
    if {abs($width - $drawn_width) > 0.01 * $drawn_width} {
        error "$name in tsen_$block is [format %g $width] um wide on its nets, [format %g $drawn_width] um in the schematic"
    }
    return $fingers
}

# the cells that signoff gives, and the schematic of every block of the top level that it
# does not give (a block configuration lists its one block)
proc top_cells {root netlist} {
    set cells $netlist
    foreach {- name} [regexp -all -inline -line {^\.include\s+(tsen_\w+)\.spice\s*$} \
            [slurp [file join $root circuit tsen_top.spice]]] {
        if {![regexp -nocase -line "^\\.subckt\\s+$name\\s" $netlist]} {
            append cells \n [slurp [file join $root circuit $name.spice]]
        }
    }
    return $cells
}

# the corner's header and cells from signoff, and the front end of the ratio bench
proc front_end_parts {root} {
    global env
    return [list [slurp $env(SIGNOFF_HEADER)] [top_cells $root [slurp $env(SIGNOFF_NETLIST)]] \
        [deck_body [file join $root circuit tsen_top.spice]] \
        [deck_body [file join $root benches frontend.inc]] \
        [deck_body [file join $root benches ratio.sp]]]
}
