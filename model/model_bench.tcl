set here [file dirname [file normalize [info script]]]
set shared [file join [file dirname $here] scripts]
source [file join $shared measure.tcl]
source [file join $shared deck.tcl]
source [file join $here model_fit.tcl]

proc figure {name value {format %.4f}} {
    puts [format "%s = $format" $name $value]
}

measure::main {
    set root [measure::root]
    set folder $env(SIGNOFF_DIR)
    set temp [measure::number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]
    set vdd [measure::number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    set vvp [file join $root build tsen_ctrl.vvp]
    if {![file exists $vvp]} {
        error "no $vvp for the transistor conversion (make rtl builds it)"
    }
    set header [slurp $env(SIGNOFF_HEADER)]
    set cells [slurp $env(SIGNOFF_NETLIST)]
    set top [deck_body [file join $root circuit tsen_top.spice]]

    # Transistor conversion from the settled operating point, beside the block sweeps, since a
    # conversion from power-up takes 60 % longer. ngspice reads the model line of d_cosim in
    # lower case, so a path with capitals would name no file: the controller is copied into the
    # run folder and named from there.
    file mkdir [file join $folder conversion]
    file copy -force $vvp [file join $folder conversion tsen_ctrl.vvp]
    set cosim [string map [list {$ROOT/build/tsen_ctrl.vvp} ./tsen_ctrl.vvp] \
        [slurp [file join $root benches ctrl_cosim.inc]]]
    if {[string first ./tsen_ctrl.vvp $cosim] < 0} {
        error "benches/ctrl_cosim.inc names the controller otherwise than \$ROOT/build/tsen_ctrl.vvp"
    }
    set deck "* tsen conversion for the model\n$header\n$cells\n$top\n$cosim\n"
    append deck [deck_body [file join $root benches convert_settled.sp]] "\n.end\n"
    set conversion [model_fit::launch [file join $folder conversion] $deck]

    set piece [deck_body [file join $root benches model_frontend.inc]]
    # drain-node capacitances at the corner's temperature, which the model takes at every one
    set drains [deck_body [file join $root benches drains.sp]]
    set fits [model_fit::fit_blocks $folder $header $cells $top $piece $temp $vdd $drains]
    set params [dict get $fits params]
    set path [file join $folder model.params]
    model_fit::write_params $path $params "fitted at corner $env(SIGNOFF_CORNER), $temp C, $vdd V, extracted core"
    dict for {name value} [dict get $fits residues] {
        figure residue_$name $value
    }
    dict for {name value} $params {
        puts "fitted $name [format %.6g $value]"
    }

    model_fit::finish $conversion
    set record [measure::read_info [file join $folder conversion conversion.txt] \
        {tstart tdone vdd tclk err count0 count1 count2 count3 count4 count5 count6 count7 count8}]
    set result [measure::read_conversion $record [dict get $record vdd] [dict get $record tclk]]
    if {[dict get $result err]} {
        error "the transistor conversion ended with err, count [dict get $result count]"
    }
    set count [dict get $result count]
    figure count_transistor $count %d
    set phase [measure::start_phase [measure::read_table [file join $folder conversion edges.txt] 3] \
        [measure::rising_edges [file join $folder conversion clock.txt] clk] \
        [dict get $record vdd] [dict get $record tclk]]
    figure start_phase_transistor $phase

    # the front-end ratios of the transistors and of the model, from the same sweeps
    set rows [model_fit::ratio_rows [dict get $fits outputs] $params [dict get $fits records] \
        {-20 -10 0 10 20 30 40 50 60 70 80 90 100 110}]
    set lines [list "# temperature transistors model, front-end ratio at code 16"]
    set deltas {}
    foreach row $rows {
        lappend lines [format "%g %.4f %.4f" {*}$row]
        lappend deltas [expr {abs([lindex $row 2] - [lindex $row 1])}]
    }
    spill [file join $folder ratios.txt] [join $lines \n]\n
    set worst [lindex [lsort -real -decreasing $deltas] 0]
    puts "largest ratio difference at [lindex $rows [lsearch -exact -real $deltas $worst] 0] C"
    figure ratio_delta_codes $worst

    # the equations' own front-end ratio, with no model simulation
    figure predicted_count [model_fit::front_count $params $temp 16]
    set cubic [measure::read_cubic [file join $root data cubic.txt]]
    set temps {-20 -10 0 10 20 30 40 50 60 70 80 90 100 110}
    set estimate [model_fit::trimmed_estimate $params $cubic $temps]
    figure estimate_trim_code [dict get $estimate code] %d
    figure estimate_trimmed_error_c [expr {abs([dict get $estimate worst])}]

    set library [file join $root model model.tcl]
    if {![file exists $library]} {
        error "no model/model.tcl: the model rows can't be judged"
    }
    source $library
    set figures [model_fit::model_figures [file join $folder model] $root $path $temp $count $phase $cubic $temps]
    set lines [list "# temperature residue count error, trimmed code [dict get $figures trim_code]"]
    foreach row [dict get $figures errors] {
        lappend lines [format "%g %g %d %.4f" {*}$row]
    }
    spill [file join $folder trimmed_errors.txt] [join $lines \n]\n
    puts "worst trimmed error at [dict get $figures worst_temp] C, residue [dict get $figures worst_residue]"
    figure start_phase_model [dict get $figures phase_model]
    figure start_residue [dict get $figures residue]
    figure count_model [dict get $figures count_model] %d
    figure count_delta_codes [dict get $figures count_delta_codes] %d
    figure trim_reading_c [dict get $figures trim_reading_c]
    figure trim_step_c [dict get $figures trim_step_c]
    figure trim_code [dict get $figures trim_code] %d
    figure trimmed_error_c [dict get $figures trimmed_error_c]

    # averaged readings of K = 16 after the trim, less the residual offset at 27 C
    set code [dict get $figures trim_code]
    set averaged [model_fit::average_figures [file join $folder model] $root $path $cubic $code $temps]
    set lines [list [format "# temperature residue result error, K 16, trimmed code %d, offset %.4f C" \
        $code [dict get $averaged offset_c]]]
    foreach row [dict get $averaged errors] {
        lappend lines [format "%g %g %d %.4f" {*}$row]
    }
    spill [file join $folder trimmed_errors_avg.txt] [join $lines \n]\n
    puts [format "worst averaged error at %g C, residue %g: %+.4f C" [dict get $averaged worst_temp] \
        [dict get $averaged worst_residue] [dict get $averaged worst_error_c]]
    puts "cycles from start to done of an averaged reading at code $code, residue 0"
    dict for {temp row} [dict get $averaged cycles] {
        puts [format "  %g C: %s" $temp [join [lmap {k cycles} $row {format "K %d %d" $k $cycles}] ", "]]
    }
    figure offset_result [dict get $averaged offset_result] %d
    figure offset_c [dict get $averaged offset_c]
    figure trimmed_error_avg_c [dict get $averaged trimmed_error_avg_c]
}
