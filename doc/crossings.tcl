# writes doc/crossings.rst from the runs of doc/crossings.sh (make crossings):
# tclsh doc/crossings.tcl FOLDER BENCHES CORNERS > doc/crossings.rst

source [file join [file dirname [info script]] rst.tcl]

# the corners that the crossings file adds, as name and its keys
proc crossed_corners {path} {
    set corners {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend corners $current
    }
    return $corners
}

# each row's name and about, from the file and the files it includes
proc row_abouts {path} {
    set abouts [dict create]
    set inside 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]*)"$} $line -> included]} {
            set abouts [dict merge $abouts [row_abouts $included]]
        } elseif {[string index $line 0] eq "\["} {
            set inside [expr {$line eq {[[spec]]}}]
        } elseif {$inside && [regexp {^(name|about)\s*=\s*"([^"]*)"$} $line -> key value]} {
            set $key $value
            if {$key eq "about"} {
                dict set abouts $name $value
            }
        }
    }
    return $abouts
}

set blocks {
    startup "tsen_core and VBE/R start-up"
    loop "VBE/R amplifier loop (tsen_vamp, tsen_r2)"
    supply "front end (tsen_core, tsen_vamp, tsen_r2, tsen_steer, tsen_cap)"
    rescorner "front end (tsen_core, tsen_vamp, tsen_r2, tsen_steer, tsen_cap)"
    tempsweep "front end (tsen_core, tsen_vamp, tsen_r2, tsen_steer, tsen_cap)"
    convert "whole sensor, with tsen_comp and tsen_ctrl"
}

set preface {.. typed out by doc/crossings.tcl from the runs of make crossings; run that, and edit the script rather than this page

Crossed corners
===============

The locked corners move process, supply, temperature and passives together (slow_cold is ss, 1.62 V, -20 C with high resistors and capacitors, fast_hot is ff, 1.98 V, 110 C with low ones). The specification's ranges also allow them apart. Each block's shortest bench is run once at the crossed corners below, outside CI, and judged by the rows of the specification as at any corner. A row that sets its own temperatures (``at``) runs at those in place of the corner's. The corner given to ``signoff sim`` replaces each row's own list of corners, so function_typical, which the locked file holds at tt alone, is judged at the crossed corners too.

}

proc page {folder benches corners} {
    set config tests/cases/crossings.toml
    set abouts [row_abouts $config]
    set text $::preface

    append text ".. list-table:: Corners\n   :header-rows: 1\n\n"
    append text [row {corner process "supply (V)" "temperature (C)" "resistors and capacitors"}]
    set described {}
    foreach corner [crossed_corners $config] {
        foreach key {name process vdd temp res cap} {
            if {![dict exists $corner $key]} {
                error "$config: a corner has no $key"
            }
        }
        if {[dict get $corner res] ne [dict get $corner cap]} {
            error "$config: [dict get $corner name] has resistors and capacitors apart"
        }
        lappend described [dict get $corner name]
        append text [row [list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] \
            [dict get $corner temp] [dict get $corner res]]]
    }
    if {[lsort $described] ne [lsort $corners]} {
        error "$config adds the corners $described, the runs are at $corners"
    }

    append text "\n.. list-table:: Benches\n   :header-rows: 1\n\n"
    append text [row {bench "blocks it covers"}]
    foreach bench $benches {
        if {![dict exists $::blocks $bench]} {
            error "no blocks are named for the bench $bench"
        }
        append text [row [list $bench [dict get $::blocks $bench]]]
    }

    set results ""
    set netlists {}
    set dates {}
    set failed {}
    set missed {}
    set unjudged {}
    foreach bench $benches {
        foreach corner $corners {
            set run [file join $folder $bench.$corner]
            set log [slurp $run.log]
            lappend dates [clock format [file mtime $run.log] -format %Y-%m-%d -gmt 1]
            if {[regexp -line {^Not a sign-off\. (.*); runs in } $log -> words]} {
                lappend netlists $words
            }
            set table [file join $run spec table.md]
            if {![file readable $table]} {
                lappend failed "$bench at $corner"
                append results [row [list $bench $corner "" "" "" "" "no result, the run failed"]]
                continue
            }
            # rows by name from the values, in the order of the table's lines
            set names {}
            foreach line [lrange [split [string trim [slurp [file join $run spec values.csv]]] \n] 1 end] {
                set name [lindex [split $line ,] 0]
                if {[lsearch -exact $names $name] < 0} {
                    lappend names $name
                }
            }
            set lines [lrange [split [string trim [slurp $table]] \n] 2 end]
            if {[llength $lines] != [llength $names]} {
                error "$table holds [llength $lines] rows, its values [llength $names]"
            }
            set found 0
            foreach line $lines name $names {
                set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
                if {[llength $cells] != 8} {
                    error "$table: unreadable line '$line'"
                }
                lassign $cells about limit worst unit where least greatest status
                if {![dict exists $abouts $name] || [dict get $abouts $name] ne $about} {
                    error "$table: the line taken for $name reads '$about'"
                }
                append results [row [list $bench $corner $name "$limit $unit" "$worst $unit" $where $status]]
                if {[string match missed* $status]} {
                    lappend missed "$name at $corner ($worst $unit, $where)"
                } elseif {![string match met* $status]} {
                    lappend unjudged "$name at $corner ($status)"
                }
                incr found
            }
            if {$found == 0} {
                lappend failed "$bench at $corner"
                append results [row [list $bench $corner "" "" "" "" "no row judged"]]
            }
        }
    }

    set dates [lsort -unique $dates]
    set netlists [lsort -unique $netlists]
    append text "\nThe figures come from ``make crossings``, which runs ``signoff sim tests/cases/crossings.toml BENCH --corner CORNER`` for each bench and crossed corner, on [join $dates { and }]. "
    if {[llength $netlists] == 1} {
        append text "The netlists simulated were, in the words of signoff: [lindex $netlists 0]. "
    } else {
        append text "The netlists simulated differed between runs, in the words of signoff: [join $netlists {, then }]. "
    }
    append text "[core_view $netlists] "
    append text "Each line gives the worst figure of a row over the conditions of one bench at one corner.\n\n"
    if {[llength $failed] > 0} {
        append text "These runs gave no result: [join $failed {, }].\n\n"
    }
    if {[llength $unjudged] > 0} {
        append text "Rows neither met nor missed: [join $unjudged {, }].\n\n"
    }
    if {[llength $missed] > 0} {
        append text "Rows missed: [join $missed {, }]. Their causes, where known, are kept in Design failures.\n\n"
    } elseif {[llength $failed] == 0 && [llength $unjudged] == 0} {
        append text "Every row is met at every crossed corner.\n\n"
    }

    append text ".. list-table:: Results\n   :header-rows: 1\n\n"
    append text [row {bench corner row limit worst where status}]
    append text $results
    return $text
}

if {[llength $argv] != 3} {
    puts stderr "crossings.tcl: give the run folder, the benches and the corners"
    exit 1
}
if {[catch {page {*}$argv} text]} {
    puts stderr "crossings.tcl: $text"
    exit 1
}
puts -nonewline $text
