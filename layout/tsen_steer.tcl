source [file join [file dirname [file normalize [info script]]] paint.tcl]
file mkdir build/layout
cd build/layout
load tsen_steer

# tap rings and strips
proc ring {kind x0 y0 x1 y1 sides} {
    if {$kind eq "p"} { set diff psubdiff; set cont psc } else { set diff nsubdiff; set cont nsc }
    set xa [expr {$x0 - 0.6}]; set xb [expr {$x1 + 0.6}]
    set ya [expr {$y0 - 0.6}]; set yb [expr {$y1 + 0.6}]
    foreach {side a b c d} [list s $xa $ya $xb $y0 n $xa $y1 $xb $yb w $xa $y0 $x0 $y1 e $x1 $y0 $xb $y1] {
        rect $diff $a $b $c $d
        if {$side in {s n}} {
            set yc [expr {($b + $d) / 2.0}]
            hline $cont $yc [expr {$a + 0.215}] [expr {$c - 0.215}] 0.17
            hline locali $yc $a $c 0.33
            if {$side in $sides} {
                hline mcon $yc [expr {$a + 0.3}] [expr {$c - 0.3}] 0.17
                hline metal1 $yc [expr {$a + 0.2}] [expr {$c - 0.2}] 0.37
            }
        } else {
            set xc [expr {($a + $c) / 2.0}]
            vline $cont $xc [expr {$b + 0.2}] [expr {$d - 0.2}] 0.17
            vline locali $xc [expr {$b - 0.3}] [expr {$d + 0.3}] 0.33
            if {$side in $sides} {
                vline mcon $xc [expr {$b + 0.2}] [expr {$d - 0.2}] 0.17
                vline metal1 $xc [expr {$b - 0.3}] [expr {$d + 0.3}] 0.37
            }
        }
    }
}

proc strip {kind x y0 y1} {
    if {$kind eq "p"} { set diff psubdiff; set cont psc } else { set diff nsubdiff; set cont nsc }
    vline $diff $x $y0 $y1 0.5
    vline $cont $x [expr {$y0 + 0.2}] [expr {$y1 - 0.2}] 0.17
    vline locali $x [expr {$y0 - 0.3}] [expr {$y1 + 0.3}] 0.33
}

# channels of met2 tracks, met1 stubs and met3 risers
set tracks [dict create]
set taps [dict create]
set stubs {}
set risers {}

proc channel {name ytop nets} {
    global tracks
    set y [expr {$ytop - 0.6}]
    foreach group $nets {
        foreach net $group { dict set tracks $name $net $y }
        set y [expr {$y - 0.8}]
    }
}

proc track {ch net} { global tracks; return [dict get $tracks $ch $net] }
proc tap {ch net x} { global taps; dict lappend taps "$ch $net" $x }

proc stub {ch net x y0 {w 0.23}} {
    global stubs
    set y1 [track $ch $net]
    vline metal1 $x $y0 $y1 $w
    via1 $x $y1
    tap $ch $net $x
    lappend stubs [list $x $y0 $y1 $net $w]
}

proc rise {ch net x y0} {
    global risers
    set y1 [track $ch $net]
    via1 $x $y0
    via2 $x $y0
    vline metal3 $x $y0 $y1 0.4
    via2 $x $y1
    tap $ch $net $x
    lappend risers [list $x $y0 $y1 $net]
}

proc link {net x ch0 ch1} {
    global risers
    set y0 [track $ch0 $net]
    set y1 [track $ch1 $net]
    via2 $x $y0
    vline metal3 $x $y0 $y1 0.4
    via2 $x $y1
    tap $ch0 $net $x
    tap $ch1 $net $x
    lappend risers [list $x $y0 $y1 $net]
}

# one mos finger, diffusion bottom at yb, centred on x
proc mos {name gen w l x yb} {
    if {[string match *pfet* $gen]} { set s 0.18; set g0 0.205 } else { set s 0.155; set g0 0.16 }
    set def [devdef $gen w $w l $l nf 1 guard 0 topc 1 botc 0]
    place $name $def $x [expr {$yb + $w / 2.0 + $s}]
    set top [expr {$yb + $w}]
    return [dict create x $x l $l sx [expr {$x - $l / 2.0 - 0.145}] dx [expr {$x + $l / 2.0 + 0.145}] \
        yb $yb top $top gy [expr {$top + $g0 + 0.115}]]
}

# dummy with gate, source and drain in one piece
proc tie {d} {
    set top [dict get $d top]
    set gy [dict get $d gy]
    foreach side {sx dx} dir {1 -1} {
        set xs [dict get $d $side]
        rect metal1 [expr {$xs - $dir * 0.115}] [expr {$top - 0.3}] [expr {$xs + $dir * 0.5}] [expr {$gy + 0.115}]
    }
}

# a device and the wiring of its diffusion: stubs down to the channel below, or risers
# from the top of each strip up to the channel above. Gates are wired after every device
# is placed.
set placed [dict create]
proc device {spec x yb sdch gch mode} {
    global placed
    lassign $spec name gen w l sn dn gn
    set d [mos $name $gen $w $l $x $yb]
    if {$mode eq "stub"} {
        stub $sdch $sn [dict get $d sx] [expr {$yb + 0.1}]
        stub $sdch $dn [dict get $d dx] [expr {$yb + 0.1}]
    } else {
        rise $sdch $sn [dict get $d sx] [expr {$yb + $w - 0.3}]
        rise $sdch $dn [dict get $d dx] [expr {$yb + $w - 0.3}]
    }
    if {$gn eq "tie"} {
        tie $d
    } else {
        dict set d gate [list $gch $gn]
    }
    dict set placed $name $d
}

# row of fingers with their tops in line, so that short fingers keep short wires
proc row {devs x top gap sdch gch mode} {
    global gaps
    set gaps {}
    foreach spec $devs {
        set half [expr {[lindex $spec 3] / 2.0 + 0.29}]
        set x [expr {$x + $half}]
        device $spec $x [expr {$top - [lindex $spec 2]}] $sdch $gch $mode
        set x [expr {$x + $half + $gap}]
        lappend gaps [expr {$x - $gap / 2.0}]
    }
    set gaps [lrange $gaps 0 end-1]
    return $x
}

# gate stubs, each at the first place along its gate where no other stub comes near
proc free {net x y0 y1} {
    global stubs
    foreach s $stubs {
        lassign $s sx sy0 sy1 snet
        set dx [expr {abs($sx - $x)}]
        if {$dx >= 0.7 || ($snet eq $net && $dx < 0.01)} continue
        if {max($sy0, $sy1) > $y0 - 0.3 && min($sy0, $sy1) < $y1 + 0.3} { return 0 }
    }
    return 1
}

proc gates {} {
    global placed
    dict for {name d} $placed {
        if {![dict exists $d gate]} continue
        lassign [dict get $d gate] ch net
        set x [dict get $d x]
        set y0 [expr {[dict get $d gy] - 0.1}]
        set y1 [track $ch $net]
        set span [expr {max(0.0, [dict get $d l] / 2.0 - 0.25)}]
        set done 0
        foreach off {0 0.7 -0.7 1.4 -1.4 2.1 -2.1 2.8 -2.8 3.5 -3.5 5 -5} {
            if {abs($off) > $span} continue
            if {[free $net [expr {$x + $off}] $y0 $y1]} {
                stub $ch $net [expr {$x + $off}] $y0
                set done 1
                break
            }
        }
        if {!$done} { error "no free place for the gate stub of $name" }
    }
}

set P sky130_fd_pr__pfet_01v8_lvt
set N sky130_fd_pr__nfet_01v8_lvt
set Pk sky130_fd_pr__pfet_01v8
set Nk sky130_fd_pr__nfet_01v8

# vertical plan
set yrail 2.0
set ny0 2.6
set nyb [expr {$ny0 + 0.8}]
set ntop [expr {$nyb + 40}]
set ny1 [expr {$ntop + 0.5 + 0.8}]
set chBnets {
    vdd pbias nout pdump ndump vss
    ncas_local {vcopy chg} {sink_diode chg_p} {nsource dis} chg_n
    dis_n chg_gate_vc chg_gate_dump dis_p dis_gate_vc dis_gate_dump rst rst_n rst_gate
}
set chBtop [expr {$ny1 + 0.6 + 1.2 + [llength $chBnets] * 0.8 + 0.6}]
channel B $chBtop $chBnets
set yvdd [expr {$chBtop + 1.4}]

# switch row: its top lines up with the long rows, its channel sits below it
set syb [expr {$ntop - 4}]
set sy0 [expr {$syb - 0.8}]
set sy1 $ny1
channel S [expr {$sy0 - 0.6 - 1.2}] {
    vc {ptat nout} {pdump ndump} vdd vss
    chg_gate_vc chg_gate_dump dis_gate_vc dis_gate_dump rst_gate
    chg_n chg_p dis_n dis_p rst_n
}

# sink mirror abba between dummies, the cascode bias diode, the pdump level, and the sink
# cascode with its pad nearest the nout switches
set x2 2.0
set xe [row [list \
    [list nd0 $Nk 40 20 vss vss tie] \
    [list xnd_0 $Nk 40 20 sink_diode vss vcopy] [list xn1_0 $Nk 40 20 vss nsource vcopy] \
    [list xn1_1 $Nk 40 20 nsource vss vcopy] [list xnd_1 $Nk 40 20 vss sink_diode vcopy] \
    [list nd1 $Nk 40 20 vss vss tie] \
    [list xnci $Nk 10 1 sink_diode vcopy ncas_local] [list xna $Nk 1 3 vss ncas_local ncas_local] \
    [list xnpd $N 10 2 vss pdump pdump] [list xnpad $Nk 1.5 1 vss vss nout] \
    [list xn2 $Nk 10 1 nsource nout ncas_local] \
    ] [expr {$x2 + 1.0}] $ntop 1.3 B B rise]
set x2e [expr {$xe - 0.3}]
set gapsN $gaps

# switch row on a fixed pitch, so that every vc switch and its dump twin, and their
# buffers, sit one slot apart with wiring of the same shape
set pitch 2.2
set xs [expr {$x2e + 2.2}]
set slot0 [expr {$xs + 1.6}]
proc slot {k} { global slot0 pitch; return [expr {$slot0 + $k * $pitch}] }
set switches {
    0 {xnsv Nk 0.42 0.5 vc nout dis_gate_vc}
    1 {xnsd Nk 0.42 0.5 ndump nout dis_gate_dump}
    2 {xnrst Nk 4 1 vss vc rst_gate}
    3 {xnr1 Nk 0.42 0.15 vss rst_n rst}
    4 {xnr2 Nk 0.84 0.15 vss rst_gate rst_n}
    5 {xnd1 Nk 0.42 0.15 vss dis_n dis}
    6 {xnd2 Nk 0.42 0.15 vss dis_p dis_n}
    7 {xnd3 Nk 0.42 0.15 vss dis_gate_vc dis_n}
    8 {xnd4 Nk 0.42 0.15 vss dis_gate_dump dis_p}
    9 {xnc1 Nk 0.42 0.15 vss chg_n chg}
    10 {xnc2 Nk 0.42 0.15 vss chg_p chg_n}
    11 {xnc3 Nk 0.42 0.15 vss chg_gate_vc chg_p}
    12 {xnc4 Nk 0.42 0.15 vss chg_gate_dump chg_n}
    15 {xpsv P 1 0.35 vc ptat chg_gate_vc}
    16 {xpsd P 1 0.35 pdump ptat chg_gate_dump}
    17 {xpc1 Pk 0.84 0.15 vdd chg_n chg}
    18 {xpc2 Pk 0.84 0.15 vdd chg_p chg_n}
    19 {xpc3 Pk 0.84 0.15 vdd chg_gate_vc chg_p}
    20 {xpc4 Pk 0.84 0.15 vdd chg_gate_dump chg_n}
    21 {xpd1 Pk 0.84 0.15 vdd dis_n dis}
    22 {xpd2 Pk 0.84 0.15 vdd dis_p dis_n}
    23 {xpd3 Pk 0.84 0.15 vdd dis_gate_vc dis_n}
    24 {xpd4 Pk 0.84 0.15 vdd dis_gate_dump dis_p}
    25 {xpr1 Pk 0.84 0.15 vdd rst_n rst}
    26 {xpr2 Pk 1.68 0.15 vdd rst_gate rst_n}
}
foreach {k spec} $switches {
    lset spec 1 [set [lindex $spec 1]]
    device $spec [slot $k] $syb S B stub
}
set xsn [expr {[slot 12] + 1.0}]
set xsp [expr {[slot 15] - 1.0}]
set xse [expr {[slot 26] + 1.0}]

# own well: the cascode bias as two fingers and the ndump level
set x3 [expr {$xse + 3.2}]
set xe [row [list \
    [list xpa_0 $P 40 5 vdd ncas_local pbias] [list xpa_1 $P 40 5 ncas_local vdd pbias] \
    [list xpnd $P 2 2 vdd ndump ndump] \
    ] [expr {$x3 + 1.0}] $ntop 1.3 B B rise]
set x3e [expr {$xe - 0.3}]
set gapsC $gaps

# outputs up to the gates they drive, each over its own driver
# ptat stays in channel S, where its port is, so that its wire adds little to C during CHARGE.
foreach {net k} {
    nout 0 ndump 1 rst_n 3 rst_gate 4 dis_n 5 dis_p 6 dis_gate_vc 7 dis_gate_dump 8
    chg_n 9 chg_p 10 chg_gate_vc 11 chg_gate_dump 12 pdump 16
} {
    link $net [slot $k] S B
}

gates

# wells and rings
ring p $x2 $ny0 $x2e $ny1 {w e}
rect nwell [expr {$x3 - 0.9}] [expr {$ny0 - 0.9}] [expr {$x3e + 0.9}] [expr {$ny1 + 0.9}]
ring n $x3 $ny0 $x3e $ny1 {w}
ring p $xs $sy0 $xsn $sy1 {w}
rect nwell [expr {$xsp - 0.9}] [expr {$sy0 - 0.9}] [expr {$xse + 0.9}] [expr {$sy1 + 0.9}]
ring n $xsp $sy0 $xse $sy1 {w}
foreach x $gapsN { strip p $x $ny0 $ny1 }
foreach x $gapsC { strip n $x $ny0 $ny1 }

# supplies: vss rail below, vdd rail on top, each down an edge to its track
set xw [expr {$x2 - 0.3}]
set xv [expr {$x3e + 1.2}]
set xmax [expr {$xv + 0.9}]
hline metal2 [expr {$yrail / 2.0 + 0.2}] 0 $xmax $yrail
vline metal1 $xw 0.5 [track B vss] 0.37
via1 $xw 1.2
via1 $xw [track B vss]
tap B vss $xw
hline metal2 [expr {$yvdd + 1.0}] 0 $xmax 2.0
foreach x [list $xw $xv] {
    vline metal1 $x [track B vdd] [expr {$yvdd + 1.0}] 0.37
    via1 $x [track B vdd]
    via1 $x [expr {$yvdd + 1.0}]
    tap B vdd $x
}
stub B vdd [expr {$x3 - 0.3}] $ny1 0.37
set x [expr {$xs - 0.3}]
vline metal1 $x 0.5 $sy0 0.37
via1 $x 1.2
via1 $x [track S vss]
tap S vss $x
stub S vdd [expr {$xsp - 0.3}] $sy0 0.37
stub B vdd [expr {$xsp - 0.3}] $sy1 0.37

# met2 tracks; nets that share a track must not meet
set spans [dict create]
dict for {key points} $taps {
    lassign $key ch net
    set y [track $ch $net]
    set xa [expr {[tcl::mathfunc::min {*}$points] - 0.2}]
    set xb [expr {[tcl::mathfunc::max {*}$points] + 0.2}]
    if {![dict exists $spans "$ch $y"]} { dict set spans "$ch $y" {} }
    foreach other [dict get $spans "$ch $y"] {
        lassign $other a b n
        if {$xa < $b + 0.6 && $xb > $a - 0.6} { error "$net meets $n on a shared track" }
    }
    dict lappend spans "$ch $y" [list $xa $xb $net]
    hline metal2 $y $xa $xb 0.3

    # close vias leave a narrow notch between their pads, which is filled
    set points [lsort -real $points]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {$b - $a < 1.0} { rect metal2 [expr {$a - 0.2}] [expr {$y - 0.2}] [expr {$b + 0.2}] [expr {$y + 0.2}] }
    }
}

# no stub may pass a stub or via of another net, and no riser another riser
set n [llength $stubs]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $stubs $i] xa a0 a1 na wa
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $stubs $j] xb b0 b1 nb wb
        set room [expr {max($wa, $wb) / 2.0 + 0.3}]
        if {$na eq $nb || abs($xa - $xb) >= $room} continue
        if {max($a0, $a1) > min($b0, $b1) - 0.3 && min($a0, $a1) < max($b0, $b1) + 0.3} {
            error "$na at $xa passes $nb at $xb"
        }
    }
}
set n [llength $risers]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $risers $i] xa a0 a1 na
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $risers $j] xb b0 b1 nb
        if {$na eq $nb || abs($xa - $xb) >= 0.7} continue
        if {max($a0, $a1) > min($b0, $b1) - 0.3 && min($a0, $a1) < max($b0, $b1) + 0.3} {
            error "$na at $xa crosses $nb at $xb"
        }
    }
}

# ports
proc pin {name layer x y n} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $n
}
proc first {ch net} { global taps; return [tcl::mathfunc::min {*}[dict get $taps "$ch $net"]] }
pin vdd metal2 [expr {$xmax / 2.0}] [expr {$yvdd + 1.0}] 1
pin vss metal2 [expr {$xmax / 2.0}] [expr {$yrail / 2.0 + 0.2}] 2
pin pbias metal2 [first B pbias] [track B pbias] 3
pin ptat metal2 [first S ptat] [track S ptat] 4
pin vcopy metal2 [first B vcopy] [track B vcopy] 5
pin chg metal2 [first B chg] [track B chg] 6
pin dis metal2 [first B dis] [track B dis] 7
pin rst metal2 [first B rst] [track B rst] 8
pin vc metal2 [first S vc] [track S vc] 9

# finger centres, for the centroid distances and the gradient bench
set handle [open tsen_steer.fingers w]
dict for {name d} $placed { puts $handle [list $name [dict get $d x] [dict get $d yb] [dict get $d l]] }
close $handle

gds write tsen_steer.gds
quit -noprompt
