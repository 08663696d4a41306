#!/usr/bin/env tclsh
# types out circuit/tsen_vbe.spice: amplifier, r2 tap string and tap mux

set base 203
set taps 32
set unit "sky130_fd_pr__res_high_po w=1.41 l=12.5"

proc mos {name type d g s b w l} {
    set a [format %.4g [expr {0.29 * $w}]]
    set p [format %.4g [expr {2.0 * ($w + 0.29)}]]
    return "$name $d $g $s $b sky130_fd_pr__$type w=$w l=$l ad=$a as=$a pd=$p ps=$p"
}

set out {}
lappend out ".subckt tsen_vbe vdd vss ve1 pbias pcas ncas trim0 trim1 trim2 trim3 trim4 pvbe"
lappend out ""
lappend out "* input pair, n-well on the common source"
lappend out [mos xmtail pfet_01v8_lvt cs pbias vdd vdd 40 20]
lappend out [mos xmin1 pfet_01v8_lvt f1 fbi cs cs 10 16]
lappend out [mos xmin2 pfet_01v8_lvt f2 ve1 cs cs 10 16]
lappend out ""
lappend out "* sink bias"
lappend out [mos xmref pfet_01v8_lvt rp pbias vdd vdd 40 20]
lappend out [mos xmrefc pfet_01v8_lvt nbias pcas rp vdd 10 4]
lappend out [mos xmnref nfet_01v8 nbias nbias vss vss 10 20]
lappend out ""
lappend out "* folded branches"
lappend out [mos xmsink1 nfet_01v8 f1 nbias vss vss 10 20]
lappend out [mos xmsink2 nfet_01v8 f2 nbias vss vss 10 20]
lappend out [mos xmfc1 nfet_01v8_lvt x1 ncas f1 vss 2 4]
lappend out [mos xmfc2 nfet_01v8_lvt pvbe ncas f2 vss 2 4]
lappend out "* load uncascoded, so that pvbe reaches vdd - 0.2 v at ff and 110 c"
lappend out [mos xml1 pfet_01v8_lvt x1 x1 vdd vdd 10 10]
lappend out [mos xml2 pfet_01v8_lvt pvbe x1 vdd vdd 10 10]
lappend out ""
lappend out "* loop break for the stability bench, which sets its ac magnitude"
lappend out "vloop fbi fb dc 0"
lappend out ""
lappend out "* output device, whose gate load with the copy in tsen_steer is the dominant pole"
lappend out [mos xmvbe pfet_01v8_lvt t[expr {$taps - 1}] pvbe vdd vdd 320 20]
lappend out ""
lappend out "* r2: $base segments to tap 0, one segment a tap above it"
set prev vss
for {set i 1} {$i <= $base + $taps - 1} {incr i} {
    if {$i >= $base} { set node t[expr {$i - $base}] } else { set node s$i }
    lappend out "xr2_$i $node $prev vss $unit"
    set prev $node
}
lappend out ""
lappend out "* trim inverters"
for {set b 0} {$b < 5} {incr b} {
    lappend out [mos xmib${b}p pfet_01v8 tb$b trim$b vdd vdd 1 0.15]
    lappend out [mos xmib${b}n nfet_01v8 tb$b trim$b vss vss 0.5 0.15]
    lappend out [mos xmit${b}p pfet_01v8 tt$b tb$b vdd vdd 1 0.15]
    lappend out [mos xmit${b}n nfet_01v8 tt$b tb$b vss vss 0.5 0.15]
}
lappend out ""
lappend out "* tap mux, a larger code selects a lower tap"
for {set level 0} {$level < 5} {incr level} {
    set count [expr {$taps >> ($level + 1)}]
    for {set j 0} {$j < $count} {incr j} {
        if {$level == 0} {
            set low t[expr {2 * $j}]
            set high t[expr {2 * $j + 1}]
        } else {
            set low m[expr {$level - 1}]_[expr {2 * $j}]
            set high m[expr {$level - 1}]_[expr {2 * $j + 1}]
        }
        set node [expr {$level == 4 ? "fb" : "m${level}_$j"}]
        lappend out [mos xms${level}_${j}ln nfet_01v8 $node tt$level $low vss 1 0.15]
        lappend out [mos xms${level}_${j}lp pfet_01v8 $node tb$level $low vdd 1 0.15]
        lappend out [mos xms${level}_${j}hn nfet_01v8 $node tb$level $high vss 1 0.15]
        lappend out [mos xms${level}_${j}hp pfet_01v8 $node tt$level $high vdd 1 0.15]
    }
}
lappend out ""
lappend out ".ends tsen_vbe"

set text [join $out "\n"]
set root [file dirname [file dirname [file normalize [info script]]]]
set f [open [file join $root circuit tsen_vbe.spice] w]
puts $f $text
close $f
