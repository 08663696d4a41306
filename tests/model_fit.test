package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]
source [file join $root model model_fit.tcl]

proc scratch {name text} {
    set path [file join [tcltest::temporaryDirectory] $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set temps {-20 -10 0 10 20 27 30 40 50 60 70 80 90 100 110}

# a parameter set near the typical corner's
set typical {
    vbe1_r 0.677 vg0 1.10 eta 6.1 rho 1.05 vos_core -0.57e-3 rseg_r 3157 tc1 4.7e-4 tc2 1.14e-6
    r1_segments 19 r2_segments 211 a_p 1.003 a_p_tc -2.7e-6 a_p_tc2 0 a_p_tc3 0 a_v 1.0002 a_v_tc -2.6e-6 a_v_tc2 0
    a_v_tc3 0 vamp 3e-6
    g_p 2.07e-3 g_v 1.2e-3 cap 45.52e-12 c_ptat 33e-15 c_nout 35e-15 vref_r 0.4252 vref_tc -5.8e-4
    td_rise 128e-9 td_fall 167e-9
}

# fits

test fit-vbe1 {the VBE1 law is recovered from its own points} -body {
    set points [lmap temp $temps {list $temp [model_fit::vbe1 $typical $temp]}]
    set fit [model_fit::fit_vbe1 $points]
    list [close_to [dict get $fit vbe1_r] 0.677 1e-9] [close_to [dict get $fit vg0] 1.10 1e-9] \
        [close_to [dict get $fit eta] 6.1 1e-7] [expr {abs([dict get $fit residue_mv]) < 1e-6}]
} -result {1 1 1 1}

test fit-vbe1-residue {a point off the law shows in the residue, in mV and with its sign} -body {
    set points [lmap temp $temps {list $temp [model_fit::vbe1 $typical $temp]}]
    lset points 3 1 [expr {[lindex $points 3 1] + 2e-3}]
    set fit [model_fit::fit_vbe1 $points]
    expr {[dict get $fit residue_mv] < -1.0 && [dict get $fit residue_mv] > -2.0}
} -result 1

test fit-dvbe {rho and the core offset are recovered} -body {
    set points [lmap temp $temps {list $temp [model_fit::dvbe $typical $temp]}]
    set fit [model_fit::fit_dvbe $points]
    list [close_to [dict get $fit rho] 1.05 1e-9] [close_to [dict get $fit vos_core] -0.57e-3 1e-6]
} -result {1 1}

test fit-segment {a segment's resistance and both coefficients are recovered} -body {
    set points [lmap temp $temps {list $temp [model_fit::segment $typical $temp]}]
    set fit [model_fit::fit_segment $points]
    list [close_to [dict get $fit rseg_r] 3157 1e-12] [close_to [dict get $fit tc1] 4.7e-4 1e-9] \
        [close_to [dict get $fit tc2] 1.14e-6 1e-7]
} -result {1 1 1}

test fit-line {vref and its slope are recovered} -body {
    set points [lmap temp $temps {list $temp [model_fit::vref $typical $temp]}]
    set fit [model_fit::fit_line $points]
    list [close_to [dict get $fit value] 0.4252 1e-12] [close_to [dict get $fit slope] -5.8e-4 1e-9]
} -result {1 1}

# sweeps of the two output currents made from the equations themselves
proc output_sweeps {params sign} {
    global temps
    set sweeps {}
    foreach temp $temps {
        set trip [model_fit::vref $params $temp]
        set levels {}
        foreach vc {0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9} {
            lassign [model_fit::currents $params $temp 16 $vc] ptat sink
            lappend levels [list $vc [expr {$sign < 0 ? $ptat : -$sink}]]
        }
        if {$sign < 0} {
            set base [model_fit::ptat_base $params $temp]
        } else {
            set base [model_fit::sink_base $params $temp 16]
        }
        lappend sweeps [list $temp $base $trip $levels]
    }
    return $sweeps
}

test fit-ptat-output {a_p, both gain coefficients and g_p are recovered from the PTAT output} -body {
    set params [dict replace $typical a_p_tc 3e-4 a_p_tc2 2e-7 a_p_tc3 4e-9 g_p 5e-3]
    set fit [model_fit::fit_output [output_sweeps $params -1] -1]
    list [close_to [dict get $fit a] 1.003 1e-9] [close_to [dict get $fit a_tc] 3e-4 1e-6] \
        [close_to [dict get $fit a_tc2] 2e-7 1e-5] [close_to [dict get $fit a_tc3] 4e-9 1e-4] \
        [close_to [dict get $fit g] 5e-3 1e-6] [expr {abs([dict get $fit residue_pct]) < 1e-6}]
} -result {1 1 1 1 1 1}

test fit-output-curvature {a gain that bends with temperature is not taken for a straight one} -body {
    set params [dict replace $typical a_p_tc2 -3e-7]
    set fit [model_fit::fit_output [output_sweeps $params -1] -1]
    list [close_to [dict get $fit a_tc2] -3e-7 1e-5] [close_to [dict get $fit a_tc] -2.7e-6 1e-4] \
        [expr {abs([dict get $fit a_tc3]) < 1e-13}]
} -result {1 1 1}

test fit-output-three-temperatures {a gain swept at three temperatures is refused} -body {
    model_fit::fit_output [lrange [output_sweeps $typical -1] 0 2] -1
} -returnCodes error -result {the output is swept at 3 temperatures, 4 or more needed}

test fit-sink-output {a_v, both gain coefficients and g_v are recovered from the sink} -body {
    set params [dict replace $typical a_v_tc -2e-4 a_v_tc2 1e-7 a_v_tc3 -3e-9 g_v 4e-3]
    set fit [model_fit::fit_output [output_sweeps $params 1] 1]
    list [close_to [dict get $fit a] 1.0002 1e-9] [close_to [dict get $fit a_tc] -2e-4 1e-6] \
        [close_to [dict get $fit a_tc2] 1e-7 1e-5] [close_to [dict get $fit a_tc3] -3e-9 1e-4] \
        [close_to [dict get $fit g] 4e-3 1e-6]
} -result {1 1 1 1 1}

test fit-output-one-level {a temperature with one level in the ramp is refused} -body {
    model_fit::fit_output {{27 1e-6 0.42 {{0.45 1e-6}}}} -1
} -returnCodes error -result {the output at 27 C has 1 levels, 2 or more needed}

test least-squares-short {fewer points than coefficients are refused} -body {
    model_fit::least_squares {{1.0 2.0 3.0 4.0}}
} -returnCodes error -result {1 points can't fix 3 coefficients}

test least-squares-ragged {a row of the wrong length is refused} -body {
    model_fit::least_squares {{1.0 2.0 3.0} {1.0 2.0}}
} -returnCodes error -result {a fit row holds 2 values, 3 expected}

test least-squares-zero {a regressor that is zero everywhere is refused} -body {
    model_fit::least_squares {{1.0 0.0 3.0} {2.0 0.0 4.0}}
} -returnCodes error -result {regressor 1 is zero at every point}

# worst of several

test worst-negative-last {the larger magnitude wins when it comes last} -body {
    model_fit::worst {0.5 -3.0}
} -result -3.0

test worst-negative-first {the larger magnitude wins when it comes first} -body {
    model_fit::worst {-3.0 0.5}
} -result -3.0

test worst-positive-both {a positive worst is found in either order} -body {
    list [model_fit::worst {2.0 -1.5}] [model_fit::worst {-1.5 2.0}]
} -result {2.0 2.0}

test worst-empty {no values are refused} -body {
    model_fit::worst {}
} -returnCodes error -result {no values to compare}

# sweep files
# a staircase as wrdata writes it: each level held for 30 us after a step of 1 us, with a sample
# at both ends of the hold and one midway through each step
proc stairs {levels values} {
    set rows {}
    set time 0.0
    set previous {}
    foreach level $levels value $values {
        if {$previous ne ""} {
            lappend rows [format "%g %g %g" [expr {$time + 0.5e-6}] [expr {($previous + $level) / 2}] $value]
            set time [expr {$time + 1e-6}]
        }
        lappend rows [format "%g %g %g" $time $level $value]
        set time [expr {$time + 29e-6}]
        lappend rows [format "%g %g %g" $time $level $value]
        set previous $level
    }
    return [join $rows \n]\n
}

set five {0.35 0.4 0.45 0.5 0.55}

test sweep-read {a staircase at the expected levels is read at the end of each hold} -body {
    set path [scratch sweep_good.txt [stairs $five {9.1e-07 9.0e-07 8.9e-07 8.8e-07 8.7e-07}]]
    lmap row [model_fit::read_sweep $path $five] {format "%.2f %.2e" {*}$row}
} -result {{0.35 9.10e-07} {0.40 9.00e-07} {0.45 8.90e-07} {0.50 8.80e-07} {0.55 8.70e-07}}

test sweep-missing {a missing sweep file is refused} -body {
    model_fit::read_sweep [file join [tcltest::temporaryDirectory] no_such_sweep.txt] $five
} -returnCodes error -match glob -result {no sweep at *no_such_sweep.txt}

test sweep-garbled-number {a value that is no number is refused} -body {
    set path [scratch sweep_nan.txt " 0 3.5e-01  9.1e-07 \n 3e-5 3.5e-01  nan \n"]
    model_fit::read_sweep $path $five
} -returnCodes error -match glob -result {*'nan' is not a finite number}

test sweep-garbled-columns {a row of two columns is refused} -body {
    set path [scratch sweep_narrow.txt " 3.5e-01  9.1e-07 \n 4.0e-01  9.0e-07 \n"]
    model_fit::read_sweep $path $five
} -returnCodes error -match glob -result {*time, level and value expected, found '3.5e-01  9.1e-07'}

test sweep-short {a staircase cut short is refused} -body {
    set path [scratch sweep_short.txt [stairs {0.35 0.4 0.45 0.5 0.55 0.6} {1e-6 1e-6 1e-6 1e-6 1e-6 1e-6}]]
    model_fit::read_sweep $path {0.35 0.4 0.45 0.5 0.55 0.6 0.65}
} -returnCodes error -match glob -result {*holds 6 levels, 7 expected}

test sweep-levels {a staircase at other levels is refused} -body {
    set path [scratch sweep_levels.txt [stairs {0.35 0.45 0.5 0.55 0.6} {1e-6 1e-6 1e-6 1e-6 1e-6}]]
    model_fit::read_sweep $path {0.35 0.4 0.5 0.55 0.6}
} -returnCodes error -match glob -result {*has a row at 0.45 V where 0.4 V is expected}

test sweep-levels-listed {the levels of the staircase run from 0.3 to 1.4 V} -body {
    set levels [model_fit::sweep_levels]
    list [llength $levels] [format %.2f [lindex $levels 0]] [format %.2f [lindex $levels end]]
} -result {12 0.30 1.40}

test staircase-points {each level is held 30 us and reached in 1 us} -body {
    set stairs [model_fit::staircase]
    list [lrange [dict get $stairs points] 0 5] [format %.6g [dict get $stairs end]]
} -result {{0 0.3 3e-05 0.3 3.1e-05 0.4} 0.00036}

test record-read {a record as ngspice prints it is read} -body {
    set path [scratch record_good.txt "ve1 = 6.770620000000e-01\ncap = 4.552e-11\n"]
    model_fit::read_record $path {ve1 cap}
} -result {ve1 0.677062 cap 4.552e-11}

test record-missing-key {a record without a wanted key is refused} -body {
    set path [scratch record_short.txt "ve1 = 6.770620000000e-01\n"]
    model_fit::read_record $path {ve1 cap}
} -returnCodes error -match glob -result {*has no cap}

test record-garbled {a line that is not name = value is refused} -body {
    set path [scratch record_garbled.txt "ve1 = 6.77e-01\nError: no such vector cap\n"]
    model_fit::read_record $path {ve1 cap}
} -returnCodes error -match glob -result {*name = value expected, found 'Error: no such vector cap'}

test record-repeated {a key given twice is refused} -body {
    set path [scratch record_twice.txt "ve1 = 6.77e-01\nve1 = 6.78e-01\n"]
    model_fit::read_record $path {ve1}
} -returnCodes error -match glob -result {*gives ve1 twice}

test record-file-missing {a missing record is refused} -body {
    model_fit::read_record [file join [tcltest::temporaryDirectory] no_such_record.txt] {ve1}
} -returnCodes error -match glob -result {no record at *}

# parameter file

test params-written {every key of the contract is written once and reads back} -body {
    set path [file join [tcltest::temporaryDirectory] written.params]
    model_fit::write_params $path $typical "typical"
    set info [measure::read_info $path $model_fit::keys]
    list [dict size $info] [dict get $info r2_segments] [format %.3e [dict get $info td_fall]]
} -result {28 211.0 1.670e-07}

test params-missing {a missing key is refused} -body {
    model_fit::write_params [file join [tcltest::temporaryDirectory] short.params] \
        [dict remove $typical g_v] "short"
} -returnCodes error -result {no fitted value for g_v}

test params-not-finite {a value that is not finite is refused} -body {
    model_fit::write_params [file join [tcltest::temporaryDirectory] infinite.params] \
        [dict replace $typical cap Inf] "infinite"
} -returnCodes error -result {cap: 'Inf' is not a finite number}

# equations

test front-count-flat {with flat outputs the ratio is 256 Iptat / Ivbe} -body {
    set params [dict replace $typical g_p 0 g_v 0]
    lassign [model_fit::currents $params 60 16 0.5] ptat sink
    close_to [model_fit::front_count $params 60 16] [expr {-256 * $ptat / $sink}] 1e-6
} -result 1

test front-count-code {a larger code lowers the count by one R2 segment in 211} -body {
    set params [dict replace $typical g_p 0 g_v 0]
    close_to [model_fit::front_count $params 27 17] [expr {[model_fit::front_count $params 27 16] * 210 / 211.0}] 1e-6
} -result 1

test trimmed-worst-order {the trimmed error names its worst temperature in either order} -body {
    set cubic [measure::read_cubic [file join $root data cubic.txt]]
    set forward [model_fit::trimmed_estimate $typical $cubic {-20 110}]
    set backward [model_fit::trimmed_estimate $typical $cubic {110 -20}]
    list [expr {[dict get $forward worst] == [dict get $backward worst]}] \
        [expr {[dict get $forward temp] == [dict get $backward temp]}]
} -result {1 1}

test delay-ramp {the ramp crosses vref at the times the delays are taken from} -body {
    set ramp [model_fit::delay_ramp 0.42 20e3 22e3]
    set points [dict get $ramp points]
    set table {}
    foreach {t v} $points {
        lappend table [list $t $v]
    }
    list [format %.4f [measure::interpolate $table [dict get $ramp up]]] \
        [format %.4f [measure::interpolate $table [dict get $ramp down]]]
} -result {0.4200 0.4200}

test delay-early {a comparator that switched before vc crossed vref is refused} -body {
    set folder [file join [tcltest::temporaryDirectory] delay_early]
    file mkdir $folder
    spill [file join $folder delay.txt] "comp_rise = 1.0e-06\ncomp_fall = 3.0e-05\n"
    model_fit::read_delay $folder [model_fit::delay_ramp 0.42 20e3 22e3]
} -returnCodes error -match glob -result {comp switched before vc crossed vref*}

# the model's rows, through a stand-in for the contract's library in an interpreter of its own

set standin [interp create]
$standin eval [list set root $root]
$standin eval {
    source [file join $root scripts measure.tcl]
    source [file join $root model model_fit.tcl]
    namespace eval model {}
    proc model::build {folder root} {
        return [file join $folder tsen_model.vvp]
    }
    # a stand-in whose PREDISCHARGE trip lies 0.7 periods before a clock edge at residue 0
    proc model::convert {vvp params temp code residue} {
        set ::converted [list $vvp $params $temp $code [format %.4f $residue]]
        set phase [expr {0.7 - $residue}]
        if {$phase <= 0} {
            set phase [expr {$phase + 1}]
        }
        return [dict create count 227 err 0 cycles 733 phase $phase]
    }
    proc model::trim {vvp params cubic} {
        return [dict create code 17 reading 27.6 step 0.79]
    }
    proc model::trimmed_error {vvp params cubic code temps residues} {
        set ::trimmed [list $code $temps $residues]
        return [dict create worst -1.25 temp 110 residue 0.375 errors {}]
    }
}

test model-figures {the rows come from the library's conversion, trim and trimmed error} -body {
    $standin eval {
        set figures [model_fit::model_figures /run/model /root /run/model.params 27.0 229 0.45 {0 1 0 0} {-20 110}]
        list [dict get $figures count_model] [dict get $figures count_delta_codes] [dict get $figures trim_code] \
            [dict get $figures trimmed_error_c] $::converted $::trimmed
    }
} -result {227 2 17 1.25 {/run/model/tsen_model.vvp /run/model.params 27.0 16 0.2500} {17 {-20 110} {0.0 0.125 0.25 0.375 0.5 0.625 0.75 0.875}}}

test model-figures-phase-wraps {a transistor phase later than the model's wraps the residue into 0 to 1} -body {
    $standin eval {
        set figures [model_fit::model_figures /run/model /root /run/model.params 27.0 229 0.9 {0 1 0 0} {-20 110}]
        list [lindex $::converted 4] [format %.3f [dict get $figures phase_model]]
    }
} -result {0.8000 0.900}

test model-figures-phase-bad {a start phase outside 0 to 1 period is refused} -body {
    $standin eval {
        model_fit::model_figures /run/model /root /run/model.params 27.0 229 1.3 {0 1 0 0} {-20 110}
    }
} -returnCodes error -result {start phase 1.3000 is not in 0 to 1 periods}

test model-figures-above {a model count above the transistor count gives the same delta} -body {
    $standin eval {
        dict get [model_fit::model_figures /run/model /root /run/model.params 27.0 225 0.45 {0 1 0 0} {-20 110}] count_delta_codes
    }
} -result 2

test model-figures-err {a model conversion that ends in err is refused} -body {
    $standin eval {
        proc model::convert {vvp params temp code residue} {
            return [dict create count 511 err 1 cycles 1023 phase 0.5]
        }
        model_fit::model_figures /run/model /root /run/model.params 27.0 229 0.45 {0 1 0 0} {-20 110}
    }
} -returnCodes error -result {the model's conversion at 27.0 C ended with err}

test model-figures-phase-stuck {a model whose phase does not follow its residue is refused} -body {
    $standin eval {
        proc model::convert {vvp params temp code residue} {
            return [dict create count 229 err 0 cycles 733 phase 0.7]
        }
        model_fit::model_figures /run/model /root /run/model.params 27.0 229 0.45 {0 1 0 0} {-20 110}
    }
} -returnCodes error -match glob -result {the model's start phase 0.7 at residue 0.2500 misses 0.4500}

test average-figures {the averaged rows take the trim code, the offset and the residues k/8} -body {
    $standin eval {
        proc model::offset {vvp params cubic code} {
            set ::offset [list $vvp $code]
            return [dict create offset -0.21 reading 26.79 result 14650]
        }
        proc model::trimmed_error_avg {vvp params cubic code offset temps residues} {
            set ::averaged [list $code $offset $temps $residues]
            return [dict create worst 0.31 error -0.31 temp 110 residue 0.5 errors {{110 0.5 24500 -0.31}}]
        }
        proc model::average_cycles {vvp params code temps ks} {
            return [dict create -20 {1 709} 110 {1 836}]
        }
        set figures [model_fit::average_figures /run/model /root /run/model.params {0 1 0 0} 17 {-20 110}]
        list [dict get $figures offset_c] [dict get $figures trimmed_error_avg_c] [dict get $figures worst_error_c] \
            [dict get $figures worst_temp] [dict get $figures cycles] $::offset $::averaged
    }
} -result {-0.21 0.31 -0.31 110 {-20 {1 709} 110 {1 836}} {/run/model/tsen_model.vvp 17} {17 -0.21 {-20 110} {0.0 0.125 0.25 0.375 0.5 0.625 0.75 0.875}}}

interp delete $standin

test ratio-rows {the transistors' ratio comes from the sweeps, the model's from the equations} -body {
    set folder [file join [tcltest::temporaryDirectory] ratio_rows]
    file mkdir $folder
    set levels [model_fit::sweep_levels]
    # flat sweeps of 1 uA charge and 0.8 uA discharge read 320 at any vref and capacitance
    spill [file join $folder charge_27.txt] [stairs $levels [lmap vc $levels {expr 1e-6}]]
    spill [file join $folder discharge_27.txt] [stairs $levels [lmap vc $levels {expr -0.8e-6}]]
    set records [dict create 27 [dict create vref 0.42 cap 45e-12]]
    set row [lindex [model_fit::ratio_rows $folder $typical $records {27}] 0]
    list [lindex $row 0] [format %.3f [lindex $row 1]] \
        [expr {abs([lindex $row 2] - [model_fit::front_count $typical 27 16]) < 1e-9}]
} -result {27 320.000 1}

test ratio-rows-missing {a temperature without its sweeps fails} -body {
    set folder [file join [tcltest::temporaryDirectory] ratio_rows]
    model_fit::ratio_rows $folder $typical [dict create 30 [dict create vref 0.42 cap 45e-12]] {30}
} -returnCodes error -match glob -result {no sweep at *charge_30.txt}
