set here [file dirname [file normalize [info script]]]
source [file join $here paint.tcl]
source [file join $here rows.tcl]
file mkdir build/layout
cd build/layout
load tsen_comp

set placed [dict create]
set P sky130_fd_pr__pfet_01v8_lvt
set N sky130_fd_pr__nfet_01v8_lvt
set Pk sky130_fd_pr__pfet_01v8
set Nk sky130_fd_pr__nfet_01v8

# vertical plan, from the vss rail up
# vref's tracks lie beside quiet nets only. Beside stage2, which swings rail to rail, they took
# 7 fF of coupling, and each decision left vref 0.4 to 0.6 mV off at the PREDISCHARGE trip.
set C {local_nbias vss local_pbias stage1_n stage1 stage2 out1 out2 comp}
set B {vref vref_source vss local_nbias stage1_n stage1 stage2 out1 out2}
set A {vref vdd local_nbias tail local_pbias stage1_n stage1 stage2 out1 out2 comp}
set T {stage2 out1 out2 local_pbias pbias vref vc}
proc height {nets} { return [expr {0.6 + 1.2 + [llength $nets] * 0.8 + 0.6}] }

set yrail 2.0
set chCtop [expr {$yrail + 0.6 + [llength $C] * 0.8 + 0.6}]
channel C $chCtop $C
set r3y0 [expr {$chCtop + 1.2}]
set r3yb [expr {$r3y0 + 0.8}]
set r3y1 [expr {$r3yb + 4 + 0.5 + 0.8}]
set chBtop [expr {$r3y1 + [height $B]}]
channel B $chBtop $B
set r2y0 [expr {$chBtop + 1.2}]
set r2yb [expr {$r2y0 + 0.8}]
set r2y1 [expr {$r2yb + 80 + 0.5 + 0.8}]
set chAtop [expr {$r2y1 + [height $A]}]
channel A $chAtop $A
set r1y0 [expr {$chAtop + 1.2}]
set r1yb [expr {$r1y0 + 0.8}]
set r1y1 [expr {$r1yb + 40 + 0.5 + 0.8}]
set chTtop [expr {$r1y1 + [height $T]}]
channel T $chTtop $T
set yvdd [expr {$chTtop + 1.4}]

# bias, tail, input pair abba between dummies, second stage and pull-ups
set x0 2.0
set x1e [row [list \
    [list xpr $P 40 5 vdd vref pbias] [list xpb $P 40 2.5 local_nbias vdd pbias] \
    [list xpd $P 4 1 vdd local_pbias local_pbias] [list xpt $P 8 1 vdd tail local_pbias] \
    [list dpi_0 $P 5 1 vdd vdd tie] \
    [list xpi1_0 $P 5 1 stage1_n tail vc] [list xpi2_0 $P 5 1 tail stage1 vref] \
    [list xpi2_1 $P 5 1 stage1 tail vref] [list xpi1_1 $P 5 1 tail stage1_n vc] \
    [list dpi_1 $P 5 1 vdd vdd tie] \
    [list xps $P 8 1 vdd stage2 local_pbias] [list xpo1 $Pk 0.42 0.5 vdd out1 stage2] \
    [list xpo2 $Pk 0.84 0.15 out2 vdd out1] [list xpo3 $Pk 1.68 0.15 vdd comp out2] \
    ] [expr {$x0 + 1.0}] $r1yb 1.3 A T]
set gaps1 $gaps

# trip reference diodes between dummies
set x2e [row [list \
    [list dnr_0 $N 80 2 vss vss tie] \
    [list xnr_0 $N 80 2 vref_source vref bar] [list xnr_1 $N 80 2 vref vref_source bar] \
    [list xnr_2 $N 80 2 vref_source vref bar] [list xnr_3 $N 80 2 vref vref_source bar] \
    [list xnr_4 $N 80 2 vref_source vref bar] \
    [list dnr_1 $N 80 2 vss vss tie] \
    ] [expr {$x0 + 1.0}] $r2yb 1.3 B A]
set gaps2 $gaps

# diode gates joined along their contacts, with one stub to the channel above
set first [dict get $placed xnr_0]
set last [dict get $placed xnr_4]
set gy [dict get $first gy]
hline metal1 $gy [dict get $first x] [dict get $last x] 0.23
for {set x [dict get $first x]} {$x <= [dict get $last x]} {set x [expr {$x + 0.35}]} {
    if {[free vref $x [expr {$gy - 0.1}] [track A vref]]} break
}
stub A vref $x [expr {$gy - 0.1}]

# source resistors, two segments each in series
# Every segment adds a contact head of about 0.7 kohm, so segments are drawn 0.5 um short
# of half of 107 um. The chain then matches the schematic within 0.1% from -20 to 110 C.
set rl 53.0
set rdef [devdef sky130_fd_pr__res_high_po_0p35 l $rl nx 4 guard 0]
set rcx [expr {$x2e + 1.5 + 1.3}]
set rcy [expr {$r2yb + 1.0 + $rl / 2.0 + 1.0}]
place xrr $rdef $rcx $rcy
proc seg {k} { global rcx; return [expr {$rcx + ($k - 1.5) * 0.83}] }
set rtop [expr {$rcy + $rl / 2.0 + 1.0}]
set rbot [expr {$rcy - $rl / 2.0 - 1.0}]
proc bridge {k y} { rect metal1 [expr {[seg $k] - 0.125}] [expr {$y - 1.0}] [expr {[seg [expr {$k + 1}]] + 0.125}] [expr {$y + 1.0}] }
bridge 0 $rtop
bridge 1 $rbot
bridge 2 $rtop
stub B vref_source [seg 0] $rbot
stub B vss [seg 3] $rbot
set x2r [expr {[seg 3] + 2.2}]

# bias diodes, load pair, second stage and output pull-downs
set x3e [row [list \
    [list xnb1 $Nk 2 2 local_nbias vss local_nbias] [list xnb2 $Nk 2 2 vss local_pbias local_nbias] \
    [list xnl1 $N 2 2 stage1_n vss stage1_n] [list xnl2 $N 2 2 vss stage1 stage1_n] \
    [list xns $N 4 2 stage2 vss stage1] [list xno1 $Nk 0.42 0.5 vss out1 stage2] \
    [list xno2 $Nk 0.42 0.15 out2 vss out1] [list xno3 $Nk 0.84 0.15 vss comp out2] \
    ] [expr {$x0 + 1.0}] $r3yb 1.3 C B]
set gaps3 $gaps

# joins between channels in met3, each just right of the rows it passes
set order {T A B C}
set edges [list $x1e $x2r $x3e]
set columns {}
foreach {net ch0 ch1} {
    vref T A  local_pbias T A  stage2 T A  out1 T A  out2 T A
    vref A B  stage2 A B  out1 A B  out2 A B  stage1_n A B  stage1 A B  local_nbias A B
    local_pbias A C  comp A C
    stage2 B C  out1 B C  out2 B C  stage1_n B C  stage1 B C  local_nbias B C
} {
    set xj 0
    foreach edge [lrange $edges [lsearch $order $ch0] [expr {[lsearch $order $ch1] - 1}]] {
        set xj [expr {max($xj, $edge + 2.0)}]
    }
    set y0 [track $ch1 $net]
    set y1 [track $ch0 $net]
    while 1 {
        set clear 1
        foreach c $columns {
            lassign $c cx cy0 cy1 cnet
            set gap [expr {"vref" in [list $net $cnet] ? 3.0 : 1.0}]
            if {abs($cx - $xj) < $gap && $y0 < $cy1 + 1.0 && $y1 > $cy0 - 1.0} { set clear 0; break }
        }
        if {$clear} break
        set xj [expr {$xj + 1.0}]
    }
    join3 $net $xj $ch0 $ch1
    lappend columns [list $xj $y0 $y1 $net]
}
set xj [tcl::mathfunc::max {*}[lmap c $columns {lindex $c 0}]]
set xmax [expr {$xj + 0.5}]

gates

# wells and rings
rect nwell [expr {$x0 - 0.9}] [expr {$r1y0 - 0.9}] [expr {$x1e + 0.9}] [expr {$r1y1 + 0.9}]
ring n $x0 $r1y0 $x1e $r1y1 {w e}
ring p $x0 $r2y0 $x2r $r2y1 {w e}
ring p $x0 $r3y0 $x3e $r3y1 {w e}
foreach x $gaps1 { strip n $x $r1y0 $r1y1 }
foreach x $gaps2 { strip p $x $r2y0 $r2y1 }
foreach x $gaps3 { strip p $x $r3y0 $r3y1 }

# vdd rail, vss rail and west spine
set xw [expr {$x0 - 0.3}]
hline metal2 [expr {$yvdd + 1.0}] 0 $xmax 2.0
foreach x [list $xw [expr {$x1e + 0.3}]] {
    vline metal1 $x [track A vdd] [expr {$yvdd + 1.0}] 0.37
    via1 $x [track A vdd]
    via1 $x [expr {$yvdd + 1.0}]
    tap A vdd $x
}
hline metal2 [expr {$yrail / 2.0 + 0.2}] 0 $xmax $yrail
vline metal1 $xw 0.5 $r2y0 0.37
via1 $xw 1.2
foreach ch {B C} { via1 $xw [track $ch vss]; tap $ch vss $xw }
vline metal1 [expr {$x3e + 0.3}] 0.5 $r3y0 0.37
via1 [expr {$x3e + 0.3}] 1.2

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
# A 0.15 um gate puts its strips 0.44 um apart, so this check holds to the met1 limit of 0.42 um.
set n [llength $stubs]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $stubs $i] xa a0 a1 na
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $stubs $j] xb b0 b1 nb
        if {$na eq $nb || abs($xa - $xb) >= 0.42} continue
        if {max($a0, $a1) > min($b0, $b1) - 0.3 && min($a0, $a1) < max($b0, $b1) + 0.3} {
            error "$na at $xa crosses $nb at $xb"
        }
    }
}

# ports
pin vdd metal2 [expr {$xmax / 2.0}] [expr {$yvdd + 1.0}] 1
pin vss metal2 [expr {$xmax / 2.0}] [expr {$yrail / 2.0 + 0.2}] 2
trackpin pbias T 3
trackpin vc T 4
trackpin comp A 5

gds write tsen_comp.gds
quit -noprompt
