# rows of fingers over met2 channels, shared by the block scripts

# tap ring around an inner box, with met1 on the sides listed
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

# tap strip between two fingers
proc strip {kind x y0 y1} {
    if {$kind eq "p"} { set diff psubdiff; set cont psc } else { set diff nsubdiff; set cont nsc }
    vline $diff $x $y0 $y1 0.5
    vline $cont $x [expr {$y0 + 0.2}] [expr {$y1 - 0.2}] 0.17
    vline locali $x [expr {$y0 - 0.3}] [expr {$y1 + 0.3}] 0.33
}

# met2 channels, one track for each group of nets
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
    lappend stubs [list $x $y0 $y1 $net]
}

# met3 column between the same net's tracks in two channels
proc join3 {net x ch0 ch1} {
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

# one finger, diffusion bottom at yb, centred on x
proc mos {name gen w l x yb} {
    if {[string match *pfet* $gen]} { set s 0.18; set g0 0.205 } else { set s 0.155; set g0 0.16 }
    set def [devdef $gen w $w l $l nf 1 guard 0 topc 1 botc 0]
    place $name $def $x [expr {$yb + $w / 2.0 + $s}]
    set top [expr {$yb + $w}]
    return [dict create x $x l $l sx [expr {$x - $l / 2.0 - 0.145}] dx [expr {$x + $l / 2.0 + 0.145}] \
        yb $yb top $top gy [expr {$top + $g0 + 0.115}]]
}

# dummy gate onto both strips
proc tie {d} {
    set top [dict get $d top]
    set gy [dict get $d gy]
    foreach side {sx dx} dir {1 -1} {
        set xs [dict get $d $side]
        rect metal1 [expr {$xs - $dir * 0.115}] [expr {$top - 0.3}] [expr {$xs + $dir * 0.5}] [expr {$gy + 0.115}]
    }
}

# row of fingers {name gen w l left right gate}, strips to channel sdch and gates to gch
# A gate named tie is a dummy's, and one named bar is joined by the caller.
proc row {devs x yb gap sdch gch} {
    global placed gaps
    set gaps {}
    foreach dev $devs {
        lassign $dev name gen w l sn dn gn
        set half [expr {$l / 2.0 + 0.29}]
        set x [expr {$x + $half}]
        set d [mos $name $gen $w $l $x $yb]
        dict set placed $name $d
        stub $sdch $sn [dict get $d sx] [expr {$yb + 0.1}]
        stub $sdch $dn [dict get $d dx] [expr {$yb + 0.1}]
        if {$gn eq "tie"} {
            tie $d
        } elseif {$gn ne "bar"} {
            dict set placed $name gate [list $gch $gn]
        }
        set x [expr {$x + $half + $gap}]
        lappend gaps [expr {$x - $gap / 2.0}]
    }
    set gaps [lrange $gaps 0 end-1]
    return [expr {$x - $gap + 1.0}]
}

# a place is free when no stub or via of another net lies within 0.7 um on the way
proc free {net x y0 y1} {
    global stubs risers
    foreach s [concat $stubs $risers] {
        lassign $s sx sy0 sy1 snet
        set dx [expr {abs($sx - $x)}]
        if {$dx >= 0.7 || ($snet eq $net && $dx < 0.01)} continue
        if {max($sy0, $sy1) > min($y0, $y1) - 0.3 && min($sy0, $sy1) < max($y0, $y1) + 0.3} { return 0 }
    }
    return 1
}

# gate stubs after all rows, each at the first free place along its gate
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
        foreach off {0 0.7 -0.7 1.4 -1.4 2.1 -2.1 2.8 -2.8 3.5 -3.5 5 -5 7 -7} {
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

# ports
proc pin {name layer x y n} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $n
}
proc trackpin {name ch n} {
    global taps
    pin $name metal2 [lindex [lsort -real [dict get $taps "$ch $name"]] 0] [track $ch $name] $n
}
