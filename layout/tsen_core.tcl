file mkdir build/layout
cd build/layout
load tsen_core

# painting
proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {layer x y h} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }

proc via1 {x y} { square metal1 $x $y 0.16; square metal2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2 {x y} { square metal2 $x $y 0.2; square metal3 $x $y 0.2; square via2 $x $y 0.14 }

proc vline {layer x y0 y1 w} { rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1 }
proc hline {layer y x0 x1 w} { rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}] }

# tap ring around an inner box, with met1 on the sides listed
proc ring {kind x0 y0 x1 y1 sides} {
    if {$kind eq "p"} { set diff psubdiff; set cont psc } else { set diff nsubdiff; set cont nsc }
    set w 0.6
    set xa [expr {$x0 - $w}]; set xb [expr {$x1 + $w}]
    set ya [expr {$y0 - $w}]; set yb [expr {$y1 + $w}]
    set segs [list \
        s [list $xa $ya $xb $y0] n [list $xa $y1 $xb $yb] \
        w [list $xa $y0 $x0 $y1] e [list $x1 $y0 $xb $y1]]
    foreach {side seg} $segs {
        lassign $seg a b c d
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

# devices from the kit's generators, placed by their own origin
set defs [dict create]
proc devdef {gen args} {
    global defs
    set key "$gen $args"
    if {![dict exists $defs $key]} {
        box 0 0 0 0
        magic::gencell sky130::$gen tmp {*}$args
        dict set defs $key [instance list celldef tmp]
        select cell tmp
        delete
    }
    return [dict get $defs $key]
}

proc place {name def x y} {
    box 0 0 0 0
    set inst [getcell $def child 0 0 parent [um $x] [um $y]]
    select cell $inst
    identify $name
    select clear
}

# channels of met2 tracks between the rows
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

# met1 stub from a terminal to a track
proc stub {ch net x y0 {w 0.23}} {
    global stubs
    set y1 [track $ch $net]
    vline metal1 $x $y0 $y1 $w
    via1 $x $y1
    tap $ch $net $x
    lappend stubs [list $x $y0 $y1 $net]
}

# met3 riser from a met1 terminal, or a met2 track, to a track
proc rise {ch net x y0 {from m1}} {
    global risers
    set y1 [track $ch $net]
    if {$from eq "m1"} { via1 $x $y0 }
    via2 $x $y0
    vline metal3 $x $y0 $y1 0.4
    via2 $x $y1
    tap $ch $net $x
    lappend risers [list $x $y0 $y1 $net]
}

proc join3 {net x ch0 ch1} {
    tap $ch0 $net $x
    rise $ch1 $net $x [track $ch0 $net] m2
}

# one mos device of nf fingers with its diffusion bottom at yb and its centre at x
proc mos {name gen w l x yb {nf 1}} {
    if {[string match *pfet* $gen]} { set s 0.18; set g0 0.205 } else { set s 0.155; set g0 0.16 }
    set def [devdef $gen w $w l $l nf $nf guard 0 topc 1 botc 0]
    set oy [expr {$yb + $w / 2.0 + $s}]
    place $name $def $x $oy
    set top [expr {$yb + $w}]
    set pitch [expr {$l + 0.29}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$x0 + $k * $pitch}] }
    return [dict create x $x l $l sx [lindex $strips 0] dx [lindex $strips end] strips $strips \
        yb $yb top $top gy [expr {$top + $g0 + 0.115}] half [expr {$nf * $pitch / 2.0 + 0.145}]]
}

# dummy with its gate on both diffusion strips
proc tie {d} {
    set top [dict get $d top]
    set gy [dict get $d gy]
    foreach side {sx dx} dir {1 -1} {
        set xs [dict get $d $side]
        rect metal1 [expr {$xs - $dir * 0.115}] [expr {$top - 0.3}] [expr {$xs + $dir * 0.5}] [expr {$gy + 0.115}]
    }
}

# row of devices, each given by name, generator, w, l and the nets of its left strip,
# right strip and gate, and optionally a number of fingers whose strips alternate between
# the two nets. The strips drop to the channel below, or rise in met3 to the channel above.
proc row {devs x yb gap sdch gch {sd stub}} {
    global placed gaps
    set gaps {}
    foreach dev $devs {
        lassign $dev name gen w l sn dn gn nf
        if {$nf eq ""} { set nf 1 }
        set half [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
        set x [expr {$x + $half}]
        set d [mos $name $gen $w $l $x $yb $nf]
        set k 0
        foreach xs [dict get $d strips] {
            set net [expr {$k % 2 ? $dn : $sn}]
            if {$sd eq "stub"} {
                stub $sdch $net $xs [expr {$yb + 0.1}]
            } else {
                rise $sdch $net $xs [expr {$yb + $w / 2.0}]
            }
            incr k
        }
        if {$gn eq "tie"} {
            tie $d
            dict set placed $name $d
        } elseif {$nf == 1} {
            dict set placed $name $d
            dict set placed $name gate [list $gch $gn]
        } else {
            for {set k 0} {$k < $nf} {incr k} {
                set xg [expr {([lindex [dict get $d strips] $k] + [lindex [dict get $d strips] $k+1]) / 2.0}]
                dict set placed ${name}_$k [dict merge $d [dict create x $xg gate [list $gch $gn]]]
            }
        }
        set x [expr {$x + $half + $gap}]
        lappend gaps [expr {$x - $gap / 2.0}]
    }
    set gaps [lrange $gaps 0 end-1]
    return $x
}

# tap strip between fingers, so that no diffusion is far from a tap
proc strip {kind x y0 y1} {
    if {$kind eq "p"} { set diff psubdiff; set cont psc } else { set diff nsubdiff; set cont nsc }
    vline $diff $x $y0 $y1 0.5
    vline $cont $x [expr {$y0 + 0.2}] [expr {$y1 - 0.2}] 0.17
    vline locali $x [expr {$y0 - 0.3}] [expr {$y1 + 0.3}] 0.33
}

# a stub place is free when no other stub or via lies within 0.7 um on its way
proc free {net x y0 y1} {
    global stubs risers
    foreach s $stubs {
        lassign $s sx sy0 sy1 snet
        set dx [expr {abs($sx - $x)}]
        if {$dx >= 0.7 || ($snet eq $net && $dx < 0.01)} continue
        if {max($sy0, $sy1) > $y0 - 0.3 && min($sy0, $sy1) < $y1 + 0.3} { return 0 }
    }
    foreach s $risers {
        lassign $s sx sy0 sy1 snet
        if {abs($sy1 - $y1) < 0.01 && abs($sx - $x) < 0.7 && abs($sx - $x) >= 0.01} { return 0 }
    }
    return 1
}

# gate stubs, placed after all rows. A short gate that finds no free place gets a stub
# that jogs sideways below the channel's lowest track.
proc gates {names} {
    global placed tracks stubs
    foreach name $names {
        set d [dict get $placed $name]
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
        if {$done} continue
        set yj [expr {[tcl::mathfunc::min {*}[dict values [dict get $tracks $ch]]] - 1.0}]
        foreach off {0.7 -0.7 1.4 -1.4 2.1 -2.1} {
            set xj [expr {$x + $off}]
            set clear [expr {[free $net $x $y0 $yj] && [free $net $xj $yj $y1]}]
            for {set xs [expr {min($x, $xj)}]} {$clear && $xs <= max($x, $xj)} {set xs [expr {$xs + 0.35}]} {
                set clear [free $net $xs $yj $yj]
            }
            if {$clear} break
        }
        if {!$clear} { error "no free place for the gate stub of $name" }
        vline metal1 $x $y0 $yj 0.23
        hline metal1 $yj [expr {min($x, $xj) - 0.115}] [expr {max($x, $xj) + 0.115}] 0.23
        for {set xs [expr {min($x, $xj)}]} {$xs <= max($x, $xj)} {set xs [expr {$xs + 0.35}]} {
            lappend stubs [list $xs $yj $yj $net]
        }
        lappend stubs [list $x $y0 $yj $net]
        stub $ch $net $xj $yj
    }
}

set placed [dict create]
set P sky130_fd_pr__pfet_01v8_lvt
set N sky130_fd_pr__nfet_01v8_lvt
set Pk sky130_fd_pr__pfet_01v8
set Nk sky130_fd_pr__nfet_01v8

# vertical plan
set yrail 2.0
set b3y0 2.6
set b3yb [expr {$b3y0 + 0.8}]
set b3y1 [expr {$b3yb + 40 + 0.5 + 0.8}]
set chBtop [expr {$b3y1 + 0.6 + 1.2 + 16 * 0.8 + 0.6}]
channel B $chBtop {{vss ptat} {na nx pc} {nb ms} {rt pb} {ve1 pa} {pr sense} pe ne pbias pcas kick_n vdd ng ncas det kick}
set b2y0 [expr {$chBtop + 1.2}]
set b2yb [expr {$b2y0 + 0.8}]
set b2y1 [expr {$b2yb + 40 + 0.5 + 0.8}]
set chMtop [expr {$b2y1 + 0.6 + 1.2 + 9 * 0.8 + 0.6}]
channel M $chMtop {vdd pa pb pc pcas pbias {ncas kick_n} {ng det} kick}
set b1y0 [expr {$chMtop + 1.2}]
set b1yb [expr {$b1y0 + 0.8}]
set b1y1 [expr {$b1yb + 80 + 0.5 + 0.8}]
set chTtop [expr {$b1y1 + 0.6 + 1.2 + 0.8 + 0.6}]
channel T $chTtop {pbias}
set yvdd [expr {$chTtop + 1.4}]

# pmos row: mirror sides a and b and the ptat copy c, abccbaabccba
set x1 2.0
set xe [row [list \
    [list pd0 $P 80 20 vdd vdd tie] \
    [list xmpa_0 $P 80 20 vdd pa pbias] [list xmpb_0 $P 80 20 vdd pb pbias] \
    [list xmpc_0 $P 80 20 vdd pc pbias] [list xmpc_1 $P 80 20 pc vdd pbias] \
    [list xmpb_1 $P 80 20 pb vdd pbias] [list xmpa_1 $P 80 20 pa vdd pbias] \
    [list xmpa_2 $P 80 20 vdd pa pbias] [list xmpb_2 $P 80 20 vdd pb pbias] \
    [list xmpc_2 $P 80 20 vdd pc pbias] [list xmpc_3 $P 80 20 pc vdd pbias] \
    [list xmpb_3 $P 80 20 pb vdd pbias] [list xmpa_3 $P 80 20 pa vdd pbias] \
    [list pd1 $P 80 20 vdd vdd tie] \
    ] [expr {$x1 + 1.0}] $b1yb 1.3 M T]
set x1e [expr {$xe - 0.3}]
set gaps1 $gaps

# middle row: nmos pair abba and its cascodes abba, then a well with the pmos
# cascodes abba and the pcas replica, the ncas and sense copies, the kick, and at the
# east edge the copy's cascode
set x2 $x1
set xe [row [list \
    [list nd0 $N 40 20 vss vss tie] \
    [list xmna_0 $N 40 20 rt na ng] [list xmnb_0 $N 40 20 ve1 nb ng] \
    [list xmnb_1 $N 40 20 nb ve1 ng] [list xmna_1 $N 40 20 na rt ng] \
    [list nd1 $N 40 20 vss vss tie] \
    [list nd2 $N 20 4 vss vss tie] \
    [list xmnac_0 $N 20 4 na pbias ncas] [list xmnbc_0 $N 20 4 nb ng ncas] \
    [list xmnbc_1 $N 20 4 ng nb ncas] [list xmnac_1 $N 20 4 pbias na ncas] \
    [list nd3 $N 20 4 vss vss tie] \
    ] [expr {$x2 + 1.0}] $b2yb 1.3 B M]
set x2e [expr {$xe - 0.3}]
set gaps2 $gaps
set x3 [expr {$x2e + 0.6 + 1.0 + 0.6}]
set xe [row [list \
    [list pd2 $P 40 4 vdd vdd tie] \
    [list xmpac_0 $P 40 4 pa pbias pcas] [list xmpbc_0 $P 40 4 pb ng pcas] \
    [list xmpbc_1 $P 40 4 ng pb pcas] [list xmpac_1 $P 40 4 pbias pa pcas] \
    [list xmpg_0 $P 40 4 pr pcas pcas] [list xmpg_1 $P 40 4 pcas pr pcas] \
    [list pd3 $P 40 4 vdd vdd tie] \
    [list xmnu $P 40 2.5 vdd ncas pbias] [list xmss $P 40 2.5 vdd sense pbias] \
    [list xmssc $P 10 1 sense det pcas] \
    [list xmki1p $Pk 0.42 1 vdd kick det] [list xmki2p $Pk 0.42 0.5 vdd kick_n kick] \
    [list xmkn $Pk 2 0.5 vdd ng kick_n] [list xmkc $Pk 1 0.5 vdd ncas kick_n] \
    ] [expr {$x3 + 1.0}] $b2yb 1.3 B M]
set x3e [expr {$xe - 0.3}]
set gaps3 $gaps

# the copy's cascode ends the row at the east edge, under the end of the pmos row. Its two
# fingers share the drain, which halves the diffusion on ptat.
set group [list \
    [list pd4 $P 40 4 vdd vdd tie] \
    [list xmpcc $P 40 4 pc ptat pcas 2] \
    [list pd5 $P 40 4 vdd vdd tie] \
    ]
set span -1.3
foreach dev $group {
    lassign $dev name gen w l sn dn gn nf
    if {$nf eq ""} { set nf 1 }
    set span [expr {$span + $nf * ($l + 0.29) + 0.29 + 1.3}]
}
set x5 [expr {$x1e - 1.0 - $span}]
set xe [row $group $x5 $b2yb 1.3 B M]
set gaps3 [concat $gaps3 [expr {$x5 - 0.65}] $gaps]
set xpc [dict get $placed pd4 x]

# pnp array: q8 around q1, bias and dummy devices around them
set pnp [devdef sky130_fd_pr__pnp_05v5_W3p40L3p40]
set px0 [expr {$x1 + 0.9}]
set ax [expr {$px0 + 1.2}]
set ay [expr {$b3y0 + 1.2}]
set grid {
    {d d  d  d  d}
    {d q8 q8 q8 d}
    {qn q8 q1 q8 qp}
    {d q8 q8 q8 d}
    {d d  d  d  d}
}
set n8 0
set nd 0
for {set j 0} {$j < 5} {incr j} {
    for {set i 0} {$i < 5} {incr i} {
        set kind [lindex $grid [expr {4 - $j}] $i]
        set cx [expr {$ax + $i * 6.44}]
        set cy [expr {$ay + $j * 6.44}]
        switch $kind {
            q1 { set name xq1 }
            q8 { set name xq8_$n8; incr n8 }
            qn { set name xqn }
            qp { set name xqp }
            d  { set name qd$nd; incr nd }
        }
        place $name $pnp $cx $cy
        dict set emit $i,$j [list [expr {$cx + 3.35}] [expr {$cy + 3.35}]]
        # base to collector
        rect locali [expr {$cx + 3.0}] [expr {$cy + 5.6}] [expr {$cx + 3.7}] [expr {$cy + 6.2}]
        if {$kind eq "d"} {
            rect locali [expr {$cx + 3.0}] [expr {$cy + 4.9}] [expr {$cx + 3.7}] [expr {$cy + 5.6}]
        }
    }
}
set px1 [expr {$ax + 4 * 6.44 + 6.7 + 1.2}]
set py1 [expr {$ay + 4 * 6.44 + 6.7 + 1.2}]
ring p $px0 $b3y0 $px1 $py1 {n s w e}

# q8 emitters joined in met1 around q1
foreach {a b} {1,1 3,1 1,3 3,3 1,1 1,3 3,1 3,3} {
    lassign [dict get $emit $a] xa ya
    lassign [dict get $emit $b] xb yb
    rect metal1 [expr {$xa - 0.5}] [expr {$ya - 0.5}] [expr {$xb + 0.5}] [expr {$yb + 0.5}]
}
lassign [dict get $emit 2,2] x y; rise B ve1 $x $y
lassign [dict get $emit 0,2] x y; rise B ne $x $y
lassign [dict get $emit 4,2] x y; rise B pe $x $y

# resistor array: dummy, r1 (19), rx (38), dummy
set rx0 [expr {$px1 + 0.6 + 1.2}]
set rdef [devdef sky130_fd_pr__res_high_po_1p41 l 12.5 nx 59 guard 0]
lassign [dict get $emit 3,1] xe8 ye8
set rcx [expr {$rx0 + 1.4 + 55.715}]
set rcy [expr {$ye8 + 7.2475}]
place xres $rdef $rcx $rcy
proc seg {k} { global rcx; return [expr {$rcx + ($k - 29) * 1.89}] }
set ptop [expr {$rcy + 7.2475}]
set pbot [expr {$rcy - 7.2475}]
proc bridge {k y} { rect metal1 [expr {[seg $k] + 0.3}] [expr {$y - 0.9}] [expr {[seg [expr {$k + 1}]] - 0.3}] [expr {$y + 0.9}] }
for {set k 1} {$k < 19} {incr k} { bridge $k [expr {($k - 1) % 2 == 0 ? $pbot : $ptop}] }
for {set k 20} {$k < 57} {incr k} { bridge $k [expr {($k - 20) % 2 == 0 ? $pbot : $ptop}] }
set rx1 [expr {$rcx + 55.715 + 1.4}]

# start-up sink: ten long devices in series, two rows of five
set sdef [devdef $Nk w 0.5 l 20 nf 5 guard 0 topc 1 botc 0]
set sw [expr {5 * 20.29 / 2.0}]
set scx [expr {($rx0 + $rx1) / 2.0 + 1.5}]
set syb [expr {$rcy + 8.53 + 1.8}]
set sya [expr {$syb + 2.4}]
place xmsra $sdef $scx [expr {$sya + 0.25 + 0.155}]
place xmsrb $sdef $scx [expr {$syb + 0.25 + 0.155}]
set sl [expr {$scx - $sw}]
set sr [expr {$scx + $sw}]
foreach yb [list $sya $syb] {
    set gy [expr {$yb + 0.5 + 0.275}]
    rect metal1 [expr {$sl - 1.2}] [expr {$gy - 0.115}] [expr {$sr - 0.5}] [expr {$gy + 0.115}]
}
vline metal1 [expr {$sl - 1.0}] [expr {$syb + 0.5}] [expr {$sya + 0.9}] 0.3
rect metal1 [expr {$sr - 0.115}] [expr {$syb}] [expr {$sr + 0.8}] [expr {$syb + 0.5}]
rect metal1 [expr {$sr - 0.115}] [expr {$sya}] [expr {$sr + 0.8}] [expr {$sya + 0.5}]
vline metal1 [expr {$sr + 0.65}] $syb [expr {$sya + 0.5}] 0.3
rect metal1 [expr {$sl - 0.115}] [expr {$syb - 1.2}] [expr {$sl + 0.115}] [expr {$syb + 0.3}]
rect metal1 [expr {$rx0 - 0.3}] [expr {$syb - 1.2}] [expr {$sl + 0.115}] [expr {$syb - 0.9}]
rise B det $sl [expr {$sya + 0.25}]
rise B vdd [expr {$sl - 1.0}] [expr {$sya + 0.6}]
set ry1 [expr {$sya + 2.5}]
ring p $rx0 $b3y0 $rx1 $ry1 {n s w e}

# resistor ends
rise B rt [seg 1] $ptop
rise B vdd [seg 20] $ptop
rise B pr [seg 57] $ptop
foreach k {0 58} {
    vline metal1 [seg $k] [expr {$b3y0 - 0.3}] $pbot 0.8
    vline metal1 [seg $k] $ptop [expr {$ry1 + 0.3}] 0.8
}
via1 [seg 19] $pbot
via1 $xe8 $ye8
hline metal2 $pbot $xe8 [seg 19] 0.4
vline metal2 $xe8 $ye8 $pbot 0.4

# bottom nmos row: the pcas and ncas legs and the kick
set x4 [expr {$rx1 + 0.6 + 1.2 + 0.6}]
set xe [row [list \
    [list xmns_0 $N 40 20 pe ms ng] [list xmns_1 $N 40 20 ms pe ng] \
    [list xmnsc $N 40 4 ms pcas ncas] [list xmng $N 40 4 nx ncas ncas] [list xmnt $N 3 4 ne nx ncas] \
    [list xmki1n $Nk 0.42 1 vss kick det] [list xmki2n $Nk 0.42 0.5 vss kick_n kick] \
    [list xmkp $Nk 0.42 2 vss pbias kick] \
    ] [expr {$x4 + 1.0}] $b3yb 1.3 B B rise]
set x4e [expr {$xe - 0.3}]
set gaps4 $gaps

gates [dict keys $placed]

# wells and rings of the mos rows
set xr [expr {max($x1e, $x3e, $x4e)}]
rect nwell [expr {$x1 - 0.9}] [expr {$b1y0 - 0.9}] [expr {$xr + 0.9}] [expr {$b1y1 + 0.9}]
ring n $x1 $b1y0 $xr $b1y1 {w e}
ring p $x2 $b2y0 $x2e $b2y1 {w e}
rect nwell [expr {$x3 - 0.9}] [expr {$b2y0 - 0.9}] [expr {$xr + 0.9}] [expr {$b2y1 + 0.9}]
ring n $x3 $b2y0 $xr $b2y1 {w e}
ring p $x4 $b3y0 $xr $b3y1 {w e}
foreach x $gaps1 { strip n $x $b1y0 $b1y1 }
foreach x $gaps2 { strip p $x $b2y0 $b2y1 }
foreach x $gaps3 { strip n $x $b2y0 $b2y1 }
foreach x $gaps4 { strip p $x $b3y0 $b3y1 }

# supplies: vss rail and spine on the left, vdd rail on top
set xw [expr {$x1 - 0.3}]
set xmax [expr {$xr + 0.9}]
hline metal2 [expr {$yrail / 2.0 + 0.2}] 0 $xmax $yrail
foreach x [list [expr {$px0 + 3}] [expr {$px1 - 3}] [expr {$rx0 + 3}] [expr {$rx1 - 3}] [expr {$x4 - 0.3}] [expr {$xr + 0.3}]] {
    vline metal1 $x 0.5 $b3y0 0.6
    via1 $x 1.2
}
vline metal1 $xw 0.5 $b2y1 0.37
via1 $xw 1.2
via1 $xw [track B vss]
tap B vss $xw
hline metal2 [expr {$yvdd + 1.0}] 0 $xmax 2.0
foreach x [list $xw [expr {$xr + 0.3}]] {
    vline metal1 $x [track M vdd] [expr {$yvdd + 1.0}] 0.37
    via1 $x [track M vdd]
    via1 $x [expr {$yvdd + 1.0}]
    tap M vdd $x
}
foreach x [list [expr {$x3 - 0.3}] [expr {$xr + 0.3}]] {
    stub B vdd $x $b2y0 0.37
}

# joins between channels, in met3 over the rows
set xj [expr {$x4 + 3.3}]
foreach net {ng pb ncas pa vdd pbias pcas det kick kick_n} {
    join3 $net $xj B M
    set xj [expr {$xj + 1.0}]
}
join3 pbias [expr {$x1 + 60.0}] M T
join3 pc $xpc B M

# ptat runs on its track to the pin at the east edge
tap B ptat [expr {$xmax - 0.2}]

# met2 tracks, where nets that share a track must not meet
set spans [dict create]
dict for {key xs} $taps {
    lassign $key ch net
    set y [track $ch $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {![dict exists $spans "$ch $y"]} { dict set spans "$ch $y" {} }
    foreach other [dict get $spans "$ch $y"] {
        lassign $other a b n
        if {$x0 < $b + 0.6 && $x1 > $a - 0.6} { error "$net meets $n on a shared track" }
    }
    dict lappend spans "$ch $y" [list $x0 $x1 $net]
    hline metal2 $y $x0 $x1 0.3

    # vias close together on a track leave a narrow notch between their pads, which is filled
    set xs [lsort -real $xs]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        if {$xb - $xa < 1.0} { rect metal2 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}] }
    }
}

# no stub or riser may cross one of another net
foreach list [list $stubs $risers] {
    set n [llength $list]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $list $i] xa a0 a1 na
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $list $j] xb b0 b1 nb
            if {$na eq $nb || abs($xa - $xb) >= 0.7} continue
            if {max($a0, $a1) > min($b0, $b1) - 0.3 && min($a0, $a1) < max($b0, $b1) + 0.3} {
                error "$na at $xa crosses $nb at $xb"
            }
        }
    }
}

# ports
proc pin {name layer x y n} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $n
}
pin vdd metal2 [expr {$xmax / 2.0}] [expr {$yvdd + 1.0}] 1
pin vss metal2 [expr {$rx1 / 2.0}] [expr {$yrail / 2.0 + 0.2}] 2
pin ve1 metal2 [expr {[lindex [dict get $taps "B ve1"] 0]}] [track B ve1] 3
pin pbias metal2 [expr {[lindex [dict get $taps "B pbias"] 0]}] [track B pbias] 4
pin pcas metal2 [expr {[lindex [dict get $taps "B pcas"] 0]}] [track B pcas] 5
pin ncas metal2 [expr {[lindex [dict get $taps "B ncas"] 0]}] [track B ncas] 6
pin ptat metal2 [expr {$xmax - 0.2}] [track B ptat] 7

# finger centres, for the centroid distances and the gradient bench
set handle [open tsen_core.fingers w]
dict for {name d} $placed { puts $handle [list $name [dict get $d x] [dict get $d yb] [dict get $d l]] }
close $handle

gds write tsen_core.gds
quit -noprompt
