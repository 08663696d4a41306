namespace eval logic {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc logic::root {} {
    variable root
    return $root
}

# the one line NAME = N of a simulation's output
proc logic::count {text name what} {
    set matches [regexp -all -inline -line "^[regsub -all {\W} $name {\\&}] = (.*)\$" $text]
    if {![llength $matches]} {
        error "$what printed no $name"
    }
    if {[llength $matches] > 2} {
        error "$what printed $name more than once"
    }
    set word [string trim [lindex $matches 1]]
    if {![string is digit -strict $word]} {
        error "$what: $name '$word' is not a count"
    }
    return [scan $word %d]
}

proc logic::compile {output sources {flags {}}} {
    set command [list iverilog -g2012 {*}$flags -o $output {*}$sources]
    if {[catch {exec -ignorestderr {*}$command 2>@1} message]} {
        error "iverilog failed for $output: $message"
    }
}

# vvp exits non-zero on $fatal, which voids the run
proc logic::simulate {vvp log plusargs} {
    set status [catch {exec vvp -n $vvp {*}$plusargs > $log 2>@1} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "[file tail $vvp] [join $plusargs] failed: [string trim [string range $text end-2000 end]]"
    }
    return $text
}
