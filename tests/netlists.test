package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root scripts deck.tcl]

test netlists-generated {the committed netlists are what the generators type out now} -body {
    set folder [file join [tcltest::temporaryDirectory] netlists]
    file delete -force $folder
    foreach script {tsen_vbe.tcl tsen_cap.tcl} {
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
} -result {4 {}}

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
