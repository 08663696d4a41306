package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root scripts deck.tcl]

test netlists-generated {the committed netlists are what the generators type out now} -body {
    set folder [file join [tcltest::temporaryDirectory] netlists]
    file delete -force $folder
    foreach script {tsen_r2.tcl tsen_cap.tcl} {
        exec tclsh [file join $root circuit $script] $folder
    }
    set paths [lsort [glob -directory $folder */*.spice]]
    set differ {}
    foreach path $paths {
        set name [string range $path [string length $folder/] end]
        set committed [file join $root $name]
        if {![file exists $committed] || [slurp $committed] ne [slurp $path]} {
            lappend differ $name
        }
    }
    list [llength $paths] $differ
} -result {2 {}}

# a source in a block would fail its LVS once drawn. XSPICE models (a) and lines (o, u, y)
# are ideal switches, gains and delays too
test netlists-no-source {the product netlists hold no source, switch, delay or XSPICE model} -body {
    set found {}
    foreach path [lsort [glob -directory [file join $root circuit] *.spice]] {
        foreach line [split [slurp $path] \n] {
            if {[regexp -nocase {^\s*[vieftghbswaouy]\S*\s} $line]} {
                lappend found "[file tail $path]: $line"
            }
        }
    }
    set found
} -result {}

# the loop bench wires the blocks itself, so that it can break fb between them
test netlists-loop-wiring {the loop bench wires the blocks as tsen_top does, but for fb at the amplifier} -body {
    set top [regsub -all {\mvss\M} [slurp [file join $root circuit tsen_top.spice]] 0]
    set bench [slurp [file join $root benches loop.sp]]
    set wanted [lsort [regexp -all -inline -line {^(?:x|cwire_)\S* .*$} $top]]
    set found [lsort [regexp -all -inline -line {^(?:x|cwire_)\S* .*$} $bench]]
    set found [lmap line $found { regsub { fb_amp } $line { fb } }]
    set missing {}
    foreach line $wanted {
        if {[lsearch -exact $found $line] < 0} { lappend missing $line }
    }
    set extra {}
    foreach line $found {
        if {[lsearch -exact $wanted $line] < 0} { lappend extra $line }
    }
    list [llength $wanted] $missing $extra [regexp -all -line {^vinject fb_amp fb } $bench]
} -result {16 {} {} 1}
