source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

measure::main {
    set folder [measure::run_folder]
    set info [measure::read_info [file join $folder noise.txt] {vref vc tclk iptat ivbe cap}]
    dict with info {}
    if {$iptat <= 0 || $ivbe >= 0} {
        error "iptat [format %.4g $iptat] A must flow into vc and ivbe [format %.4g $ivbe] A out of it"
    }
    set ivbe [expr {-$ivbe}]
    set count [expr {256.0 * $iptat / $ivbe}]
    set code_charge [expr {$ivbe * $tclk}]

    # sense gives 1 V per uA
    set charge_rows {}
    foreach row [measure::read_table [file join $folder noise_charge.txt] 2] {
        lappend charge_rows [list [lindex $row 0] [expr {[lindex $row 1] * 1e-6}]]
    }
    set discharge_rows {}
    foreach row [measure::read_table [file join $folder noise_discharge.txt] 2] {
        lappend discharge_rows [list [lindex $row 0] [expr {[lindex $row 1] * 1e-6}]]
    }
    set charge_codes [expr {sqrt([measure::noise_integral $charge_rows [expr {256 * $tclk}]]) / $code_charge}]
    set discharge_codes [expr {sqrt([measure::noise_integral $discharge_rows [expr {$count * $tclk}]]) / $code_charge}]

    # comparator noise referred to vc through the first stage's low-frequency gain; it
    # enters at both trip events, which are a conversion apart and uncorrelated
    set comparator [measure::read_table [file join $folder noise_comparator.txt] 3]
    set stage [lmap row $comparator {list [lindex $row 0] [lindex $row 1]}]
    lassign [lindex [lsort -real -index 0 $comparator] 0] - output input
    if {$input <= 0} {
        error "the comparator's input noise at the lowest frequency is not positive"
    }
    set gain [expr {$output / $input}]
    set vc_rms [expr {sqrt([measure::noise_integral $stage]) / $gain}]
    set comparator_codes [expr {sqrt(2.0) * $vc_rms * $cap / $code_charge}]

    set total [expr {sqrt($charge_codes ** 2 + $discharge_codes ** 2 + $comparator_codes ** 2)}]
    puts [format "count_dc = %.3f" $count]
    puts [format "comparator_gain = %.2f" $gain]
    puts [format "comparator_noise_uv = %.2f" [expr {$vc_rms * 1e6}]]
    puts [format "noise_charge_codes = %.4f" $charge_codes]
    puts [format "noise_discharge_codes = %.4f" $discharge_codes]
    puts [format "noise_comparator_codes = %.4f" $comparator_codes]
    puts [format "noise_codes = %.4f" $total]
}
