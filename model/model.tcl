source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

namespace eval model {
    variable keys {
        vbe1_r vg0 eta rho vos_core rseg_r tc1 tc2 r1_segments r2_segments
        a_p a_p_tc a_p_tc2 a_p_tc3 a_v a_v_tc a_v_tc2 a_v_tc3 vamp g_p g_v cap c_ptat c_nout vref_r vref_tc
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

# Jobs are {convert temp code residue}, {continuous temp code n} or {average temp code k residue}.
# One vvp run takes them all; the result is one list of conversion records for each convert or
# continuous job, and one record of the run for each average job.
proc model::simulate {vvp params jobs} {
    variable runs
    if {![file isfile $vvp]} {
        error "no compiled model at $vvp"
    }
    set job_path [file join [file dirname $vvp] jobs_[pid]_[incr runs].txt]
    set handle [open $job_path w]
    set expected {}
    foreach job $jobs {
        set kind [lindex $job 0]
        if {[llength $job] != ($kind eq "average" ? 5 : 4)} {
            error "a job is kind, temperature, code and value, or average, temperature, code, k and residue, found '$job'"
        }
        lassign $job kind temp code value residue
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "trim code '$code' is not 0 to 31"
        }
        foreach word [lrange $job 1 end] {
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
            average {
                if {$value ni {1 4 16 64}} {
                    error "an averaged reading takes 1, 4, 16 or 64 conversions, found '$value'"
                }
                if {$residue < 0 || $residue >= 1} {
                    error "residue $residue is not in 0 to 1"
                }
                lappend expected [list average $value]
            }
            default {
                error "unknown job '$kind'"
            }
        }
        puts $handle [join $job " "]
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

# expected holds a number of conversion records for each job, or {average k}
proc model::parse {output expected} {
    set conversion {^conversion (\d+) (\d+) count (\d+) err ([01]) cycles (\d+) charge (-?[0-9.]+) (-?[0-9.]+) vc (-?[0-9.]+) (-?[0-9.]+) phase (-?[0-9.]+)$}
    set single {^single (\d+) (\d+) count (\d+) cycles (\d+)$}
    set average {^average (\d+) (\d+) result (\d+) err ([01]) cycles (\d+) phase (-?[0-9.]+)$}
    set jobs [llength $expected]
    set results [lrepeat $jobs {}]
    set singles [lrepeat $jobs {}]
    set ended ""
    foreach line [split [string trim $output] \n] {
        if {[regexp $conversion $line -> job index count err cycles rise fall vc_rise vc_fall phase]} {
            if {$ended ne "" || $job >= $jobs || [lindex $expected $job 0] eq "average"
                    || $index != [llength [lindex $results $job]]} {
                error "the model printed a conversion out of order: '$line'"
            }
            lset results $job end+1 [dict create count $count err $err cycles $cycles \
                charge_rise $rise charge_fall $fall vc_rise $vc_rise vc_fall $vc_fall phase $phase]
        } elseif {[regexp $single $line -> job index count cycles]} {
            if {$ended ne "" || $job >= $jobs || [lindex $expected $job 0] ne "average"
                    || [lindex $results $job] ne "" || $index != [llength [lindex $singles $job]]
                    || $index >= [lindex $expected $job 1]} {
                error "the model printed a single count out of order: '$line'"
            }
            lset singles $job end+1 [dict create count $count cycles $cycles]
        } elseif {[regexp $average $line -> job k result err cycles phase]} {
            if {$ended ne "" || $job >= $jobs || [lindex $expected $job 0] ne "average"
                    || [lindex $results $job] ne "" || $k != [lindex $expected $job 1]} {
                error "the model printed an averaged reading out of order: '$line'"
            }
            set counts [lmap record [lindex $singles $job] {dict get $record count}]
            if {!$err && [llength $counts] != $k} {
                error "job $job gave [llength $counts] single counts, $k expected"
            }
            lset results $job [dict create k $k result $result err $err cycles $cycles phase $phase \
                counts $counts singles [lindex $singles $job]]
        } elseif {[regexp {^end (\d+)$} $line -> ended]} {
            continue
        } else {
            error "the model printed an unreadable line: '$line'"
        }
    }
    if {$ended eq ""} {
        error "the model stopped before its end line"
    }
    if {$ended != $jobs} {
        error "the model ended after $ended of $jobs jobs"
    }
    foreach records $results wanted $expected job [range $jobs] {
        if {[lindex $wanted 0] eq "average"} {
            if {$records eq ""} {
                error "job $job gave no averaged reading"
            }
        } elseif {[llength $records] != $wanted} {
            error "job $job gave [llength $records] conversions, $wanted expected"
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

# one reading in the controller's averaged mode, K conversions from power-up
proc model::average {vvp params temp code k residue} {
    return [lindex [run $vvp $params [list [list average $temp $code $k $residue]]] 0]
}

# the mean count of an averaged run, from result in 1/64 code
proc model::mean_count {record what} {
    if {[dict get $record err]} {
        error "$what ended in err (count [lindex [dict get $record counts] end])"
    }
    return [expr {[dict get $record result] / 64.0}]
}

# After the trim, one reading of K = 16 at the chosen code and 27 C gives the residual offset,
# which the host subtracts from every reading.
proc model::offset {vvp params cubic code} {
    set record [average $vvp $params 27 $code 16 0]
    set reading [measure::cubic_eval $cubic [mean_count $record "the offset reading at code $code"]]
    return [dict create offset [expr {$reading - 27.0}] reading $reading result [dict get $record result]]
}

# Readings of K = 16 after the trim and the offset. Rows are {temp residue result error} with
# the error signed; the worst is the largest in magnitude, the first of a tie.
proc model::trimmed_error_avg {vvp params cubic code offset temps residues} {
    set jobs {}
    set places {}
    foreach temp $temps {
        foreach residue $residues {
            lappend jobs [list average $temp $code 16 $residue]
            lappend places [list $temp $residue]
        }
    }
    set errors {}
    set worst {}
    foreach place $places record [run $vvp $params $jobs] {
        lassign $place temp residue
        set mean [mean_count $record "the averaged reading at $temp C, residue $residue"]
        set error [expr {[measure::cubic_eval $cubic $mean] - $offset - $temp}]
        set row [list $temp $residue [dict get $record result] $error]
        lappend errors $row
        if {$worst eq "" || abs($error) > abs([lindex $worst 3])} {
            set worst $row
        }
    }
    if {$worst eq ""} {
        error "no averaged readings to compare"
    }
    lassign $worst temp residue result error
    return [dict create worst [expr {abs($error)}] error $error temp $temp residue $residue errors $errors]
}

# cycles from start to done of one averaged reading for each k at each temperature
proc model::average_cycles {vvp params code temps ks} {
    set jobs {}
    foreach temp $temps {
        foreach k $ks {
            lappend jobs [list average $temp $code $k 0]
        }
    }
    set cycles [dict create]
    foreach job $jobs record [run $vvp $params $jobs] {
        lassign $job kind temp code k
        mean_count $record "the averaged reading at $temp C, k $k"
        dict set cycles $temp $k [dict get $record cycles]
    }
    return $cycles
}
