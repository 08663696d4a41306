# One standard deviation of threshold mismatch is put on each finger of each matched device in
# turn (delvto, the kit's own mismatch parameter) and the front-end count is measured again.
# A finger's sigma is that of its own area, and the fingers of a device add up in squares, so a
# device's share is that of one device of their summed area. Resistor and pnp mismatch are taken
# from the kit's coefficients by hand.
set here [file dirname [file normalize [info script]]]
set shared [file join [file dirname $here] scripts]
source [file join $shared measure.tcl]
source [file join $shared deck.tcl]

# kit mismatch coefficients, V um for thresholds
set avt {pfet_01v8_lvt 10.89e-3 nfet_01v8_lvt 5.456e-3 nfet_01v8 3.356e-3}

# matched devices by block and group, each NAME or its fingers NAME_0, NAME_1 and so on
set groups {
    {core "core pmos mirror" xmpa} {core "core pmos mirror" xmpb}
    {core "core mirror cascodes" xmpac} {core "core mirror cascodes" xmpbc}
    {core "nmos pair" xmna} {core "nmos pair" xmnb}
    {core "nmos pair cascodes" xmnac} {core "nmos pair cascodes" xmnbc}
    {core "ptat copy" xmpc} {core "ptat copy" xmpcc}
    {vamp "vbe/r pmos pair" xmvbe} {vamp "vbe/r pmos pair" xmvbec}
    {vamp "vbe/r pmos pair" xmvcp} {vamp "vbe/r pmos pair" xmvcpc}
    {steer "nmos sink mirror" xnd} {steer "nmos sink mirror" xn1}
    {steer "nmos sink mirror" xnci} {steer "nmos sink mirror" xn2}
    {vamp "amplifier offset" xmin1} {vamp "amplifier offset" xmin2}
    {vamp "amplifier offset" xmsink1} {vamp "amplifier offset" xmsink2}
    {vamp "amplifier offset" xml1} {vamp "amplifier offset" xml2}
}

measure::main {
    set root [measure::root]
    set folder $env(SIGNOFF_DIR)
    lassign [front_end_parts $root] header cells top front measure
    regexp {\.control\n(.*)\.endc} $measure -> steps

    # schematics, to find the fingers of an extracted block on their nets
    set schematic ""
    foreach block [lsort -unique [lmap entry $groups {lindex $entry 0}]] {
        append schematic [slurp [file join $root circuit tsen_$block.spice]] \n
    }

    set control ".control\nset wr_singlescale\n"
    set runs {base}
    append control [string map {frontend.txt frontend_base.txt staircase.txt staircase_base.txt} $steps]
    foreach entry $groups {
        lassign $entry block group name
        foreach finger [device_fingers $cells $block $name $schematic] {
            lassign $finger finger type w l
            set run ${block}_$finger
            set sigma [expr {[dict get $avt $type] / sqrt($w * $l)}]
            set device "m.xtop.x$block.$finger.msky130_fd_pr__$type"
            dict set sizes $run [list $block $group $name $finger $type $w $l $sigma]
            lassign [delvto_shift $device $sigma nominal] apply undo
            append control $apply
            append control [string map [list frontend.txt frontend_$run.txt staircase.txt staircase_$run.txt] $steps]
            append control $undo
            lappend runs $run
        }
    }
    append control ".endc\n"

    set deck "* tsen front-end count with one finger shifted at a time\n"
    append deck $header \n $cells \n $top \n $front \n $control .end \n
    simulate [file join $folder runs] $deck

    set base [dict get [measure::front_count [file join $folder runs] _base] count]
    set cubic [measure::read_cubic [file join $root data cubic.txt]]
    set degrees [expr {[measure::cubic_eval $cubic [expr {$base + 0.5}]] - [measure::cubic_eval $cubic [expr {$base - 0.5}]]}]

    # results as tcl lists, one a line, for the mismatch page
    set record [open [file join $folder shares.txt] w]
    puts $record [list base_count $base degrees_per_code $degrees]

    set shifts {}
    foreach run [lrange $runs 1 end] {
        lassign [dict get $sizes $run] block group name finger type w l sigma
        set codes [expr {[dict get [measure::front_count [file join $folder runs] _$run] count] - $base}]
        lappend shifts [list $group $name $codes]
        puts $record [list finger $finger $block $group $name $type $w $l [expr {$sigma * 1e3}] $codes]
        puts [format "finger %-10s %-6s %-20s %-14s W %-5s L %-4s sigma %.3f mV: %+.4f codes, %+.4f C" \
            $finger $block $group $type $w $l [expr {$sigma * 1e3}] $codes [expr {$codes * $degrees}]]
    }
    set result [measure::shares $shifts]

    dict for {name device} [dict get $result devices] {
        set share [dict get $device share]
        puts $record [list device $name [dict get $device group] [dict get $device fingers] $share [expr {$share * $degrees}]]
        puts [format "device %-8s %-20s %d fingers: %+.4f codes, %+.4f C" \
            $name [dict get $device group] [dict get $device fingers] $share [expr {$share * $degrees}]]
    }

    set shares [dict create]
    dict for {group codes} [dict get $result groups] {
        dict set shares $group [expr {$codes * $degrees}]
    }

    # resistors: R1 and R2 of one unit segment, the count follows R2 / R1
    set unit [expr {0.0206 / sqrt(1.41 * 12.5)}]
    set r1 [expr {$unit / sqrt(19)}]
    set r2 [expr {$unit / sqrt(211)}]
    dict set shares "r1 to r2 (kit coefficient)" [expr {$base * sqrt($r1 * $r1 + $r2 * $r2) * $degrees}]
    # pnp saturation current, 0.13 * 1.662 % a device; dVBE sees Q1 against the mean of eight
    set pnp [expr {0.13 * 0.01662}]
    set vt [expr {1.380649e-23 * 300.15 / 1.602177e-19}]
    set dvbe [expr {$vt * $pnp * sqrt(1 + 1.0 / 8)}]
    dict set shares "pnp is (kit coefficient)" [expr {$base * $dvbe / ($vt * log(8)) * $degrees}]

    set total 0.0
    dict for {group value} $shares {
        set total [expr {$total + $value * $value}]
        puts $record [list share $group $value]
        puts [format "share %-28s %.3f C" $group $value]
    }
    set largest [measure::largest $shares]
    puts $record [list largest {*}$largest]
    puts $record [list sigma_sum_c [expr {sqrt($total)}]]
    close $record

    puts "largest share: [lindex $largest 0]"
    puts [format "base_count = %.4f" $base]
    puts [format "degrees_per_code = %.4f" $degrees]
    puts [format "largest_share_c = %.4f" [lindex $largest 1]]
    puts [format "sigma_sum_c = %.4f" [expr {sqrt($total)}]]
}
