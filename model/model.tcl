source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

namespace eval model {
    variable keys {
        vbe1_r vg0 eta rho vos_core rseg_r tc1 tc2 r1_segments r2_segments
        a_p a_p_tc a_p_tc2 a_p_tc3 a_v a_v_tc a_v_tc2 a_v_tc3 vamp g_p g_v cap vref_r vref_tc
        td_rise td_fall
    }
    variable tclk 100e-9
    variable k_over_q 8.617333262e-5
    variable t_ref 300.15
    variable runs 0
}

# Tcl's own test would also pass hex, Inf and NaN, which tsen_model.sv refuses.
proc model::finite {word} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $word]} {
        return 0
    }
    if {[catch {expr {double($word)}} value]} {
        return 0
    }
    return [expr {$value - $value == 0.0}]
}

proc model::read_params {path} {
    variable keys
    if {![file isfile $path] || ![file readable $path]} {
        error "no parameter file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set params [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[llength $words] != 2} {
            error "$path:$line_number: 'key value' expected, found '[string trim $line]'"
        }
        lassign $words key value
        if {$key ni $keys} {
            error "$path:$line_number: unknown key $key"
        }
        if {[dict exists $params $key]} {
            error "$path:$line_number: $key given twice"
        }
        if {![finite $value]} {
            error "$path:$line_number: $key is not a finite number: '$value'"
        }
        dict set params $key [expr {double($value)}]
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "$path has no $key"
        }
    }

    dict with params {
        if {$cap <= 0 || $rseg_r <= 0 || $r1_segments <= 0 || $r2_segments <= 15} {
            error "$path: cap, rseg_r and r1_segments must be positive, r2_segments above 15"
        }
        if {$rho <= 0 || $td_rise < 0 || $td_fall < 0} {
            error "$path: rho must be positive, td_rise and td_fall not negative"
        }
    }
    return $params
}

proc model::write_params {path params {comments {}}} {
    variable keys
    set handle [open $path w]
    foreach line $comments {
        puts $handle "# $line"
    }
    foreach key $keys {
        puts $handle "$key [dict get $params $key]"
    }
    close $handle
    return $path
}

# the equations of tsen_model.sv: currents at vc = vref and the trip level
proc model::bias {params temp code} {
    variable k_over_q
    variable t_ref
    dict with params {}
    set kelvin [expr {$temp + 273.15}]
    set delta [expr {$kelvin - $t_ref}]
    set vt [expr {$k_over_q * $kelvin}]
    set vbe1 [expr {$vg0 - ($vg0 - $vbe1_r) * $kelvin / $t_ref - ($eta - 1) * $vt * log($kelvin / $t_ref)}]
    set dvbe [expr {$vt * log(8 * $rho) + $vos_core}]
    set rseg [expr {$rseg_r * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]
    set r1 [expr {$r1_segments * $rseg}]
    set r2 [expr {($r2_segments - ($code - 16)) * $rseg}]
    return [dict create \
        iptat [expr {$a_p * (1 + $delta * ($a_p_tc + $delta * ($a_p_tc2 + $delta * $a_p_tc3))) * $dvbe / $r1}] \
        ivbe [expr {$a_v * (1 + $delta * ($a_v_tc + $delta * ($a_v_tc2 + $delta * $a_v_tc3))) * ($vbe1 + $vamp) / $r2}] \
        vref [expr {$vref_r + $vref_tc * $delta}] \
        vbe1 $vbe1 dvbe $dvbe]
}

# The front-end ratio as the tempsweep bench defines it: vc charges from vref for
# 256 cycles, and N is the discharge time back to vref in cycles.
proc model::front_ratio {params temp code} {
    variable tclk
    set bias [bias $params $temp $code]
    set cap [dict get $params cap]
    set g_p [dict get $params g_p]
    set g_v [dict get $params g_v]
    set rate [expr {[dict get $bias iptat] / $cap}]
    set fall [expr {[dict get $bias ivbe] / $cap}]
    set span [expr {256 * $tclk}]
    set top [expr {$rate * $span * [relax [expr {$g_p * $rate * $span}]]}]
    set back [expr {$top / $fall * [log_relax [expr {$g_v * $top}]]}]
    return [expr {$back / $tclk}]
}

proc model::relax {y} {
    if {abs($y) < 1e-4} {
        return [expr {1 - $y / 2 + $y * $y / 6}]
    }
    return [expr {(1 - exp(-$y)) / $y}]
}

proc model::log_relax {z} {
    if {abs($z) < 1e-4} {
        return [expr {1 - $z / 2 + $z * $z / 3}]
    }
    return [expr {log(1 + $z) / $z}]
}

proc model::build {folder root} {
    file mkdir $folder
    set vvp [file join [file normalize $folder] tsen_model.vvp]
    set sources [list \
        [file join $root model tsen_model.sv] \
        [file join $root rtl tsen_ctrl.sv] \
        [file join $root model tsen_model_tb.sv]]
    if {[catch {exec -ignorestderr iverilog -g2012 -o $vvp {*}$sources 2>@1} output]} {
        error "iverilog failed on the model: $output"
    }
    return $vvp
}

# Jobs are {convert temp code residue} or {continuous temp code n}. One vvp run
# takes them all; the result is one list of conversion records a job.
proc model::simulate {vvp params jobs} {
    variable runs
    if {![file isfile $vvp]} {
        error "no compiled model at $vvp"
    }
    set job_path [file join [file dirname $vvp] jobs_[pid]_[incr runs].txt]
    set handle [open $job_path w]
    set expected {}
    foreach job $jobs {
        if {[llength $job] != 4} {
            error "a job is kind, temperature, code and value, found '$job'"
        }
        lassign $job kind temp code value
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "trim code '$code' is not 0 to 31"
        }
        foreach word [list $temp $value] {
            if {![finite $word]} {
                error "'$word' in job '$job' is not a finite number"
            }
        }
        switch -- $kind {
            convert {
                if {$value < 0 || $value >= 1} {
                    error "residue $value is not in 0 to 1"
                }
                lappend expected 1
            }
            continuous {
                if {![string is integer -strict $value] || $value < 1} {
                    error "continuous mode needs a number of conversions, found '$value'"
                }
                lappend expected $value
            }
            default {
                error "unknown job '$kind'"
            }
        }
        puts $handle "$kind $temp $code $value"
    }
    close $handle

    set status [catch {
        exec -ignorestderr vvp -n $vvp +params=[file normalize $params] +jobs=$job_path 2>@1
    } output]
    file delete $job_path
    if {$status} {
        error "the model run failed: [string trim $output]"
    }
    return [parse $output $expected]
}

proc model::parse {output expected} {
    set pattern {^conversion (\d+) (\d+) count (\d+) err ([01]) cycles (\d+) charge (-?[0-9.]+) (-?[0-9.]+) vc (-?[0-9.]+) (-?[0-9.]+) phase (-?[0-9.]+)$}
    set results [lrepeat [llength $expected] {}]
    set ended ""
    foreach line [split [string trim $output] \n] {
        if {[regexp $pattern $line -> job index count err cycles rise fall vc_rise vc_fall phase]} {
            if {$ended ne "" || $job >= [llength $expected] || $index != [llength [lindex $results $job]]} {
                error "the model printed a conversion out of order: '$line'"
            }
            lset results $job end+1 [dict create count $count err $err cycles $cycles \
                charge_rise $rise charge_fall $fall vc_rise $vc_rise vc_fall $vc_fall phase $phase]
        } elseif {[regexp {^end (\d+)$} $line -> ended]} {
            continue
        } else {
            error "the model printed an unreadable line: '$line'"
        }
    }
    if {$ended eq ""} {
        error "the model stopped before its end line"
    }
    if {$ended != [llength $expected]} {
        error "the model ended after $ended of [llength $expected] jobs"
    }
    foreach records $results number $expected job [range [llength $expected]] {
        if {[llength $records] != $number} {
            error "job $job gave [llength $records] conversions, $number expected"
        }
    }
    return $results
}

proc model::range {n} {
    set values {}
    for {set i 0} {$i < $n} {incr i} {
        lappend values $i
    }
    return $values
}

proc model::run {vvp params jobs} {
    read_params $params
    return [simulate $vvp $params $jobs]
}

proc model::convert {vvp params temp code residue} {
    set record [lindex [run $vvp $params [list [list convert $temp $code $residue]]] 0 0]
    return [dict filter $record key count err cycles phase]
}

proc model::counts {records what} {
    set counts {}
    foreach record $records {
        if {[dict get $record err]} {
            error "$what ended in err (count [dict get $record count])"
        }
        lappend counts [dict get $record count]
    }
    return $counts
}

proc model::continuous {vvp params temp code n} {
    set records [lindex [run $vvp $params [list [list continuous $temp $code $n]]] 0]
    return [counts $records "a continuous conversion at $temp C, code $code"]
}

proc model::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc model::trim_code {reading step} {
    if {$step <= 0} {
        error "the trim step [format %.4f $step] C is not positive"
    }
    set code [expr {16 + round(($reading - 27.0) / $step)}]
    return [expr {max(0, min(31, $code))}]
}

# the datasheet's one-point trim: readings are means of 16 continuous counts at 27 C
proc model::trim {vvp params cubic} {
    set codes {16 12 20}
    set jobs {}
    foreach code $codes {
        lappend jobs [list continuous 27 $code 16]
    }
    set readings [dict create]
    foreach code $codes records [run $vvp $params $jobs] {
        set counts [counts $records "a trim conversion at code $code"]
        dict set readings $code [measure::cubic_eval $cubic [mean $counts]]
    }
    set reading [dict get $readings 16]
    set step [expr {([dict get $readings 12] - [dict get $readings 20]) / 8.0}]
    return [dict create code [trim_code $reading $step] reading $reading step $step]
}

# the entry of {temp residue count error} rows with the largest error; the first wins a tie
proc model::worst {errors} {
    if {[llength $errors] == 0} {
        error "no errors to compare"
    }
    set worst [lindex $errors 0]
    foreach row [lrange $errors 1 end] {
        if {[lindex $row 3] > [lindex $worst 3]} {
            set worst $row
        }
    }
    return $worst
}

proc model::trimmed_error {vvp params cubic code temps residues} {
    set jobs {}
    set places {}
    foreach temp $temps {
        foreach residue $residues {
            lappend jobs [list convert $temp $code $residue]
            lappend places [list $temp $residue]
        }
    }
    set errors {}
    foreach place $places records [run $vvp $params $jobs] {
        lassign $place temp residue
        set count [lindex [counts $records "the conversion at $temp C, residue $residue"] 0]
        set deviation [expr {abs([measure::cubic_eval $cubic $count] - $temp)}]
        lappend errors [list $temp $residue $count $deviation]
    }
    lassign [worst $errors] temp residue count deviation
    return [dict create worst $deviation temp $temp residue $residue errors $errors]
}
