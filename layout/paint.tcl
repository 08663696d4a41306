# painting and placing, shared by the block scripts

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

# devices from the kit's generators, one definition for each set of parameters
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

# an instance of a definition with its origin at x, y
proc place {name def x y} {
    box 0 0 0 0
    set inst [getcell $def child 0 0 parent [um $x] [um $y]]
    select cell $inst
    identify $name
    select clear
}
