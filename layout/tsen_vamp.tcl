set here [file dirname [file normalize [info script]]]
source [file join $here paint.tcl]
source [file join $here rows.tcl]
file mkdir build/layout
cd build/layout
load tsen_vamp

set placed [dict create]
set P sky130_fd_pr__pfet_01v8_lvt
set N sky130_fd_pr__nfet_01v8_lvt
set Pk sky130_fd_pr__pfet_01v8
set Nk sky130_fd_pr__nfet_01v8

# vertical plan, from the vss rail up
set D {nbias vss f1 f2 vbe_detect vbe_kick_source vbe_kick x1 pvbe}
set C {cs f1 f2 nbias ncas vbe_kick vbe_detect}
set B {vdd {rp vbe_sense} cs nbias x1 pvbe vbe_detect vbe_kick fb ve1}
set A {vdd vbe_drain vcopy_drain rtop vcopy pbias pcas x1 pvbe vbe_detect}
set T {pvbe pcas}
proc height {nets} { return [expr {0.6 + 1.2 + [llength $nets] * 0.8 + 0.6}] }

set yrail 2.0
set chDtop [expr {$yrail + 0.6 + [llength $D] * 0.8 + 0.6}]
channel D $chDtop $D
set r4y0 [expr {$chDtop + 1.2}]
set r4yb [expr {$r4y0 + 0.8}]
set r4y1 [expr {$r4yb + 10 + 0.5 + 0.8}]
set chCtop [expr {$r4y1 + [height $C]}]
channel C $chCtop $C
set r3y0 [expr {$chCtop + 1.2}]
set r3yb [expr {$r3y0 + 0.8}]
set r3y1 [expr {$r3yb + 5 + 0.5 + 0.8}]
set chBtop [expr {$r3y1 + [height $B]}]
channel B $chBtop $B
set r2y0 [expr {$chBtop + 1.2}]
set r2yb [expr {$r2y0 + 0.8}]
set r2y1 [expr {$r2yb + 40 + 0.5 + 0.8}]
set chAtop [expr {$r2y1 + [height $A]}]
channel A $chAtop $A
set r1y0 [expr {$chAtop + 1.2}]
set r1yb [expr {$r1y0 + 0.8}]
set r1y1 [expr {$r1yb + 80 + 0.5 + 0.8}]
set chTtop [expr {$r1y1 + [height $T]}]
channel T $chTtop $T
set yvdd [expr {$chTtop + 1.4}]

# p_vbe (a) and its copy (b) abbaabba, each cascode between fingers of its own device,
# dummies at both ends
set x0 2.0
set x1e [row [list \
    [list dvbe_0 $P 80 20 vdd vdd tie] \
    [list xmvbe_0 $P 80 20 vdd vbe_drain pvbe] [list xmvcp_0 $P 80 20 vcopy_drain vdd pvbe] \
    [list xmvcpc_0 $P 80 4 vcopy_drain vcopy pcas] [list xmvcp_1 $P 80 20 vdd vcopy_drain pvbe] \
    [list xmvbe_1 $P 80 20 vbe_drain vdd pvbe] \
    [list xmvbec_0 $P 80 4 vbe_drain rtop pcas] [list xmvbec_1 $P 80 4 rtop vbe_drain pcas] \
    [list xmvbe_2 $P 80 20 vdd vbe_drain pvbe] \
    [list xmvcp_2 $P 80 20 vcopy_drain vdd pvbe] [list xmvcpc_1 $P 80 4 vcopy vcopy_drain pcas] \
    [list xmvcp_3 $P 80 20 vdd vcopy_drain pvbe] [list xmvbe_3 $P 80 20 vbe_drain vdd pvbe] \
    [list dvbe_1 $P 80 20 vdd vdd tie] \
    ] [expr {$x0 + 1.0}] $r1yb 1.3 A T]
set gaps1 $gaps

# tail, sink reference, load and sense devices
set x2e [row [list \
    [list xmtail $P 40 20 vdd cs pbias] [list xmref $P 40 20 rp vdd pbias] \
    [list xmrefc $P 10 4 rp nbias pcas] \
    [list xml1 $P 10 10 x1 vdd x1] [list xml2 $P 10 10 vdd pvbe x1] \
    [list xmvs $P 15 2.5 vdd vbe_sense pvbe] [list xmvsc $P 10 1 vbe_sense vbe_detect pcas] \
    [list xmvi1p $Pk 0.42 1 vdd vbe_kick vbe_detect] \
    ] [expr {$x0 + 1.0}] $r2yb 1.3 B A]
set gaps2 $gaps

# input pair abba in its own well on cs, dummies at both ends
set x3e [row [list \
    [list dmin_0 $P 5 16 cs cs tie] \
    [list xmin1_0 $P 5 16 f1 cs fb] [list xmin2_0 $P 5 16 cs f2 ve1] \
    [list xmin2_1 $P 5 16 f2 cs ve1] [list xmin1_1 $P 5 16 cs f1 fb] \
    [list dmin_1 $P 5 16 cs cs tie] \
    ] [expr {$x0 + 1.0}] $r3yb 1.3 C B]
set gaps3 $gaps

# sinks, folding cascodes and start-up kick
# The kick's source device is drawn as two fingers of w 10, which keeps the row 10 um high.
set x4e [row [list \
    [list xmnref $Nk 10 20 nbias vss nbias] \
    [list xmsink1 $Nk 10 20 f1 vss nbias] [list xmsink2 $Nk 10 20 vss f2 nbias] \
    [list xmfc1 $N 2 4 f1 x1 ncas] [list xmfc2 $N 2 4 pvbe f2 ncas] \
    [list xmvr $Nk 10 20 vss vbe_detect nbias] \
    [list xmvkg_0 $Nk 10 0.5 vss vbe_kick_source nbias] [list xmvkg_1 $Nk 10 0.5 vbe_kick_source vss nbias] \
    [list xmvkg_2 $Nk 10 0.5 vss vbe_kick_source nbias] [list xmvkg_3 $Nk 10 0.5 vbe_kick_source vss nbias] \
    [list xmvi1n $Nk 0.42 1 vss vbe_kick vbe_detect] [list xmvk $Nk 0.42 4 vbe_kick_source pvbe vbe_kick] \
    ] [expr {$x0 + 1.0}] $r4yb 1.3 D C]
set gaps4 $gaps

# joins between channels in met3, each just right of the rows it passes
# A join also clears the row below its lower channel, whose gate stubs rise into that
# channel, so that a shorter input pair can't put a join over a short gate.
set order {T A B C D}
set edges [list $x1e $x2e $x3e $x4e]
set columns {}
foreach {net ch0 ch1} {
    pvbe T A  pcas T A  x1 A B  pvbe A B  vbe_detect A B  x1 B D  pvbe B D
    vbe_detect B C  nbias B C  cs B C  vbe_kick B C
    vbe_detect C D  nbias C D  f1 C D  f2 C D  vbe_kick C D
} {
    set xj 0
    foreach edge [lrange $edges [lsearch $order $ch0] [lsearch $order $ch1]] {
        set xj [expr {max($xj, $edge + 2.0)}]
    }
    set y0 [track $ch1 $net]
    set y1 [track $ch0 $net]
    while 1 {
        set clear 1
        foreach c $columns {
            lassign $c cx cy0 cy1
            if {abs($cx - $xj) < 1.0 && $y0 < $cy1 + 1.0 && $y1 > $cy0 - 1.0} { set clear 0; break }
        }
        if {$clear} break
        set xj [expr {$xj + 1.0}]
    }
    join3 $net $xj $ch0 $ch1
    lappend columns [list $xj $y0 $y1]
}
set xj [tcl::mathfunc::max {*}[lmap c $columns {lindex $c 0}]]
set xmax [expr {$xj + 0.5}]

gates

# wells and rings
rect nwell [expr {$x0 - 0.9}] [expr {$r1y0 - 0.9}] [expr {$x1e + 0.9}] [expr {$r1y1 + 0.9}]
ring n $x0 $r1y0 $x1e $r1y1 {w e}
rect nwell [expr {$x0 - 0.9}] [expr {$r2y0 - 0.9}] [expr {$x2e + 0.9}] [expr {$r2y1 + 0.9}]
ring n $x0 $r2y0 $x2e $r2y1 {w e}
rect nwell [expr {$x0 - 0.9}] [expr {$r3y0 - 0.9}] [expr {$x3e + 0.9}] [expr {$r3y1 + 0.9}]
ring n $x0 $r3y0 $x3e $r3y1 {w e}
ring p $x0 $r4y0 $x4e $r4y1 {w e}
foreach x $gaps1 { strip n $x $r1y0 $r1y1 }
foreach x $gaps2 { strip n $x $r2y0 $r2y1 }
foreach x $gaps3 { strip n $x $r3y0 $r3y1 }
foreach x $gaps4 { strip p $x $r4y0 $r4y1 }

# vdd rail and west spine, vss rail
set xw [expr {$x0 - 0.3}]
hline metal2 [expr {$yvdd + 1.0}] 0 $xmax 2.0
vline metal1 $xw [track B vdd] [expr {$yvdd + 1.0}] 0.37
foreach ch {A B} { via1 $xw [track $ch vdd]; tap $ch vdd $xw }
via1 $xw [expr {$yvdd + 1.0}]
foreach x [list [expr {$x1e + 0.3}]] {
    vline metal1 $x [track A vdd] [expr {$yvdd + 1.0}] 0.37
    via1 $x [track A vdd]
    via1 $x [expr {$yvdd + 1.0}]
    tap A vdd $x
}
stub B vdd [expr {$x2e + 0.3}] $r2y0 0.37
hline metal2 [expr {$yrail / 2.0 + 0.2}] 0 $xmax $yrail
foreach x [list $xw [expr {$x4e + 0.3}]] {
    vline metal1 $x 0.5 $r4y0 0.37
    via1 $x 1.2
    via1 $x [track D vss]
    tap D vss $x
}
foreach x [list $xw [expr {$x3e + 0.3}]] {
    stub C cs $x $r3y0 0.37
}

# pvbe capacitor right of the lower rows, 2 x 2 units, bottom plates in one met3 sheet on vdd
# Unit about its own origin: mim from -15.73 to 14.27 in x and +-15 in y, bottom plate met3
# to +-15.93 and +-15.2, top plate contact a 0.9 um met4 stripe at x -0.73.
set unit [devdef sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny 1 ccov 3]
set pitch 33.0
set lower [lmap c $columns { if {[lindex $c 2] < [track A vdd] - 0.1} { lindex $c 0 } else continue }]
set xcl [expr {max([tcl::mathfunc::max {*}$lower], $x2e, $x3e, $x4e) + 2.0}]
set xcr [expr {$xcl + $pitch + 2 * 15.93}]
set ycs [expr {[lindex [lsort -real [dict values [dict get $tracks A]]] 0] - 4.0}]
set yc [expr {$ycs - 15.2}]
set ycb [expr {$yc - 34.0 - 15.2}]
for {set i 0} {$i < 4} {incr i} {
    set x [expr {$xcl + 15.93 + ($i % 2) * $pitch}]
    place xcpvbe_$i $unit $x [expr {$yc - ($i / 2) * 34.0}]
}
for {set i 0} {$i < 2} {incr i} {
    vline metal4 [expr {$xcl + 15.93 + $i * $pitch - 0.73}] [expr {$yc - 34.0}] [expr {$ycs + 1.5}] 0.9
}
rect metal3 $xcl $ycb $xcr $ycs

# sheet up to the vdd track, top plates across and up to the pvbe track
set xv [expr {$xcr - 1.0}]
vline metal3 $xv $ycs [track A vdd] 0.4
via2 $xv [track A vdd]
tap A vdd $xv
set xp [expr {$xcl - 1.0}]
hline metal4 [expr {$ycs + 1.5}] [expr {$xp - 0.2}] [expr {$xcl + 15.93 + $pitch - 0.28}] 0.9
square metal4 $xp [expr {$ycs + 1.5}] 0.2
square via3 $xp [expr {$ycs + 1.5}] 0.16
square metal3 $xp [expr {$ycs + 1.5}] 0.2
vline metal3 $xp [expr {$ycs + 1.5}] [track A pvbe] 0.4
via2 $xp [track A pvbe]
tap A pvbe $xp

# met2 tracks, with no two nets meeting on a shared one
set spans [dict create]
dict for {key xs} $taps {
    lassign $key ch net
    set y [track $ch $net]
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {![dict exists $spans "$ch $y"]} { dict set spans "$ch $y" {} }
    foreach other [dict get $spans "$ch $y"] {
        lassign $other a b n
        if {$xa < $b + 0.6 && $xb > $a - 0.6} { error "$net meets $n on a shared track" }
    }
    dict lappend spans "$ch $y" [list $xa $xb $net]
    hline metal2 $y $xa $xb 0.3

    # vias less than 1 um apart leave a notch between their pads, which is filled
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 1.0} { rect metal2 [expr {$a - 0.2}] [expr {$y - 0.2}] [expr {$b + 0.2}] [expr {$y + 0.2}] }
    }
}

# stubs of different nets kept apart
set n [llength $stubs]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $stubs $i] xa a0 a1 na
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $stubs $j] xb b0 b1 nb
        if {$na eq $nb || abs($xa - $xb) >= 0.7} continue
        if {max($a0, $a1) > min($b0, $b1) - 0.3 && min($a0, $a1) < max($b0, $b1) + 0.3} {
            error "$na at $xa crosses $nb at $xb"
        }
    }
}

# ports
pin vdd metal2 [expr {$xmax / 2.0}] [expr {$yvdd + 1.0}] 1
pin vss metal2 [expr {$xmax / 2.0}] [expr {$yrail / 2.0 + 0.2}] 2
trackpin ve1 B 3
trackpin pbias A 4
trackpin pcas A 5
trackpin ncas C 6
trackpin fb B 7
trackpin rtop A 8
trackpin vcopy A 9

# pvbe named but not a port, for the benches' probes and nodesets
set x [lindex [lsort -real [dict get $taps "A pvbe"]] 0]
box [um [expr {$x - 0.1}]] [um [expr {[track A pvbe] - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {[track A pvbe] + 0.1}]]
label pvbe c metal2

# finger centres, for the centroid distances and the gradient bench
set handle [open tsen_vamp.fingers w]
dict for {name d} $placed { puts $handle [list $name [dict get $d x] [dict get $d yb] [dict get $d l]] }
close $handle

gds write tsen_vamp.gds
quit -noprompt
