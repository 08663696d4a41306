source [file join [file dirname [file normalize [info script]]] measure.tcl]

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

proc simulate {folder deck} {
    file mkdir $folder
    spill [file join $folder run.sp] $deck
    set log [file join $folder run.log]
    if {[catch {exec -ignorestderr ngspice -b run.sp > $log 2>@1} message] && ![string match *CHILDSTATUS* $::errorCode] } {
        error "ngspice did not run: $message"
    }
    set text [slurp $log]
    if {[regexp -line {^.*(Error|error:|simulation\(s\) aborted|Timestep too small).*$} $text line]} {
        error "ngspice failed in $folder: [string trim $line]"
    }
}

measure::main {
    set root [measure::root]
    set folder $env(SIGNOFF_DIR)
    set header [slurp $env(SIGNOFF_HEADER)]
    set cells [slurp $env(SIGNOFF_NETLIST)]
    set top [deck_body [file join $root circuit tsen_top.spice]]
    set front [deck_body [file join $root benches frontend.inc]]
    set measure [deck_body [file join $root benches ratio.sp]]
    set counts {}
    foreach end {high low} {
        set deck "* tsen front-end ratio, resistors and capacitors $end\n"
        append deck [passive_header $header $end] \n $cells \n $top \n $front \n $measure \n .end \n
        set place [file join $folder $end]
        set previous [pwd]
        file mkdir $place
        cd $place
        simulate $place $deck
        cd $previous
        dict set counts $end [dict get [measure::front_count $place] count]
        puts [format "count_%s = %.4f" $end [dict get $counts $end]]
    }
    puts [format "shift_codes = %.4f" [expr {abs([dict get $counts high] - [dict get $counts low])}]]
}
