source [file join [file dirname [file normalize [info script]]] logic.tcl]

proc run {model} {
    set root [logic::root]
    set build [file join $root build logic]
    file delete -force $build
    file mkdir $build
    set ctrl [file join $root rtl tsen_ctrl.sv]
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set reset_tb [file join $root tests ctrl tsen_ctrl_reset_tb.sv]
    set include [list -I [file join $root tests ctrl]]

    # builds
    set bench [file join $build tsen_logic_tb.vvp]
    logic::compile $bench [list $model $ctrl [file join $root tests logic tsen_logic_tb.sv]] $include
    set reset_rtl [file join $build tsen_ctrl_reset_tb.vvp]
    logic::compile $reset_rtl [list $ctrl $reset_tb] $include
    # own gate netlist, since the current bench reads the one under build/ meanwhile
    exec tclsh [file join $root scripts ctrl_gates.tcl] $build
    set reset_gates [file join $build tsen_ctrl_gates_reset_tb.vvp]
    logic::compile $reset_gates [list [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] \
        [file join $build tsen_ctrl_gates.v] $reset_tb] \
        [concat $include {-DFUNCTIONAL -DUNIT_DELAY=#1}]

    # controller around the model
    set failures 0
    foreach {name set} {
        nominal nominal
        averaging nominal
        settings nominal
        run_err nominal
        alert nominal
        run_reset nominal
        count_top count_top
        precharge_timeout precharge_timeout
        predischarge_timeout predischarge_timeout
        count_limit count_limit
    } {
        set params [file join $root tests cases logic_$set.params]
        set text [logic::simulate $bench [file join $build $name.log] [list +params=$params +case=$name]]
        set found [logic::count $text failures $name]
        puts "$name: $found failures"
        incr failures $found
    }

    # reset test, RTL and gates
    set unknowns 0
    foreach {name vvp} [list reset_rtl $reset_rtl reset_gates $reset_gates] {
        set text [logic::simulate $vvp [file join $build $name.log] {}]
        set found [logic::count $text failures $name]
        set unknown [logic::count $text reset_unknowns $name]
        puts "$name: $found failures, $unknown unknown outputs"
        incr failures $found
        incr unknowns $unknown
    }

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

set model [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join [logic::root] model tsen_model.sv]}]
if {[catch {run $model} message]} {
    puts stderr "logic_bench.tcl: $message"
    exit 1
}
