# AREA OF PNP8_CC BY HAND
# Five units of 6.7 um pitch, the ring's outer half (0.635 um) on every side, and above the top
# ring a 1.0 um gap and two 1.0 um emitter buses 0.8 um apart. The figure is Magic's bounding
# box as its LEF gives it, without the implants that the GDS grows around the taps.
set hand_width [expr {5 * 6.7 + 2 * 0.635}]
set hand_height [expr {5 * 6.7 + 2 * 0.635 + 1.0 + 2 * 1.0 + 0.8}]

test area.pnp8_cc.hand {list [format %.3f $hand_width] [format %.3f $hand_height]} {34.770 38.570}
test area.pnp8_cc.magic {
    lassign [lef_size build/lef/pnp8_cc.lef] w h
    expr {abs($w - $hand_width) < 0.005 && abs($h - $hand_height) < 0.005}
} 1
test area.pnp8_cc.value {
    lassign [lef_size build/lef/pnp8_cc.lef] w h
    format %.1f [expr {$w * $h}]
} 1341.1
