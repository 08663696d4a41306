namespace eval model_fit {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 273.15
    variable reference 27.0
    variable temps {-20 -10 0 10 20 27 30 40 50 60 70 80 90 100 110}
    # the outputs at every temperature, in five decks side by side, so that the transistors'
    # front-end ratio is known wherever the model's is compared with it
    variable sweep_temps {{-20 27 100} {-10 40 110} {0 50 90} {10 60 80} {20 30 70}}
    # the operating points in three decks side by side
    variable operating_temps {{-20 10 27 60 100} {-10 20 40 80 110} {0 30 50 70 90}}
    variable levels {0.3 1.4 0.1}
    variable hold 30e-6
    variable tclk 100e-9
    variable cycles 256
    variable keys {
        vbe1_r vg0 eta rho vos_core rseg_r tc1 tc2 r1_segments r2_segments
        a_p a_p_tc a_p_tc2 a_p_tc3 a_v a_v_tc a_v_tc2 a_v_tc3 vamp g_p g_v cap c_ptat c_nout vref_r vref_tc
        td_rise td_fall
    }
    variable launched 0
    variable ended
    array set ended {}
}

proc model_fit::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    variable kelvin
    return [expr {$boltzmann * ($temp + $kelvin) / $charge}]
}

# Least squares of rows {x1 x2 ... y}. The columns are scaled first, which keeps the normal
# equations well conditioned when one regressor is a few millivolts and another is one.
proc model_fit::least_squares {rows} {
    set size [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $size} {
        error "[llength $rows] points can't fix $size coefficients"
    }
    set scales [lrepeat $size 0.0]
    foreach row $rows {
        if {[llength $row] != $size + 1} {
            error "a fit row holds [llength $row] values, [expr {$size + 1}] expected"
        }
        for {set i 0} {$i < $size} {incr i} {
            lset scales $i [expr {max([lindex $scales $i], abs([lindex $row $i]))}]
        }
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        if {[lindex $scales $i] == 0} {
            error "regressor $i is zero at every point"
        }
        lappend matrix [lrepeat [expr {$size + 1}] 0.0]
    }
    foreach row $rows {
        set x {}
        for {set i 0} {$i < $size} {incr i} {
            lappend x [expr {[lindex $row $i] / [lindex $scales $i]}]
        }
        set y [lindex $row end]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $x $i] * [lindex $x $j]}]
            }
            lset matrix $i $size [expr {[lindex $matrix $i $size] + [lindex $x $i] * $y}]
        }
    }
    set result {}
    foreach value [measure::solve $matrix] scale $scales {
        lappend result [expr {$value / $scale}]
    }
    return $result
}

# the value farthest from zero
proc model_fit::worst {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set found [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($found)} {
            set found $value
        }
    }
    return $found
}

# model equations

proc model_fit::vbe1 {params temp} {
    variable kelvin
    variable reference
    set t [expr {$temp + $kelvin}]
    set tr [expr {$reference + $kelvin}]
    dict with params {
        return [expr {$vg0 - ($vg0 - $vbe1_r) * $t / $tr - ($eta - 1) * [thermal_voltage $temp] * log($t / $tr)}]
    }
}

proc model_fit::dvbe {params temp} {
    dict with params {
        return [expr {[thermal_voltage $temp] * log(8 * $rho) + $vos_core}]
    }
}

proc model_fit::segment {params temp} {
    variable reference
    set dt [expr {$temp - $reference}]
    dict with params {
        return [expr {$rseg_r * (1 + $tc1 * $dt + $tc2 * $dt * $dt)}]
    }
}

proc model_fit::vref {params temp} {
    variable reference
    dict with params {
        return [expr {$vref_r + $vref_tc * ($temp - $reference)}]
    }
}

# the two currents with vc at vref, before the output conductance and the gain tc
proc model_fit::ptat_base {params temp} {
    return [expr {[dvbe $params $temp] / ([dict get $params r1_segments] * [segment $params $temp])}]
}

proc model_fit::sink_base {params temp code} {
    set segments [expr {[dict get $params r2_segments] - ($code - 16)}]
    return [expr {([vbe1 $params $temp] + [dict get $params vamp]) / ($segments * [segment $params $temp])}]
}

# charge and discharge currents at vc, signed as the sweeping source reports them
proc model_fit::currents {params temp code vc} {
    variable reference
    set dt [expr {$temp - $reference}]
    set above [expr {$vc - [vref $params $temp]}]
    dict with params {
        set ptat [expr {$a_p * (1 + $dt * ($a_p_tc + $dt * ($a_p_tc2 + $dt * $a_p_tc3))) * [ptat_base $params $temp] * (1 - $g_p * $above)}]
        set sink [expr {$a_v * (1 + $dt * ($a_v_tc + $dt * ($a_v_tc2 + $dt * $a_v_tc3))) * [sink_base $params $temp $code] * (1 + $g_v * $above)}]
    }
    return [list $ptat [expr {-$sink}]]
}

# the front-end ratio of the equations, as measure::ramp_ratio takes it from a sweep
proc model_fit::front_count {params temp code} {
    variable tclk
    variable cycles
    set trip [vref $params $temp]
    set charge {}
    set discharge {}
    for {set i 0} {$i <= 300} {incr i} {
        set vc [expr {$trip + 0.01 * $i}]
        lassign [currents $params $temp $code $vc] ptat sink
        lappend charge [list $vc $ptat]
        lappend discharge [list $vc $sink]
    }
    set result [measure::ramp_ratio $charge $discharge $trip [dict get $params cap] $tclk $cycles]
    return [dict get $result count]
}

# The datasheet's trim at 27 C on the front-end ratio: the code nearest by the step measured at
# codes 16 and 17. The model bench does the same with single conversions.
proc model_fit::trim_estimate {params cubic} {
    variable reference
    set reading [measure::cubic_eval $cubic [front_count $params $reference 16]]
    set step [expr {$reading - [measure::cubic_eval $cubic [front_count $params $reference 17]]}]
    if {$step <= 0} {
        error "code 17 does not read lower than code 16"
    }
    set code [expr {16 + round(($reading - $reference) / $step)}]
    set code [expr {min(31, max(0, $code))}]
    return [dict create code $code reading $reading step $step]
}

# trimmed error of the front-end ratio, with no quantisation
proc model_fit::trimmed_estimate {params cubic temps} {
    set code [dict get [trim_estimate $params $cubic] code]
    set errors {}
    foreach temp $temps {
        set count [front_count $params $temp $code]
        lappend errors [expr {[measure::cubic_eval $cubic $count] - $temp}]
    }
    set worst [worst $errors]
    return [dict create code $code worst $worst temp [lindex $temps [lsearch -exact $errors $worst]] errors $errors]
}

# fits

# rows {1 dT ... dT^degree value} of {temp value} points, for a polynomial in dT
proc model_fit::power_rows {points degree} {
    variable reference
    set rows {}
    foreach point $points {
        lassign $point temp value
        set dt [expr {$temp - $reference}]
        set row {}
        set power 1.0
        for {set k 0} {$k <= $degree} {incr k} {
            lappend row $power
            set power [expr {$power * $dt}]
        }
        lappend rows [concat $row $value]
    }
    return $rows
}

# the worst difference in mV of a voltage equation from its {temp volts} points
proc model_fit::residue_mv {equation params points} {
    set residues {}
    foreach point $points {
        lassign $point temp volts
        lappend residues [expr {1e3 * ([$equation $params $temp] - $volts)}]
    }
    return [worst $residues]
}

# VBE1 = vg0 (1 - T/Tr) + vbe1_r T/Tr - (eta - 1) VT ln(T/Tr), from {temp vbe1} points
proc model_fit::fit_vbe1 {points} {
    variable kelvin
    variable reference
    set tr [expr {$reference + $kelvin}]
    set rows {}
    foreach point $points {
        lassign $point temp volts
        set x [expr {($temp + $kelvin) / $tr}]
        lappend rows [list [expr {1 - $x}] $x [expr {-[thermal_voltage $temp] * log($x)}] $volts]
    }
    lassign [least_squares $rows] vg0 vbe1_r curvature
    set params [dict create vg0 $vg0 vbe1_r $vbe1_r eta [expr {$curvature + 1}]]
    dict set params residue_mv [residue_mv vbe1 $params $points]
    return $params
}

# dVBE = VT ln(8 rho) + vos_core, from {temp dvbe} points
proc model_fit::fit_dvbe {points} {
    set rows {}
    foreach point $points {
        lassign $point temp volts
        lappend rows [list [thermal_voltage $temp] 1.0 $volts]
    }
    lassign [least_squares $rows] logarithm offset
    set params [dict create rho [expr {exp($logarithm) / 8}] vos_core $offset]
    dict set params residue_mv [residue_mv dvbe $params $points]
    return $params
}

# R = rseg_r (1 + tc1 dT + tc2 dT^2), from {temp ohms} points
proc model_fit::fit_segment {points} {
    lassign [least_squares [power_rows $points 2]] r0 r1 r2
    set params [dict create rseg_r $r0 tc1 [expr {$r1 / $r0}] tc2 [expr {$r2 / $r0}]]
    set residues {}
    foreach point $points {
        lassign $point temp ohms
        lappend residues [expr {100 * ([segment $params $temp] / $ohms - 1)}]
    }
    dict set params residue_pct [worst $residues]
    return $params
}

# value = v0 + slope dT, from {temp value} points
proc model_fit::fit_line {points} {
    variable reference
    lassign [least_squares [power_rows $points 1]] v0 slope
    set residues {}
    foreach point $points {
        lassign $point temp value
        lappend residues [expr {$v0 + $slope * ($temp - $reference) - $value}]
    }
    return [dict create value $v0 slope $slope residue [worst $residues]]
}

# An output current I = a (1 + a_tc dT + a_tc2 dT^2 + a_tc3 dT^3) base(T) (1 + sign g (vc - vref)), from
# sweeps given as {temp base vref {{vc current} ...}} with positive currents. sign is -1 for the
# PTAT output, whose current falls as vc rises, and +1 for the sink. Each temperature gives the
# current at vref and its relative slope from a straight line through its levels. g is the mean
# of the slopes, and the gain coefficients come from a cubic through the currents at vref over
# base. The cubic carries the gain rising at the hot end, where the mirrors run at a few VT of
# source-drain voltage and their cascodes' drain-induced shifts move that voltage apart.
proc model_fit::fit_output {sweeps sign} {
    variable reference
    set slopes {}
    set gains {}
    foreach sweep $sweeps {
        lassign $sweep temp base trip levels
        if {[llength $levels] < 2} {
            error "the output at $temp C has [llength $levels] levels, 2 or more needed"
        }
        set rows {}
        foreach level $levels {
            lassign $level vc current
            lappend rows [list 1.0 [expr {$vc - $trip}] $current]
        }
        lassign [least_squares $rows] at_trip slope
        lappend slopes [expr {$sign * $slope / $at_trip}]
        lappend gains [list $temp [expr {$at_trip / $base}]]
    }
    if {[llength $gains] < 4} {
        error "the output is swept at [llength $gains] temperatures, 4 or more needed"
    }
    set g [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
    lassign [least_squares [power_rows $gains 3]] a linear square cube
    set a_tc [expr {$linear / $a}]
    set a_tc2 [expr {$square / $a}]
    set a_tc3 [expr {$cube / $a}]
    set residues {}
    foreach sweep $sweeps {
        lassign $sweep temp base trip levels
        set dt [expr {$temp - $reference}]
        foreach level $levels {
            lassign $level vc current
            set model [expr {$a * (1 + $dt * ($a_tc + $dt * ($a_tc2 + $dt * $a_tc3))) * $base * (1 + $sign * $g * ($vc - $trip))}]
            lappend residues [expr {100 * ($model / $current - 1)}]
        }
    }
    return [dict create a $a a_tc $a_tc a_tc2 $a_tc2 a_tc3 $a_tc3 g $g residue_pct [worst $residues]]
}

# readers

# a finite number, since ngspice writes nan or inf where a solution or a measure failed
proc model_fit::number {word what} {
    if {![string is double -strict $word] || [catch {expr {double($word)}} value]
            || $value != $value || abs($value) > 1e300} {
        error "$what: '$word' is not a finite number"
    }
    return $value
}

# lines of "name = value" as ngspice prints them, each key once and every wanted key there
proc model_fit::read_record {path wanted} {
    set record [dict create]
    foreach line [split [measure::read_text $path record] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            error "$path: name = value expected, found '[string trim $line]'"
        }
        if {[dict exists $record $key]} {
            error "$path gives $key twice"
        }
        dict set record $key [number $value "$path: $key"]
    }
    foreach key $wanted {
        if {![dict exists $record $key]} {
            error "$path has no $key"
        }
    }
    return $record
}

# a wrdata file of vc and one current over a held staircase: time, level and value a row; the
# last sample of each hold gives the level's value, at exactly the levels given
proc model_fit::read_sweep {path levels} {
    set samples {}
    foreach line [split [string trim [measure::read_text $path sweep]] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} words] || $words != 3} {
            error "$path: time, level and value expected, found '[string trim $line]'"
        }
        lappend samples [lmap word $line {number $word $path}]
    }
    set rows [measure::plateaus $samples]
    if {[llength $rows] != [llength $levels]} {
        error "$path holds [llength $rows] levels, [llength $levels] expected"
    }
    foreach row $rows level $levels {
        if {abs([lindex $row 0] - $level) > 1e-6} {
            error "$path has a row at [lindex $row 0] V where $level V is expected"
        }
    }
    return $rows
}

proc model_fit::sweep_levels {} {
    variable levels
    lassign $levels low high step
    set found {}
    for {set i 0} {$low + $i * $step <= $high + 1e-9} {incr i} {
        lappend found [expr {$low + $i * $step}]
    }
    return $found
}

# vc held at each level for hold and stepped to the next in 1 us: the source's pwl points and the
# staircase's length
proc model_fit::staircase {} {
    variable hold
    set points {}
    set time 0.0
    foreach level [sweep_levels] {
        if {$time > 0} {
            set time [expr {$time + 1e-6}]
        }
        lappend points [format "%.6g %.6g" $time $level]
        set time [expr {$time + $hold - ($time > 0 ? 1e-6 : 0)}]
        lappend points [format "%.6g %.6g" $time $level]
    }
    return [dict create points [join $points] end $time]
}

# levels of a sweep that a conversion's ramp covers, from vref to the top of the charge, with one
# level beyond each end
proc model_fit::ramp_levels {rows trip top} {
    variable levels
    set step [lindex $levels 2]
    set found {}
    foreach row $rows {
        if {[lindex $row 0] >= $trip - $step && [lindex $row 0] <= $top + $step} {
            lappend found $row
        }
    }
    return $found
}

# decks

# the operating point at every temperature, and one unit segment beside the circuit
proc model_fit::operating_control {temps} {
    set lines {}
    lappend lines "* one res_high_po_1p41 l=12.5 segment, apart from the sensor"
    lappend lines "vseg seg 0 dc 0.1" "xseg seg 0 0 sky130_fd_pr__res_high_po_1p41 l=12.5"
    lappend lines .control "set num_threads=1" "set numdgt=12"
    lappend lines "foreach tc $temps"
    lappend lines "  option temp = \$tc" "  op"
    foreach {key net} {ve1 xtop.ve1 rt xtop.xcore.rt e8 xtop.xcore.e8 fb xtop.fb vref xtop.xcomp.vref} {
        lappend lines "  let $key = v($net)"
    }
    lappend lines "  let ohms = 0.1 / abs(i(vseg))"
    lappend lines "  print ve1 rt e8 fb vref ohms > op_{\$tc}.txt"
    lappend lines "  ac lin 1 100k 100k" "  let cap = abs(imag(i(vvc))) / (2 * pi * 100k)"
    lappend lines "  print cap >> op_{\$tc}.txt"
    lappend lines end .endc
    return [join $lines \n]
}

# The two output currents across the ramp, and the sink at codes 12 and 20 at 27 C, as held
# staircases of vc. Under the sign-off's HSPICE compatibility ngspice solves a whole operating
# point at every point of a dc sweep, which took three times as long. Gear, because trapezoidal
# integration rings on the held 45 pF.
proc model_fit::outputs_control {temps vdd {codes 1}} {
    set stairs [staircase]
    set run "tran 1u [format %.6g [dict get $stairs end]] 0 5u"
    set lines {}
    lappend lines .control "set num_threads=1" "set wr_singlescale"
    lappend lines "alter @vvc\[pwl\] = \[ [dict get $stairs points] \]"
    # a tighter tolerance than the default, which leaves steps of 1e-4 in the sweeps
    lappend lines "option reltol=1e-5 method=gear"
    lappend lines "foreach tc $temps"
    lappend lines "  option temp = \$tc" "  alter vdis dc = 0" "  alter vchg dc = $vdd"
    lappend lines "  $run" "  wrdata charge_{\$tc}.txt v(vc) i(vvc)"
    lappend lines "  alter vchg dc = 0" "  alter vdis dc = $vdd" "  $run" "  wrdata discharge_{\$tc}.txt v(vc) i(vvc)"
    lappend lines end
    if {$codes} {
        lappend lines "option temp = 27" "alter vchg dc = 0" "alter vdis dc = $vdd"
        lappend lines "alter vtrim2 dc = $vdd" "alter vtrim3 dc = $vdd" "alter vtrim4 dc = 0"
        lappend lines $run "wrdata discharge_code12.txt v(vc) i(vvc)"
        lappend lines "alter vtrim3 dc = 0" "alter vtrim4 dc = $vdd"
        lappend lines $run "wrdata discharge_code20.txt v(vc) i(vvc)"
    }
    lappend lines .endc
    return [join $lines \n]
}

# vc ramps up through vref at the charge slope and down at the discharge slope, as in a
# conversion, from levels held long enough for the comparator to settle
proc model_fit::delay_ramp {trip rise fall} {
    set start [expr {$trip - 0.03}]
    set high [expr {$trip + 0.1}]
    set low [expr {$trip - 0.1}]
    set t1 5e-6
    set t2 [expr {$t1 + ($high - $start) / $rise}]
    set t3 [expr {$t2 + 10e-6}]
    set t4 [expr {$t3 + ($high - $low) / $fall}]
    set points [list 0 $start $t1 $start $t2 $high $t3 $high $t4 $low [expr {$t4 + 5e-6}] $low]
    return [dict create points [lmap value $points {format %.6g $value}] \
        up [expr {$t1 + ($trip - $start) / $rise}] down [expr {$t3 + ($high - $trip) / $fall}] \
        end [expr {$t4 + 5e-6}]]
}

proc model_fit::delay_control {temp vdd ramp} {
    set lines [list .control "set num_threads=1" "set numdgt=12" "option temp = $temp"]
    lappend lines "tran 5n [format %.6g [dict get $ramp end]] 0 5n"
    set half [expr {$vdd / 2.0}]
    lappend lines "meas tran comp_rise when v(comp)=$half rise=1" "meas tran comp_fall when v(comp)=$half fall=1"
    lappend lines "print comp_rise comp_fall > delay.txt" .endc
    return [join $lines \n]
}

# runs side by side

# starts ngspice on the deck in its folder and returns a run number at once; finish waits for it
proc model_fit::launch {folder deck} {
    variable launched
    file mkdir $folder
    spill [file join $folder run.sp] $deck
    set previous [pwd]
    cd $folder
    set channel [open |[list ngspice -b run.sp 2>@1] r]
    cd $previous
    set log [open [file join $folder run.log] w]
    set run [incr launched]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list model_fit::drain $run $channel $log $folder]
    return $run
}

proc model_fit::drain {run channel log folder} {
    variable ended
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set ended($run) [list $folder $failed $message]
}

proc model_fit::finish {run} {
    variable ended
    if {![info exists ended($run)]} {
        vwait model_fit::ended($run)
    }
    ngspice_verdict {*}$ended($run)
}

# the fits of the operating points: VBE1, dVBE, the segment, vref, vamp and cap

proc model_fit::fit_operating {folder temps} {
    set records [dict create]
    foreach temp $temps {
        dict set records $temp [read_record [file join $folder op_$temp.txt] {ve1 rt e8 fb vref ohms cap}]
    }
    set vbe {}
    set differences {}
    set segments {}
    set trips {}
    set offsets {}
    set caps {}
    dict for {temp record} $records {
        dict with record {
            lappend vbe [list $temp $ve1]
            lappend differences [list $temp [expr {$rt - $e8}]]
            lappend segments [list $temp $ohms]
            lappend trips [list $temp $vref]
            lappend offsets [expr {$fb - $ve1}]
            lappend caps $cap
        }
    }
    set params [dict create r1_segments 19 r2_segments 211]
    set residues [dict create]

    set fit [fit_vbe1 $vbe]
    dict set residues vbe1_mv [dict get $fit residue_mv]
    set params [dict merge $params [dict remove $fit residue_mv]]

    set fit [fit_dvbe $differences]
    dict set residues dvbe_mv [dict get $fit residue_mv]
    set params [dict merge $params [dict remove $fit residue_mv]]

    set fit [fit_segment $segments]
    dict set residues segment_pct [dict get $fit residue_pct]
    set params [dict merge $params [dict remove $fit residue_pct]]

    set fit [fit_line $trips]
    dict set params vref_r [dict get $fit value]
    dict set params vref_tc [dict get $fit slope]
    dict set residues vref_mv [expr {1e3 * [dict get $fit residue]}]

    set vamp [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    dict set params vamp $vamp
    dict set residues vamp_mv [expr {1e3 * [worst [lmap offset $offsets {expr {$offset - $vamp}}]]}]

    set cap [expr {[tcl::mathop::+ {*}$caps] / [llength $caps]}]
    dict set params cap $cap
    dict set residues cap_pct [expr {100 * [worst [lmap value $caps {expr {$value / $cap - 1}}]]}]

    return [dict create params $params residues $residues records $records]
}

# the output currents, over the part of each sweep that a conversion's ramp covers
proc model_fit::fit_currents {folder params records temps} {
    variable tclk
    variable cycles
    set levels [sweep_levels]
    set ptat {}
    set sink {}
    set tops [dict create]
    foreach temp $temps {
        set trip [dict get $records $temp vref]
        set charge [read_sweep [file join $folder charge_$temp.txt] $levels]
        set discharge [read_sweep [file join $folder discharge_$temp.txt] $levels]
        set top [expr {$trip + [measure::interpolate $charge $trip] * $cycles * $tclk / [dict get $params cap]}]
        set discharge [lmap row [ramp_levels $discharge $trip $top] {
            list [lindex $row 0] [expr {-[lindex $row 1]}]
        }]
        lappend ptat [list $temp [ptat_base $params $temp] $trip [ramp_levels $charge $trip $top]]
        lappend sink [list $temp [sink_base $params $temp 16] $trip $discharge]
        dict set tops $temp $top
    }
    set residues [dict create]
    set fit [fit_output $ptat -1]
    dict set params a_p [dict get $fit a]
    dict set params a_p_tc [dict get $fit a_tc]
    dict set params a_p_tc2 [dict get $fit a_tc2]
    dict set params a_p_tc3 [dict get $fit a_tc3]
    dict set params g_p [dict get $fit g]
    dict set residues ptat_pct [dict get $fit residue_pct]
    set fit [fit_output $sink 1]
    dict set params a_v [dict get $fit a]
    dict set params a_v_tc [dict get $fit a_tc]
    dict set params a_v_tc2 [dict get $fit a_tc2]
    dict set params a_v_tc3 [dict get $fit a_tc3]
    dict set params g_v [dict get $fit g]
    dict set residues sink_pct [dict get $fit residue_pct]
    return [dict create params $params residues $residues tops $tops]
}

# R2 at codes 12 and 20 against code 16, over the ramp at 27 C
proc model_fit::code_residue {folder params trip top} {
    variable reference
    set levels [sweep_levels]
    set base [ramp_levels [read_sweep [file join $folder discharge_27.txt] $levels] $trip $top]
    set residues {}
    foreach code {12 20} {
        set rows [ramp_levels [read_sweep [file join $folder discharge_code$code.txt] $levels] $trip $top]
        set expected [expr {[sink_base $params $reference $code] / [sink_base $params $reference 16]}]
        foreach row $rows base_row $base {
            lappend residues [expr {100 * ([lindex $row 1] / [lindex $base_row 1] / $expected - 1)}]
        }
    }
    return [worst $residues]
}

proc model_fit::read_delay {folder ramp} {
    set record [read_record [file join $folder delay.txt] {comp_rise comp_fall}]
    set rise [expr {[dict get $record comp_rise] - [dict get $ramp up]}]
    set fall [expr {[dict get $record comp_fall] - [dict get $ramp down]}]
    if {$rise <= 0 || $fall <= 0} {
        error "comp switched before vc crossed vref: rise [format %.3g $rise] s, fall [format %.3g $fall] s"
    }
    return [dict create td_rise $rise td_fall $fall]
}

# The model converted at the start phase of a transistor conversion. A residue r delays the
# model's PREDISCHARGE trip by r periods, so its phase to the next clock edge falls by r.
proc model_fit::phase_convert {model params temp phase} {
    if {$phase <= 0 || $phase > 1} {
        error "start phase [format %.4f $phase] is not in 0 to 1 periods"
    }
    set first [model::convert $model $params $temp 16 0]
    set residue [expr {[dict get $first phase] - $phase}]
    set residue [expr {$residue - floor($residue)}]
    set converted [model::convert $model $params $temp 16 $residue]
    if {[dict get $converted err]} {
        error "the model's conversion at $temp C ended with err"
    }
    set miss [expr {abs([dict get $converted phase] - $phase)}]
    if {min($miss, 1 - $miss) > 0.01} {
        error "the model's start phase [dict get $converted phase] at residue [format %.4f $residue] misses [format %.4f $phase]"
    }
    return [dict merge $converted [dict create residue $residue]]
}

# The model's rows through the contract's library: one conversion at the corner's temperature
# and the transistor conversion's start phase against the transistor count, then the trim and the trimmed error over temps, each at start
# residues of k/8.
proc model_fit::model_figures {folder root params temp count phase cubic temps} {
    set model [model::build $folder $root]
    set converted [phase_convert $model $params $temp $phase]
    set trim [model::trim $model $params $cubic]
    set trimmed [model::trimmed_error $model $params $cubic [dict get $trim code] $temps [residues]]
    return [dict create count_model [dict get $converted count] \
        residue [dict get $converted residue] phase_model [dict get $converted phase] \
        count_delta_codes [expr {abs([dict get $converted count] - $count)}] \
        trim_code [dict get $trim code] trim_step_c [dict get $trim step] \
        trim_reading_c [dict get $trim reading] trimmed_error_c [expr {abs([dict get $trimmed worst])}] \
        worst_temp [dict get $trimmed temp] worst_residue [dict get $trimmed residue] \
        errors [dict get $trimmed errors]]
}

proc model_fit::residues {} {
    set residues {}
    for {set k 0} {$k < 8} {incr k} {
        lappend residues [expr {$k / 8.0}]
    }
    return $residues
}

# The averaged reading after the trim: the residual offset at the trim code, readings of K = 16
# over temps at start residues of k/8 less that offset, and the cycles of each K at both ends.
proc model_fit::average_figures {folder root params cubic code temps} {
    set model [model::build $folder $root]
    set offset [model::offset $model $params $cubic $code]
    set trimmed [model::trimmed_error_avg $model $params $cubic $code [dict get $offset offset] $temps [residues]]
    set cycles [model::average_cycles $model $params $code {-20 110} {1 4 16 64}]
    return [dict create offset_c [dict get $offset offset] offset_result [dict get $offset result] \
        trimmed_error_avg_c [dict get $trimmed worst] worst_error_c [dict get $trimmed error] \
        worst_temp [dict get $trimmed temp] worst_residue [dict get $trimmed residue] \
        errors [dict get $trimmed errors] cycles $cycles]
}

# the parameter file of the contract, every key once
proc model_fit::write_params {path params comment} {
    variable keys
    set lines [list "# $comment"]
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "no fitted value for $key"
        }
        set value [number [dict get $params $key] $key]
        lappend lines [format "%-12s %.10g" $key $value]
    }
    spill $path [join $lines \n]\n
}

# Block sweeps at the corner in the run folder, beside whatever the caller has started: the
# operating points and the output sweeps, then the comparator delay at the corner's temperature
# once the slopes are known. Returns the parameters and the fits' worst residues.
proc model_fit::fit_blocks {folder header cells top piece temp vdd {drains ""}} {
    variable temps
    variable sweep_temps
    variable operating_temps
    variable reference
    if {[lsort -real [concat {*}$operating_temps]] ne [lsort -real $temps]} {
        error "the operating decks hold other temperatures than $temps"
    }
    set swept [concat {*}$sweep_temps]
    foreach wanted [concat $swept [expr {int($reference)}]] {
        if {[lsearch -exact $temps $wanted] < 0} {
            error "the operating points hold no $wanted C"
        }
    }
    if {[lsearch -exact [lindex $sweep_temps 0] [expr {int($reference)}]] < 0} {
        error "the first output deck holds no $reference C"
    }
    set circuit "$header\n$cells\n$top\n$piece"
    set runs {}
    set index 0
    foreach group $operating_temps {
        lappend runs [launch [file join $folder operating$index] \
            "* tsen operating points for the model\n$circuit\n[operating_control $group]\n.end\n"]
        incr index
    }
    set index 0
    foreach group $sweep_temps {
        lappend runs [launch [file join $folder outputs$index] \
            "* tsen output currents for the model\n$circuit\n[outputs_control $group $vdd [expr {$index == 0}]]\n.end\n"]
        incr index
    }
    if {$drains ne ""} {
        lappend runs [launch [file join $folder drains] \
            "* tsen drain-node capacitance for the model\n$header\n$cells\n$top\n$drains\n.end\n"]
    }
    foreach run $runs {
        finish $run
    }
    foreach name {operating outputs} groups [list $operating_temps $sweep_temps] {
        file mkdir [file join $folder $name]
        for {set index 0} {$index < [llength $groups]} {incr index} {
            foreach path [glob -directory [file join $folder $name$index] *.txt] {
                file copy -force $path [file join $folder $name]
            }
        }
    }
    set outputs [file join $folder outputs]

    set fits [fit_operating [file join $folder operating] $temps]
    set params [dict get $fits params]
    dict set params c_ptat 0.0
    dict set params c_nout 0.0
    if {$drains ne ""} {
        set text [slurp [file join $folder drains run.log]]
        foreach key {c_ptat c_nout} {
            if {![regexp -line "^${key}_ff = (\\S+)\$" $text -> value]} {
                error "the drain deck printed no ${key}_ff"
            }
            dict set params $key [expr {1e-15 * [number $value ${key}_ff]}]
        }
    }
    set residues [dict get $fits residues]
    set records [dict get $fits records]
    set currents [fit_currents $outputs $params $records $swept]
    set params [dict get $currents params]
    set residues [dict merge $residues [dict get $currents residues]]
    set key [expr {int($reference)}]
    dict set residues r2_code_pct [code_residue $outputs $params \
        [dict get $records $key vref] [dict get $currents tops $key]]

    # the delay at the corner's temperature and at the conversion's slopes
    set cap [dict get $params cap]
    set trip [vref $params $temp]
    lassign [currents $params $temp 16 $trip] ptat sink
    set ramp [delay_ramp $trip [expr {$ptat / $cap}] [expr {-$sink / $cap}]]
    set source "vvc vc 0 pwl([dict get $ramp points])"
    if {[regsub -line {^vvc vc 0 .*$} $piece $source piece] != 1} {
        error "the front-end piece has no vvc source line"
    }
    set delay [launch [file join $folder delay] \
        "* tsen comparator delay for the model\n$header\n$cells\n$top\n$piece\n[delay_control $temp $vdd $ramp]\n.end\n"]
    finish $delay
    set params [dict merge $params [read_delay [file join $folder delay] $ramp]]
    return [dict create params $params residues $residues records $records outputs $outputs]
}

# the transistors' front-end ratio at code 16 against the model's, at each temperature
proc model_fit::ratio_rows {outputs params records temps} {
    variable tclk
    variable cycles
    set levels [sweep_levels]
    set rows {}
    foreach temp $temps {
        set record [dict get $records $temp]
        set charge [read_sweep [file join $outputs charge_$temp.txt] $levels]
        set discharge [read_sweep [file join $outputs discharge_$temp.txt] $levels]
        set transistors [dict get [measure::ramp_ratio $charge $discharge [dict get $record vref] \
            [dict get $record cap] $tclk $cycles] count]
        lappend rows [list $temp $transistors [front_count $params $temp 16]]
    }
    return $rows
}
