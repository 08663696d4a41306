# The convert bench run on through an averaged reading of K = 4. Three more conversions are
# about 150 us more of simulated time, so the deck is kept out of signoff/tsen.toml and run
# from a configuration of its own under build/.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts deck.tcl]
set root [file dirname $here]

set deck [slurp [file join $root benches convert.sp]]
set deck [replace_once benches/convert.sp $deck "tsen conversion from power-up" "tsen averaged reading of four conversions from power-up"]
set deck [replace_once benches/convert.sp $deck ".include ctrl_cosim.inc" ".include ../benches/ctrl_cosim.inc"]

# avg = 1
set deck [replace_once benches/convert.sp $deck "* one conversion a run, alert levels at 0\nravg0 avg0 0 1k" \
    "* four conversions a run, alert levels at 0\nravg0 avg0 vdd 1k"]
set deck [replace_once benches/convert.sp $deck "tran 10n 171u 0 20n" "tran 10n 320u 0 20n"]

set bits {}
for {set bit 0} {$bit < 15} {incr bit} {
    lappend bits v(result$bit)
}
set save "+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8)\n"
set deck [replace_once benches/convert.sp $deck $save "$save+ [join $bits]\n"]

set measures {}
set echoes {}
for {set bit 0} {$bit < 15} {incr bit} {
    append measures "meas tran result_bit$bit find v(result$bit) at=\$&tsample\n"
    append echoes "echo \"result$bit \$&result_bit$bit\" >> conversion.txt\n"
}
set last "meas tran bit8 find v(count8) at=\$&tsample\n"
set deck [replace_once benches/convert.sp $deck $last "$last$measures"]
set last "echo \"count8 \$&bit8\" >> conversion.txt\n"
set deck [replace_once benches/convert.sp $deck $last "$last$echoes"]

file mkdir [file join $root build]
spill [file join $root build convert_avg.sp] $deck
spill [file join $root build convert_avg.toml] {include = "signoff/tsen.toml"

# no row reads this bench
[[bench]]
name = "convert_avg"
deck = "build/convert_avg.sp"
post = "tclsh benches/conversion.tcl"
minutes = 60
}
