package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root scripts deck.tcl]

# signoff's continuous models take any width and hide a finger that the kit's binned
# standard library refuses, which is the library an integrator loads
test stdlib-top {the analog top solves on the kit's standard library at tt with the core running} -body {
    # plain ngspice expands no $PDK_ROOT, and the copy runs from a scratch folder
    set deck [string map [list {$PDK_ROOT} $::env(PDK_ROOT) ../../circuit/ [file join $root circuit]/] \
        [slurp [file join $root tests cases stdlib_op.sp]]]
    set folder [file join [tcltest::temporaryDirectory] stdlib]
    simulate $folder $deck
    set log [slurp [file join $folder run.log]]
    if {![regexp -line {^ve1 = (\S+)$} $log -> ve1]} {
        error "no ve1 in $folder/run.log"
    }
    list [regexp {could not find a valid modelname} $log] [expr {$ve1 > 0.5 && $ve1 < 0.8}]
} -result {0 1}
