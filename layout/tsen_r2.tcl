source [file join [file dirname [file normalize [info script]]] paint.tcl]

file mkdir build/layout
cd build/layout
load tsen_r2

# tap strip along a line, horizontal (h) at y = c or vertical (v) at x = c
proc tapline {kind dir c a b} {
    if {$kind eq "p"} { set diff psubdiff; set cont psc } else { set diff nsubdiff; set cont nsc }
    set line [expr {$dir eq "h" ? "hline" : "vline"}]
    $line $diff $c $a $b 0.6
    $line $cont $c [expr {$a + 0.2}] [expr {$b - 0.2}] 0.17
    $line locali $c $a $b 0.33
    $line mcon $c [expr {$a + 0.3}] [expr {$b - 0.3}] 0.17
    $line metal1 $c [expr {$a + 0.2}] [expr {$b - 0.2}] 0.37
}

proc stack {x y} { via1 $x $y; via2 $x $y }

# resistor grid: columns 1.89 apart, rows of 41 with a dummy at each end, pads
# 7.25 above and below the row centre
set pitch 1.89
set rowpitch 18.66
set head 7.25
proc col {c} { global pitch; expr {3.5 + $c * $pitch} }
proc rowy {r} { global rowpitch; expr {11.0 + $r * $rowpitch} }
proc pady {r end} { global head; expr {[rowy $r] + $end * $head} }

set base [devdef sky130_fd_pr__res_high_po_1p41 l 12.5 nx 41 guard 0]
set taps [devdef sky130_fd_pr__res_high_po_1p41 l 12.5 nx 34 guard 0]
for {set r 0} {$r < 5} {incr r} { place xrb$r $base [col 20] [rowy $r] }
place xrt $taps [expr {([col 7] + [col 40]) / 2.0}] [rowy 5]

# guard ring around the string
set xin0 [expr {[col 0] - 0.705 - 1.6}]
set xin1 [expr {[col 40] + 0.705 + 1.6}]
set yin0 [expr {[rowy 0] - 8.33 - 1.6}]
set yin1 [expr {[rowy 5] + 8.33 + 1.6}]
set xw [expr {$xin0 - 0.3}]
set xe [expr {$xin1 + 0.3}]
set ys [expr {$yin0 - 0.3}]
set yn [expr {$yin1 + 0.3}]
tapline p h $ys [expr {$xin0 - 0.6}] [expr {$xin1 + 0.6}]
tapline p h $yn [expr {$xin0 - 0.6}] [expr {$xin1 + 0.6}]
tapline p v $xw [expr {$yin0 - 0.6}] [expr {$yin1 + 0.6}]
tapline p v $xe [expr {$yin0 - 0.6}] [expr {$yin1 + 0.6}]

# base rows: 5 x 39 segments in a serpentine, bridges at alternate ends, each row
# entering at its bottom and leaving at its top
proc bridge {ca cb y} {
    set xa [expr {min([col $ca], [col $cb]) + 0.3}]
    set xb [expr {max([col $ca], [col $cb]) - 0.3}]
    rect metal1 $xa [expr {$y - 0.9}] $xb [expr {$y + 0.9}]
}
for {set r 0} {$r < 5} {incr r} {
    for {set p 1} {$p < 39} {incr p} {
        set ca [expr {$r % 2 == 0 ? $p : 40 - $p}]
        set cb [expr {$r % 2 == 0 ? $p + 1 : 39 - $p}]
        bridge $ca $cb [pady $r [expr {$p % 2 == 1 ? 1 : -1}]]
    }
    set c [expr {$r % 2 == 0 ? 39 : 1}]
    vline metal1 [col $c] [pady $r 1] [pady [expr {$r + 1}] -1] 0.8
}
vline metal1 [col 1] $ys [pady 0 -1] 0.8

# dummies onto the ring
proc tieleft {c r} {
    global xw
    foreach end {1 -1} { rect metal1 $xw [expr {[pady $r $end] - 0.5}] [col $c] [expr {[pady $r $end] + 0.5}] }
}
proc tieright {c r} {
    global xe
    foreach end {1 -1} { rect metal1 [col $c] [expr {[pady $r $end] - 0.5}] $xe [expr {[pady $r $end] + 0.5}] }
}
for {set r 0} {$r < 5} {incr r} { tieleft 0 $r; tieright 40 $r }
tieleft 7 5
tieright 40 5

# tap row: segment 196 + i in column 39 - i, each joined to the next by the same
# met1 wire down the gap between them, so that every tap is drawn alike
for {set i 0} {$i < 31} {incr i} {
    set c [expr {39 - $i}]
    set xz [expr {[col $c] - 0.945}]
    set yt [pady 5 1]
    set yb [pady 5 -1]
    vline metal1 $xz [expr {$yb - 0.3}] [expr {$yt + 0.3}] 0.17
    rect metal1 [expr {$xz - 0.085}] [expr {$yt - 0.3}] [expr {[col $c] - 0.6}] [expr {$yt + 0.3}]
    rect metal1 [expr {[col [expr {$c - 1}]] + 0.6}] [expr {$yb - 0.3}] [expr {$xz + 0.085}] [expr {$yb + 0.3}]
}

# rtop out to the left edge
set xleft 1.0
set ytop [pady 5 1]
hline metal2 $ytop [expr {$xleft - 0.4}] [col 8] 0.4

# mux rows, one for each level, 12 um apart
set yn0 [expr {$yn + 0.3 + 0.6 + 3.3}]
proc levely {level} { global yn0; expr {$yn0 + 12.0 * $level} }
set xvss $xe
set xvdd [expr {$xe + 1.3}]

set ndef [devdef sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1]
set nhalf [devdef sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 guard 0 topc 0 botc 1]
set pdef [devdef sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]

# nmos with its diffusion from y, pmos with its diffusion up to y
proc nmos {name def w x y} { place $name $def $x [expr {$y + ($w == 1 ? 0.345 : 0.095)}] }
proc pmos {name x y} { global pdef; place $name $pdef $x [expr {$y - 0.32}] }

# gate contact to a track: nmos contact below its diffusion, pmos contact above
proc ngate {x y yt} { vline metal1 $x [expr {$y - 0.275}] $yt 0.23; via1 $x $yt }
proc pgate {x y yt} { vline metal1 $x [expr {$y + 0.32}] $yt 0.23; via1 $x $yt }

# one 2:1 cell: h devices on the left pass the high input, l devices on the right
# the low input, and the outputs meet between them
proc cell {level j x} {
    global ndef
    set y [levely $level]
    set yg [expr {$y + 2.0}]
    set name xms${level}_$j
    set xl [expr {$x + 1.45}]
    nmos ${name}hn $ndef 1 $x $y
    nmos ${name}ln $ndef 1 $xl $y
    pmos ${name}hp $x [expr {$y + 4.0}]
    pmos ${name}lp $xl [expr {$y + 4.0}]
    foreach xs [list [expr {$x - 0.22}] [expr {$x + 0.22}] [expr {$xl - 0.22}] [expr {$xl + 0.22}]] {
        vline metal1 $xs [expr {$y + 0.5}] [expr {$y + 3.5}] 0.23
    }
    hline metal1 $yg [expr {$x + 0.105}] [expr {$xl - 0.105}] 0.23
    ngate $x $y [expr {$y - 2.0}]
    ngate $xl $y [expr {$y - 1.2}]
    pgate $x [expr {$y + 4.0}] [expr {$y + 5.2}]
    pgate $xl [expr {$y + 4.0}] [expr {$y + 6.0}]
    stack [expr {$x - 0.22}] $yg
    stack [expr {$xl + 0.22}] $yg
    stack [expr {$x + 0.725}] $yg
}

# inverter with its output jogged right to a via stack at x + 0.9, its sources
# jogged left to the rails
proc inverter {name x y} {
    global nhalf
    nmos ${name}n $nhalf 0.5 $x $y
    pmos ${name}p $x [expr {$y + 4.0}]
    set xs [expr {$x - 0.7}]
    rect metal1 [expr {$xs - 0.115}] [expr {$y + 0.135}] [expr {$x - 0.105}] [expr {$y + 0.365}]
    vline metal1 $xs [expr {$y - 3.0}] [expr {$y + 0.365}] 0.23
    rect metal1 [expr {$xs - 0.115}] [expr {$y + 3.385}] [expr {$x - 0.105}] [expr {$y + 3.615}]
    vline metal1 $xs [expr {$y + 3.385}] [expr {$y + 7.0}] 0.23
    vline metal1 [expr {$x + 0.22}] [expr {$y + 0.25}] [expr {$y + 3.5}] 0.23
    hline metal1 [expr {$y + 2.0}] [expr {$x + 0.105}] [expr {$x + 1.06}] 0.23
    stack [expr {$x + 0.9}] [expr {$y + 2.0}]
}

# cell places, the outputs of each level centred over their two inputs
set xout [dict create]
for {set j 0} {$j < 16} {incr j} { dict set xout 0,$j [expr {[col [expr {39 - 2 * $j}]] - 1.67 + 0.725}] }
for {set level 1} {$level < 5} {incr level} {
    set below [expr {$level - 1}]
    for {set j 0} {$j < (16 >> $level)} {incr j} {
        set a [dict get $xout $below,[expr {2 * $j}]]
        set b [dict get $xout $below,[expr {2 * $j + 1}]]
        dict set xout $level,$j [expr {($a + $b) / 2.0}]
    }
}
set xinv [expr {[col 9] - 1.67 - 4.7}]

for {set level 0} {$level < 5} {incr level} {
    set y [levely $level]
    set yg [expr {$y + 2.0}]
    set count [expr {16 >> $level}]
    set xs {}
    for {set j 0} {$j < $count} {incr j} {
        set x [expr {[dict get $xout $level,$j] - 0.725}]
        cell $level $j $x
        lappend xs $x
    }
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]

    # trim inverters: trim to the complement select, then to the true select
    set x1 $xinv
    set x2 [expr {$x1 + 2.2}]
    inverter xmib$level $x1 $y
    inverter xmit$level $x2 $y
    ngate $x1 $y [expr {$y - 1.2}]
    pgate $x1 [expr {$y + 4.0}] [expr {$y + 5.2}]
    via2 $x1 [expr {$y - 1.2}]
    via2 $x1 [expr {$y + 5.2}]
    vline metal3 $x1 [expr {$y - 1.2}] [expr {$y + 5.2}] 0.4
    hline metal2 [expr {$y - 1.2}] [expr {$xleft - 0.4}] $x1 0.3
    ngate $x2 $y [expr {$y - 2.0}]
    pgate $x2 [expr {$y + 4.0}] [expr {$y + 6.0}]
    foreach {x ya yb} [list [expr {$x1 + 0.9}] [expr {$y - 2.0}] [expr {$y + 6.0}] \
            [expr {$x2 + 0.9}] [expr {$y - 1.2}] [expr {$y + 5.2}]] {
        via2 $x $ya
        via2 $x $yb
        vline metal3 $x $ya $yb 0.4
    }

    # select tracks: tt above (a) and below (c) the devices nearest them, tb outside
    hline metal2 [expr {$y - 1.2}] [expr {$x2 + 0.7}] [expr {$xmax + 1.65}] 0.3
    hline metal2 [expr {$y - 2.0}] [expr {$x1 + 0.7}] [expr {$xmax + 0.2}] 0.3
    hline metal2 [expr {$y + 5.2}] [expr {$x2 + 0.7}] [expr {$xmax + 0.2}] 0.3
    hline metal2 [expr {$y + 6.0}] [expr {$x1 + 0.7}] [expr {$xmax + 1.65}] 0.3

    # rails and well
    tapline p h [expr {$y - 3.0}] $xleft [expr {$xvss + 0.3}]
    tapline n h [expr {$y + 7.0}] $xleft [expr {$xvdd + 0.3}]
    rect nwell [expr {$xleft - 0.4}] [expr {$y + 1.8}] [expr {$xvdd + 0.7}] [expr {$y + 7.6}]
    via1 $xvss [expr {$y - 3.0}]
    via1 $xvdd [expr {$y + 7.0}]

    # inputs: taps from the string below, or the outputs of the level below
    # through one met2 track in the channel between the rows
    for {set j 0} {$j < $count} {incr j} {
        set x [expr {[dict get $xout $level,$j] - 0.725}]
        foreach xin [list [expr {$x + 1.67}] [expr {$x - 0.22}]] from {0 1} {
            if {$level == 0} {
                set y0 $ytop
                stack $xin $y0
            } else {
                set y0 [expr {[levely [expr {$level - 1}]] + 8.3}]
                set xo [dict get $xout [expr {$level - 1}],[expr {2 * $j + $from}]]
                vline metal3 $xo [expr {$y0 - 6.3}] $y0 0.4
                via2 $xo $y0
                hline metal2 $y0 [expr {min($xo, $xin)}] [expr {max($xo, $xin)}] 0.3
                via2 $xin $y0
            }
            vline metal3 $xin $y0 $yg 0.4
        }
    }
}

# fb from the last level, supply spines on the right
set ylast [levely 4]
set xfb [dict get $xout 4,0]
set yfb [expr {$ylast + 8.3}]
vline metal3 $xfb [expr {$ylast + 2.0}] $yfb 0.4
square metal3 $xfb $yfb 0.3
via1 $xvss $yn
vline metal2 $xvss $yn [expr {$ylast - 3.0}] 0.4
vline metal2 $xvdd [expr {[levely 0] + 7.0}] [expr {$ylast + 7.0}] 0.4

# ports
proc pin {name layer x y n} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $n
}
pin vdd metal2 $xvdd [expr {$ylast + 7.0}] 1
pin vss metal2 $xvss [expr {$ylast - 3.0}] 2
pin rtop metal2 $xleft $ytop 3
pin fb metal3 $xfb $yfb 4
for {set level 0} {$level < 5} {incr level} {
    pin trim$level metal2 $xleft [expr {[levely $level] - 1.2}] [expr {5 + $level}]
}

gds write tsen_r2.gds
quit -noprompt
