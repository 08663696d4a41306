# One standard deviation of threshold mismatch is put on each matched device in turn
# (delvto, the kit's own mismatch parameter) and the front-end count is measured again.
# Resistor and pnp mismatch are taken from the kit's coefficients by hand.
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here deck.tcl]

# kit mismatch coefficients, V um for thresholds
set avt {pfet_01v8_lvt 10.89e-3 nfet_01v8_lvt 5.456e-3 nfet_01v8 3.356e-3}

# matched devices by block and group
set groups {
    {core "core pmos mirror" xmpa} {core "core pmos mirror" xmpb}
    {core "core mirror cascodes" xmpac} {core "core mirror cascodes" xmpbc}
    {core "nmos pair" xmna} {core "nmos pair" xmnb}
    {core "nmos pair cascodes" xmnac} {core "nmos pair cascodes" xmnbc}
    {steer "ptat copy" xp1} {steer "ptat copy" xp2}
    {vbe "vbe/r pmos pair" xmvbe} {vbe "vbe/r pmos pair" xmvbec}
    {steer "vbe/r pmos pair" xpv} {steer "vbe/r pmos pair" xpvc}
    {steer "nmos sink mirror" xnd} {steer "nmos sink mirror" xn1}
    {steer "nmos sink mirror" xnci} {steer "nmos sink mirror" xn2}
    {vbe "amplifier offset" xmin1} {vbe "amplifier offset" xmin2}
    {vbe "amplifier offset" xmsink1} {vbe "amplifier offset" xmsink2}
    {vbe "amplifier offset" xml1} {vbe "amplifier offset" xml2}
}

measure::main {
    set root [measure::root]
    set folder $env(SIGNOFF_DIR)
    lassign [front_end_parts $root] header cells top front measure
    regexp {\.control\n(.*)\.endc} $measure -> steps

    set control ".control\nset wr_singlescale\n"
    set runs {base}
    append control [string map {frontend.txt frontend_base.txt charge.txt charge_base.txt discharge.txt discharge_base.txt} $steps]
    foreach entry $groups {
        lassign $entry block group name
        lassign [device_size $cells $block $name] type w l
        set sigma [expr {[dict get $avt $type] / sqrt($w * $l)}]
        set device "m.xtop.x$block.$name.msky130_fd_pr__$type"
        dict set sizes $name [list $block $group $type $w $l $sigma]
        append control "alter vchg dc = 0\nalter vdis dc = 0\n"
        append control "let nominal = @$device\[delvto\]\nlet shifted = nominal + $sigma\n"
        append control "set nominal = \"\$&nominal\"\nset shifted = \"\$&shifted\"\n"
        append control "alter $device delvto = \$shifted\n"
        append control [string map [list frontend.txt frontend_$name.txt charge.txt charge_$name.txt discharge.txt discharge_$name.txt] $steps]
        append control "alter $device delvto = \$nominal\n"
        lappend runs $name
    }
    append control ".endc\n"

    set deck "* tsen front-end count with one device shifted at a time\n"
    append deck $header \n $cells \n $top \n $front \n $control .end \n
    simulate [file join $folder runs] $deck

    set base [dict get [measure::front_count [file join $folder runs] _base] count]
    set cubic [measure::read_cubic [file join $root data cubic.txt]]
    set degrees [expr {[measure::cubic_eval $cubic [expr {$base + 0.5}]] - [measure::cubic_eval $cubic [expr {$base - 0.5}]]}]
    puts [format "base_count = %.4f" $base]
    puts [format "degrees_per_code = %.4f" $degrees]

    set shares [dict create]
    foreach name [lrange $runs 1 end] {
        lassign [dict get $sizes $name] block group type w l sigma
        set count [dict get [measure::front_count [file join $folder runs] _$name] count]
        set shift [expr {($count - $base) * $degrees}]
        puts [format "device %-8s %-20s %-14s W %-5s L %-4s sigma %.3f mV: %+.4f codes, %+.4f C" \
            $name $group $type $w $l [expr {$sigma * 1e3}] [expr {$count - $base}] $shift]
        set before [expr {[dict exists $shares $group] ? [dict get $shares $group] : 0.0}]
        dict set shares $group [expr {$before + $shift * $shift}]
    }

    # resistors: R1 and R2 of one unit segment, the count follows R2 / R1
    set unit [expr {0.0206 / sqrt(1.41 * 12.5)}]
    set r1 [expr {$unit / sqrt(19)}]
    set r2 [expr {$unit / sqrt(211)}]
    set resistors [expr {$base * sqrt($r1 * $r1 + $r2 * $r2) * $degrees}]
    dict set shares "r1 to r2 (kit coefficient)" [expr {$resistors * $resistors}]
    # pnp saturation current, 0.13 * 1.662 % a device; dVBE sees Q1 against the mean of eight
    set pnp [expr {0.13 * 0.01662}]
    set vt [expr {1.380649e-23 * 300.15 / 1.602177e-19}]
    set dvbe [expr {$vt * $pnp * sqrt(1 + 1.0 / 8)}]
    set pnp_share [expr {$base * $dvbe / ($vt * log(8)) * $degrees}]
    dict set shares "pnp is (kit coefficient)" [expr {$pnp_share * $pnp_share}]

    set total 0.0
    foreach group [dict keys $shares] {
        set value [expr {sqrt([dict get $shares $group])}]
        set total [expr {$total + $value * $value}]
        puts [format "share %-28s %.3f C" $group $value]
    }
    puts [format "sigma_sum_c = %.4f" [expr {sqrt($total)}]]
}
