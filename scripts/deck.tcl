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
    set text [slurp $log]
    if {[regexp -line {^.*(Error|error:|simulation\(s\) aborted|Timestep too small|no such command|is not available).*$} $text line]} {
        error "ngspice failed in $folder: [string trim $line]"
    }
    if {$failed} {
        error "ngspice failed in $folder: $message"
    }
}

# type, width and length of one device of an own subcircuit in a netlist
proc device_size {cells block name} {
    set start [string first ".subckt tsen_$block " $cells]
    if {$start < 0} {
        error "no subcircuit tsen_$block in the netlist"
    }
    set body [string range $cells $start [string first ".ends" $cells $start]]
    if {![regexp -nocase -line "^$name\\s.*sky130_fd_pr__(\\w+)\\s.*\\mw=(\[0-9.e+-\]+)\\s+l=(\[0-9.e+-\]+)" $body -> type w l]} {
        error "no device $name in tsen_$block"
    }
    return [list $type $w $l]
}

# the corner's header and cells from signoff, and the front end of the ratio bench
proc front_end_parts {root} {
    global env
    return [list [slurp $env(SIGNOFF_HEADER)] [slurp $env(SIGNOFF_NETLIST)] \
        [deck_body [file join $root circuit tsen_top.spice]] \
        [deck_body [file join $root benches frontend.inc]] \
        [deck_body [file join $root benches ratio.sp]]]
}
