package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root model model.tcl]

set model_ideal [file join $root tests cases model_ideal.params]
set model_tt [file join $root tests cases model_tt.params]
set model_cubic [measure::read_cubic [file join $root data cubic.txt]]
set model_scratch [file join [tcltest::temporaryDirectory] model]
set model_build_error ""
if {[catch {model::build $model_scratch $root} model_vvp]} {
    set model_build_error $model_vvp
    set model_vvp [file join $model_scratch tsen_model.vvp]
}

proc model_file {name text} {
    set path [file join $::model_scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# a copy of a parameter file with some values replaced
proc model_variant {name base changes} {
    set params [model::read_params $base]
    foreach {key value} $changes {
        dict set params $key $value
    }
    return [model::write_params [file join $::model_scratch $name] $params]
}

proc model_ideal_text {} {
    set handle [open $::model_ideal r]
    set text [read $handle]
    close $handle
    return $text
}

proc model_mean_reading {params temp code} {
    set counts [model::continuous $::model_vvp $params $temp $code 16]
    return [measure::cubic_eval $::model_cubic [model::mean $counts]]
}

test model-build {the model, the controller and the driver compile} -body {
    set model_build_error
} -result {}

# parameter files, refused by Tcl

test params-read {every key reads back as a number} -body {
    set params [model::read_params $model_ideal]
    list [dict size $params] [dict get $params a_p] [dict get $params cap]
} -result {28 0.8984375 4.5e-11}

test params-missing-file {a missing file is refused} -body {
    model::read_params [file join $model_scratch absent.params]
} -returnCodes error -match glob -result {no parameter file at *absent.params}

test params-garbled {values that are not finite decimal numbers are refused} -body {
    set refused {}
    foreach value {0.4.1 4e-1x abc 0x10 Inf NaN 1e999 .} {
        set path [model_file garbled.params [string map [list "vref_r 0.4" "vref_r $value"] [model_ideal_text]]]
        lappend refused [catch {model::read_params $path}]
    }
    set refused
} -result {1 1 1 1 1 1 1 1}

test params-garbled-message {the refusal names the key and the value} -body {
    model::read_params [model_file garbled.params [string map {"vref_r 0.4" "vref_r 0.4.1"} [model_ideal_text]]]
} -returnCodes error -match glob -result {*garbled.params:*: vref_r is not a finite number: '0.4.1'}

test params-missing-key {a missing key is refused} -body {
    model::read_params [model_file missing.params [string map {"cap 45e-12\n" ""} [model_ideal_text]]]
} -returnCodes error -match glob -result {*missing.params has no cap}

test params-unknown-key {an unknown key is refused} -body {
    model::read_params [model_file unknown.params "[model_ideal_text]c_total 45e-12\n"]
} -returnCodes error -match glob -result {*unknown.params:*: unknown key c_total}

test params-repeated-key {a repeated key is refused} -body {
    model::read_params [model_file repeated.params "[model_ideal_text]g_p 0.01\n"]
} -returnCodes error -match glob -result {*repeated.params:*: g_p given twice}

test params-third-word {a line of three words is refused} -body {
    model::read_params [model_file third.params [string map {"g_v 0" "g_v 0 # none"} [model_ideal_text]]]
} -returnCodes error -match glob -result {*third.params:*: 'key value' expected*}

test params-comments {comment lines, blank lines and indentation are read} -body {
    set path [model_file comments.params "  # leading comment\n\n[string map {"td_fall 0" "   td_fall   1.5E-8  "} [model_ideal_text]]\n\n"]
    dict get [model::read_params $path] td_fall
} -result 1.5e-8

# parameter files, refused by the compiled model

proc model_vvp_refusal {path} {
    set job [list [list convert 27 16 0]]
    if {[catch {model::simulate $::model_vvp $path $job} message]} {
        return [regexp -inline {tsen_model: [^\n]*} $message]
    }
    return "accepted"
}

test vvp-missing-file {the model refuses a missing file} -body {
    model_vvp_refusal [file join $model_scratch absent.params]
} -match glob -result {{tsen_model: no parameter file at *absent.params}}

test vvp-garbled {the model refuses values that are not finite decimal numbers} -body {
    set refused {}
    foreach value {0.4.1 4e-1x abc 0x10 Inf NaN 1e999 .} {
        set path [model_file garbled.params [string map [list "vref_r 0.4" "vref_r $value"] [model_ideal_text]]]
        lappend refused [string match {*vref_r is not a finite number*} [model_vvp_refusal $path]]
    }
    set refused
} -result {1 1 1 1 1 1 1 1}

test vvp-missing-key {the model refuses a missing key} -body {
    model_vvp_refusal [model_file missing.params [string map {"cap 45e-12\n" ""} [model_ideal_text]]]
} -match glob -result {{tsen_model: *missing.params has no cap}}

test vvp-unknown-key {the model refuses an unknown key} -body {
    model_vvp_refusal [model_file unknown.params "[model_ideal_text]c_total 45e-12\n"]
} -match glob -result {{tsen_model: *unknown.params:*: unknown key c_total}}

test vvp-repeated-key {the model refuses a repeated key} -body {
    model_vvp_refusal [model_file repeated.params "[model_ideal_text]g_p 0.01\n"]
} -match glob -result {{tsen_model: *repeated.params:*: g_p given twice}}

test vvp-no-plusarg {the model refuses to run without +params} -body {
    set jobs [model_file jobs.txt "convert 27 16 0\n"]
    list [catch {exec -ignorestderr vvp -n $model_vvp +jobs=$jobs 2>@1} message] \
        [regexp -inline {tsen_model: [^\n]*} $message]
} -result {1 {{tsen_model: no parameter file, give +params=PATH}}}

# the ideal part: 256 Iptat / Ivbe = 230, charge ramp 0.5111 V, one code 2.222 mV

test ideal-count {the ideal part counts 230 at every residue and temperature} -body {
    set counts {}
    foreach {temp residue} {27 0 27 0.375 27 0.75 -20 0.5 110 0.25} {
        lappend counts [dict get [model::convert $model_vvp $model_ideal $temp 16 $residue] count]
    }
    set counts
} -result {230 230 230 230 230}

test ideal-convert-record {a conversion gives count, err, cycles and its start phase} -body {
    set record [model::convert $model_vvp $model_ideal 27 16 0]
    set phase [dict get $record phase]
    list [lsort [dict keys $record]] [dict get $record err] [expr {[dict get $record cycles] > 256 + 230}] \
        [expr {$phase > 0 && $phase <= 1}]
} -result {{count cycles err phase} 0 1 1}

# the residue delays the PREDISCHARGE trip by its share of a period, so the phase to the next
# clock edge falls by as much, modulo one period
test ideal-residue-phase {the start phase moves back by the residue} -body {
    set found {}
    set first [dict get [model::convert $model_vvp $model_ideal 27 16 0] phase]
    foreach residue {0.25 0.6} {
        set phase [dict get [model::convert $model_vvp $model_ideal 27 16 $residue] phase]
        set wanted [expr {$first - $residue + ($first - $residue <= 0 ? 1 : 0)}]
        lappend found [expr {abs($phase - $wanted) < 0.01}]
    }
    set found
} -result {1 1}

test ideal-ramp {CHARGE lifts vc by 256 Tclk Iptat / C from just below vref} -body {
    set record [lindex [model::run $model_vvp $model_ideal {{convert 27 16 0.5}}] 0 0]
    set ramp [expr {256 * 100e-9 * 0.8984375e-6 / 45e-12}]
    set code [expr {100e-9 * 1e-6 / 45e-12}]
    set top [dict get $record vc_fall]
    list [expr {abs($top - [dict get $record vc_rise] - $ramp) < 1e-6}] \
        [expr {$top < 0.4 + $ramp && $top > 0.4 + $ramp - 3 * $code}]
} -result {1 1}

test ideal-vref {CHARGE starts just below the trip level of the temperature} -body {
    # vref = 0.4 + 1 mV/K * 50 K at 77 C
    set path [model_variant vref.params $model_ideal {vref_tc 1e-3}]
    set record [lindex [model::run $model_vvp $path {{convert 77 16 0}}] 0 0]
    set start [dict get $record vc_rise]
    expr {$start < 0.45 && $start > 0.45 - 3 * 100e-9 * 1e-6 / 45e-12}
} -result 1

test ideal-charge-edges {CHARGE runs 256 periods from a rising clock edge} -body {
    set record [lindex [model::run $model_vvp $model_ideal {{convert 27 16 0}}] 0 0]
    set rise [dict get $record charge_rise]
    list [expr {fmod($rise, 100.0)}] [expr {[dict get $record charge_fall] - $rise}]
} -result {50.0 25600.0}

test ideal-continuous-carry {continuous conversions take 256 + N + 1 cycles} -body {
    set records [lindex [model::run $model_vvp $model_ideal {{continuous 27 16 3}}] 0]
    lmap record [lrange $records 1 end] {dict get $record cycles}
} -result {487 487}

test ideal-fraction {the mean of 16 continuous counts resolves a quarter code} -body {
    # a_p set for 256 Iptat / Ivbe = 230.25
    set path [model_variant quarter.params $model_ideal {a_p 0.899414062500}]
    set counts [model::continuous $model_vvp $path 27 16 16]
    list [lsort -unique $counts] [expr {abs([model::mean $counts] - 230.25) <= 1.0 / 16}]
} -result {{230 231} 1}

test ideal-drain-nodes {the drain nodes scale the mean count by (C + C_nout) / (C + C_ptat)} -body {
    # 230.25 with no drain node; 1 % of C on ptat alone gives 230.25 / 1.01 = 227.97
    set path [model_variant drains.params $model_ideal {a_p 0.899414062500 c_ptat 0.45e-12}]
    set counts [model::continuous $model_vvp $path 27 16 16]
    expr {abs([model::mean $counts] - 230.25 / 1.01) <= 1.0 / 16}
} -result 1

test ideal-fraction-single {single conversions across one code of residue give both neighbours} -body {
    set path [model_variant quarter.params $model_ideal {a_p 0.899414062500}]
    set jobs {}
    for {set k 0} {$k < 8} {incr k} {
        lappend jobs [list convert 27 16 [expr {$k / 8.0}]]
    }
    set counts {}
    foreach records [model::run $model_vvp $path $jobs] {
        lappend counts [dict get [lindex $records 0] count]
    }
    lsort -unique $counts
} -result {230 231}

test residue-even {residues k/64 end one code up in the share given by the ratio's fraction} -body {
    # an even sweep of the start across one code gives the upper count to a share of the
    # conversions equal to the fraction of the front-end ratio
    set jobs {}
    for {set k 0} {$k < 64} {incr k} {
        lappend jobs [list convert -20 16 [expr {$k / 64.0}]]
    }
    set ratio [model::front_ratio [model::read_params $model_tt] -20 16]
    set upper 0
    foreach records [model::run $model_vvp $model_tt $jobs] {
        if {[dict get [lindex $records 0] count] == int(ceil($ratio))} {
            incr upper
        }
    }
    expr {abs($upper - 64 * ($ratio - floor($ratio))) <= 1.0}
} -result 1

test ideal-code {a larger code selects fewer R2 segments and lowers N} -body {
    set found {}
    foreach {code ratio} {20 225.4 12 234.6} {
        set mean [model::mean [model::continuous $model_vvp $model_ideal 27 $code 16]]
        lappend found [expr {abs($mean - $ratio) <= 1.0 / 16}]
    }
    set found
} -result {1 1}

# CHARGE starts some 5 mV below vref, where the front-end ratio does not
# look, which moves the count by about g * 5 mV * N = 0.06 code. A wrong sign
# of g moves it by 6 codes.
test ideal-gp {the PTAT current falls with vc above vref} -body {
    set path [model_variant gp.params $model_ideal {g_p 0.05}]
    # charge: dv/dt = a (1 - g v), a = Iptat / C, for 25.6 us
    set a [expr {0.8984375e-6 / 45e-12}]
    set top [expr {(1 - exp(-0.05 * $a * 25.6e-6)) / 0.05}]
    set ratio [expr {$top * 45e-12 / 1e-6 / 100e-9}]
    set mean [model::mean [model::continuous $model_vvp $path 27 16 16]]
    list [format %.2f $ratio] [expr {abs($mean - $ratio) < 0.15}]
} -result {227.09 1}

test ideal-gv {the VBE/R current rises with vc above vref} -body {
    set path [model_variant gv.params $model_ideal {g_v 0.05}]
    # discharge: dv/dt = -b (1 + g v), b = Ivbe / C, from the top of the ramp
    set top [expr {256 * 100e-9 * 0.8984375e-6 / 45e-12}]
    set ratio [expr {log(1 + 0.05 * $top) / 0.05 * 45e-12 / 1e-6 / 100e-9}]
    set mean [model::mean [model::continuous $model_vvp $path 27 16 16]]
    list [format %.2f $ratio] [expr {abs($mean - $ratio) < 0.15}]
} -result {227.11 1}

test ideal-delays {comparator delays lengthen the conversion but cancel in the count} -body {
    set path [model_variant delays.params $model_ideal {td_rise 250e-9 td_fall 170e-9}]
    set found {}
    foreach residue {0 0.5} {
        set plain [model::convert $model_vvp $model_ideal 27 16 $residue]
        set slow [model::convert $model_vvp $path 27 16 $residue]
        lappend found [dict get $slow count] [expr {[dict get $slow cycles] > [dict get $plain cycles]}]
    }
    set found
} -result {230 1 230 1}

test ideal-err {a count past 511 ends in err, which continuous mode refuses} -body {
    set path [model_variant slow.params $model_ideal {a_v 0.4}]
    list [dict get [model::convert $model_vvp $path 27 16 0] err] \
        [catch {model::continuous $model_vvp $path 27 16 2} message] $message
} -match glob -result {1 1 {*ended in err*}}

# the driver's output

test parse-good {a complete record parses} -body {
    set output "conversion 0 0 count 229 err 0 cycles 733 charge 150.000 25750.000 vc 0.395 0.883 phase 0.412500\nend 1\n"
    dict get [lindex [model::parse $output {1}] 0 0] count
} -result 229

test parse-stray-line {a line the library can't read is refused} -body {
    set output "conversion 0 0 count 229 err 0 cycles 733 charge 150.000 25750.000 vc 0.395 0.883 phase 0.412500\nwarning: x\nend 1\n"
    model::parse $output {1}
} -returnCodes error -match glob -result {*unreadable line: 'warning: x'}

test parse-missing-result {a missing conversion or a missing end is refused} -body {
    set one "conversion 0 0 count 229 err 0 cycles 733 charge 150.000 25750.000 vc 0.395 0.883 phase 0.412500\n"
    list [catch {model::parse "${one}end 1\n" {2}} first] $first \
        [catch {model::parse $one {1}} second] $second
} -result {1 {job 0 gave 1 conversions, 2 expected} 1 {the model stopped before its end line}}

test parse-average {an averaged reading gathers its single counts} -body {
    set output "single 0 0 count 230 cycles 728\nsingle 0 1 count 229 cycles 486\naverage 0 2 result 14688 err 0 cycles 1214 phase 0.004250\nend 1\n"
    set record [lindex [model::parse $output {{average 2}}] 0]
    list [dict get $record result] [dict get $record counts] [dict get $record cycles]
} -result {14688 {230 229} 1214}

test parse-average-malformed {a malformed averaged reading is refused} -body {
    set singles "single 0 0 count 230 cycles 728\nsingle 0 1 count 229 cycles 486\n"
    set good "average 0 2 result 14688 err 0 cycles 1214 phase 0.004250\n"
    set found {}
    foreach output [list \
            "${singles}average 0 2 result 14688 err 0 cycles\nend 1\n" \
            "${singles}average 0 2 result -14688 err 0 cycles 1214 phase 0.004250\nend 1\n" \
            "${singles}average 0 4 result 14688 err 0 cycles 1214 phase 0.004250\nend 1\n" \
            "single 0 0 count 230 cycles 728\n${good}end 1\n" \
            "single 0 1 count 229 cycles 486\nsingle 0 0 count 230 cycles 728\n${good}end 1\n" \
            "${singles}single 0 2 count 229 cycles 486\n${good}end 1\n" \
            "${singles}${good}${good}end 1\n" \
            "${singles}end 1\n" \
            "${singles}${good}"] {
        if {[catch {model::parse $output {{average 2}}} message]} {
            lappend found [lindex [split $message :] 0]
        } else {
            lappend found accepted
        }
    }
    set found
} -result {{the model printed an unreadable line} {the model printed an unreadable line} {the model printed an averaged reading out of order} {job 0 gave 1 single counts, 2 expected} {the model printed a single count out of order} {the model printed a single count out of order} {the model printed an averaged reading out of order} {job 0 gave no averaged reading} {the model stopped before its end line}}

test parse-average-kind {averaged and single records are refused for the other kinds of job} -body {
    set conversion "conversion 0 0 count 229 err 0 cycles 733 charge 150.000 25750.000 vc 0.395 0.883 phase 0.412500\n"
    list [catch {model::parse "${conversion}end 1\n" {{average 1}}} first] $first \
        [catch {model::parse "single 0 0 count 229 cycles 733\nend 1\n" {1}} second] $second
} -result {1 {the model printed a conversion out of order: 'conversion 0 0 count 229 err 0 cycles 733 charge 150.000 25750.000 vc 0.395 0.883 phase 0.412500'} 1 {the model printed a single count out of order: 'single 0 0 count 229 cycles 733'}}

test average-job-refused {an averaged job of another K or outside the residue range is refused} -body {
    set found {}
    foreach job {{average 27 16 8 0} {average 27 16 16 1.0} {average 27 16 16} {average 27 16 x 0}} {
        lappend found [catch {model::simulate $model_vvp $model_ideal [list $job]}]
    }
    set found
} -result {1 1 1 1}

test average-line-refused {the driver refuses an averaged job of four words or another K} -body {
    set found {}
    foreach line {"average 27 16 16" "average 27 16 8 0" "average 27 16 16 0 x"} {
        set jobs [model_file jobs.txt "$line\n"]
        catch {exec -ignorestderr vvp -n $model_vvp +params=$model_ideal +jobs=$jobs 2>@1} message
        lappend found [regexp {tsen_model_tb: [^\n]*jobs.txt:1:} $message]
    }
    set found
} -result {1 1 1}

test ideal-average {an averaged reading of the ideal part reads 230 at every K} -body {
    set found {}
    foreach k {1 4 16 64} {
        set record [model::average $model_vvp $model_ideal 27 16 $k 0.5]
        lappend found [dict get $record result] [llength [dict get $record counts]] [dict get $record err]
    }
    set found
} -result {14720 1 0 14720 4 0 14720 16 0 14720 64 0}

test ideal-average-cycles {an averaged reading takes the first conversion and 256 + N + 1 cycles for each further one} -body {
    set first [dict get [model::convert $model_vvp $model_ideal 27 16 0] cycles]
    set cycles [model::average_cycles $model_vvp $model_ideal 16 {27} {1 4 16}]
    list [expr {[dict get $cycles 27 1] == $first}] \
        [expr {[dict get $cycles 27 4] - $first}] [expr {[dict get $cycles 27 16] - $first}]
} -result {1 1461 7305}

test ideal-average-err {a count past 511 ends the run with err and leaves result at reset} -body {
    set path [model_variant slow.params $model_ideal {a_v 0.4}]
    set record [model::average $model_vvp $path 27 16 16 0]
    list [dict get $record err] [dict get $record result] [dict get $record counts] \
        [catch {model::mean_count $record "the reading"} message] $message
} -result {1 0 511 1 {the reading ended in err (count 511)}}

test trimmed-error-avg-ideal {the averaged error is cubic(result / 64) - offset - T, signed, at each temperature and residue} -body {
    # reading = count - 256, so 230 reads -26 C
    set cubic {0.0 128.0 0.0 0.0}
    set result [model::trimmed_error_avg $model_vvp $model_ideal $cubic 16 -0.5 {-20 -30} {0 0.5}]
    list [dict get $result worst] [dict get $result error] [dict get $result temp] \
        [lmap row [dict get $result errors] {lindex $row 2}] [lmap row [dict get $result errors] {lindex $row 3}]
} -result {5.5 -5.5 -20 {14720 14720 14720 14720} {-5.5 -5.5 4.5 4.5}}

test offset-ideal {the residual offset is the averaged reading at 27 C less 27 C} -body {
    set cubic {0.0 128.0 0.0 0.0}
    set offset [model::offset $model_vvp $model_ideal $cubic 16]
    list [dict get $offset offset] [dict get $offset result]
} -result {-53.0 14720}

# the typical part

test tt-counts {the typical part reproduces the transistor counts within 0.5 code} -body {
    set found {}
    foreach {temp count} {-20 171.2958 27 229.0974 110 382.8637} {
        set mean [model::mean [model::continuous $model_vvp $model_tt $temp 16 16]]
        lappend found [expr {abs($mean - $count) < 0.5}]
    }
    set found
} -result {1 1 1}

# The hot and cold parts are the typical part with a_v scaled by 0.982 and
# 1.0183, which makes them read about +3 C and -3 C at 27 C before the trim.
foreach {name factor sign} {hot 0.982 1 cold 1.0183 -1} {
    test trim-$name "a part reading [expr {$sign > 0 ? {+3} : {-3}}] C is trimmed nearer 27 C" -body {
        set params [model::read_params $model_tt]
        set path [model_variant $name.params $model_tt [list a_v [expr {[dict get $params a_v] * $factor}]]]
        set trim [model::trim $model_vvp $path $model_cubic]
        set before [expr {[dict get $trim reading] - 27}]
        set after [expr {[model_mean_reading $path 27 [dict get $trim code]] - 27}]
        list [expr {abs($before - 3 * $sign) < 0.25}] \
            [expr {$sign * ([dict get $trim code] - 16) > 0}] \
            [expr {abs($after) < abs($before)}] \
            [expr {abs($after) <= [dict get $trim step]}]
    } -result {1 1 1 1}
}

test trim-code {the trim code rounds the reading in steps and clamps to 0..31} -body {
    list [model::trim_code 27.3 0.78] [model::trim_code 28.6 0.78] [model::trim_code 24.6 0.78] \
        [model::trim_code 67 0.78] [model::trim_code -13 0.78]
} -result {16 18 13 31 0}

test trim-step-sign {a step that is not positive is refused} -body {
    model::trim_code 27 -0.78
} -returnCodes error -match glob -result {the trim step*not positive}

# picking the worst

test worst-first {the worst error is found first in the list} -body {
    model::worst {{-20 0.0 172 0.71} {110 0.5 383 0.11}}
} -result {-20 0.0 172 0.71}

test worst-last {the worst error is found last in the list} -body {
    model::worst {{110 0.5 383 0.11} {-20 0.0 172 0.71}}
} -result {-20 0.0 172 0.71}

test trimmed-error-ideal {the trimmed error is |cubic(count) - T| at each temperature and residue} -body {
    # reading = count - 256, so 230 reads -26 C
    set cubic {0.0 128.0 0.0 0.0}
    set found {}
    foreach temps {{-20 -26 -30} {-30 -26 -20}} {
        set result [model::trimmed_error $model_vvp $model_ideal $cubic 16 $temps {0 0.5}]
        lappend found [dict get $result worst] [dict get $result temp] [llength [dict get $result errors]]
    }
    set found
} -result {6.0 -20 6 6.0 -20 6}

# The sum of K counts telescopes: each conversion starts where the last ended, so the sum lies
# within one code of K times the front-end ratio. With flat outputs that bound is exact.
proc model_sum_deviations {path} {
    set params [model::read_params $path]
    set jobs {}
    foreach temp {-20 110} {
        foreach k {1 4 16 64} {
            foreach residue {0 0.5} {
                lappend jobs [list average $temp 16 $k $residue]
            }
        }
    }
    set rows {}
    foreach job $jobs record [model::run $::model_vvp $path $jobs] {
        lassign $job kind temp code k residue
        set counts [dict get $record counts]
        set sum [tcl::mathop::+ {*}$counts]
        lappend rows [list $temp $k [llength $counts] [expr {$sum - $k * [model::front_ratio $params $temp 16]}] \
            [expr {[dict get $record result] == $sum * 64 / $k}]]
    }
    return $rows
}

test average-sum-flat {with flat outputs the K counts lie within one code of K times the front-end ratio} -body {
    set path [model_variant flat.params $model_tt {g_p 0 g_v 0}]
    set failed {}
    foreach row [model_sum_deviations $path] {
        lassign $row temp k number deviation exact
        if {$number != $k || abs($deviation) >= 1.0 || !$exact} {
            lappend failed $row
        }
    }
    set failed
} -result {}

# Continuous conversions start below vref by the comparator delay and the synchroniser,
# (td_fall + 3 Tclk) Ivbe / C at most, where g_p and g_v move the ratio by about
# (g_p + g_v) times that depth: 0.007 code a conversion at -20 C, which the sum gathers K times.
test average-sum-tt {the K counts of the typical part lie within one code of K times the front-end ratio, less the start below vref} -body {
    set params [model::read_params $model_tt]
    set failed {}
    foreach row [model_sum_deviations $model_tt] {
        lassign $row temp k number deviation exact
        set bias [model::bias $params $temp 16]
        set depth [expr {([dict get $params td_fall] + 3 * 100e-9) * [dict get $bias ivbe] / [dict get $params cap]}]
        set shift [expr {([dict get $params g_p] + [dict get $params g_v]) * $depth * [model::front_ratio $params $temp 16]}]
        if {$number != $k || abs($deviation) >= 1.0 + $k * $shift || !$exact} {
            lappend failed $row
        }
    }
    set failed
} -result {}

test average-result {result is the sum of the K counts times 64 / K} -body {
    set found {}
    foreach k {1 4 16 64} {
        set record [model::average $model_vvp $model_tt -20 16 $k 0.25]
        set sum [tcl::mathop::+ {*}[dict get $record counts]]
        lappend found [expr {[dict get $record result] == $sum * 64 / $k}]
    }
    set found
} -result {1 1 1 1}

# The datasheet's trim in averaged mode on the hot and cold parts: the code from the mean of 16
# counts at code 16, then a reading of K = 16 at that code gives the residual offset. A reading
# at another start residue, less the offset, then lies well within one trim step of 27 C.
foreach {name factor sign} {hot 0.982 1 cold 1.0183 -1} {
    test offset-$name "the offset leaves a part reading [expr {$sign > 0 ? {+3} : {-3}}] C within a quarter step of 27 C" -body {
        set params [model::read_params $model_tt]
        set path [model_variant $name.params $model_tt [list a_v [expr {[dict get $params a_v] * $factor}]]]
        set trim [model::trim $model_vvp $path $model_cubic]
        set code [dict get $trim code]
        set offset [dict get [model::offset $model_vvp $path $model_cubic $code] offset]
        set step [dict get $trim step]
        set residuals {}
        foreach residue {0.25 0.75} {
            set mean [model::mean_count [model::average $model_vvp $path 27 $code 16 $residue] "the reading"]
            lappend residuals [expr {[measure::cubic_eval $model_cubic $mean] - $offset - 27}]
        }
        list [expr {$sign * ($code - 16) > 0}] [expr {abs($offset) <= $step / 2 + 0.1}] \
            [lmap residual $residuals {expr {abs($residual) < $step / 4}}]
    } -result {1 1 {1 1}}
}
