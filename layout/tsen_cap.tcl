source [file join [file dirname [file normalize [info script]]] paint.tcl]

file mkdir build/layout
cd build/layout
load tsen_cap

# unit about its own origin: mim from -15.73 to 14.27 in x and +-15 in y, bottom plate
# met3 to +-15.93 and +-15.2, and its contact a met4 strip from 15.43 to 15.91.
# The top plate contact is narrowed to a 0.9 um stripe down the middle (ccov 3),
# because Magic counts met4 to met3 even where the mim lies between them, and a full
# plate of met4 added nearly 5% to vc.
set unit [devdef sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny 1 ccov 3]
set pitchx 33.0
set pitchy 34.0
set cx -0.73

# 5 x 5 units
set units 0
for {set j 0} {$j < 5} {incr j} {
    for {set i 0} {$i < 5} {incr i} {
        place xc$units $unit [expr {$i * $pitchx}] [expr {$j * $pitchy}]
        incr units
    }
}

# bottom plates in one met3 sheet, and a substrate tap under its lower edge
set xl -15.93
set xr [expr {4 * $pitchx + 15.93}]
set yb -17.2
set yt [expr {4 * $pitchy + 15.2}]
rect metal3 $xl $yb $xr $yt

set ytap -16.6
hline psubdiff $ytap [expr {$xl + 1.0}] [expr {$xr - 1.0}] 0.6
hline psc $ytap [expr {$xl + 1.215}] [expr {$xr - 1.215}] 0.17
hline locali $ytap [expr {$xl + 1.0}] [expr {$xr - 1.0}] 0.33
hline mcon $ytap [expr {$xl + 1.3}] [expr {$xr - 1.3}] 0.17
hline metal1 $ytap [expr {$xl + 1.2}] [expr {$xr - 1.2}] 0.37
for {set x [expr {$xl + 3.0}]} {$x < $xr - 2.0} {set x [expr {$x + 10.0}]} {
    via1 $x $ytap
    via2 $x $ytap
}

# top plates: a strap down each column, joined in the gap above the top row
set ygap [expr {4.5 * $pitchy}]
for {set i 0} {$i < 5} {incr i} {
    vline metal4 [expr {$i * $pitchx + $cx}] 0 $ygap 0.9
}
set xout [expr {$xr + 2.0}]
hline metal4 $ygap [expr {$cx - 0.45}] $xout 1.0

# ports
proc pin {name layer x y n} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $n
}
pin vc metal4 [expr {$xout - 1.0}] $ygap 1
pin vss metal3 [expr {$xl + 0.5}] [expr {$yb + 0.5}] 2

gds write tsen_cap.gds
quit -noprompt
