# MIM capacitor arrays of cap_mim_m3_1, every unit in parallel. Every length is in um.

namespace eval tamematch {
    variable cap {
        gap 1.5
        bottom 0.5
        contact 0.3
        top 0.2
        tab 2.0
        clearance 1.0
        ring 1.27
    }
}

proc tamematch::draw_cap_array {d} {
    variable cap
    dict with cap {}
    set w [dict get $d unit w]
    set l [dict get $d unit l]
    lassign [grid_size $d] columns rows
    set width [expr {$columns * ($w + $gap) - $gap}]
    set height [expr {$rows * ($l + $gap) - $gap}]

    # UNITS
    foreach unit [placement $d [expr {$w + $gap}] [expr {$l + $gap}]] {
        lassign $unit letter column row x y
        rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
        rect mimcapcontact [expr {$x + $contact}] [expr {$y + $contact}] [expr {$x + $w - $contact}] [expr {$y + $l - $contact}]
    }

    # PLATES
    # One metal3 sheet is the bottom plate and one metal4 sheet the top plate, each with a tab for its pin.
    set middle [expr {$height / 2.0}]
    rect metal3 [expr {-$bottom}] [expr {-$bottom}] [expr {$width + $bottom}] [expr {$height + $bottom}]
    rect metal3 $width [expr {$middle - 0.5}] [expr {$width + $tab}] [expr {$middle + 0.5}]
    rect metal4 $top $top [expr {$width - $top}] [expr {$height - $top}]
    rect metal4 [expr {-$tab}] [expr {$middle - 0.5}] [expr {$top + 0.5}] [expr {$middle + 0.5}]
    set pins [ports $d]
    port_label pa metal4 [expr {-$tab}] [expr {$middle - 0.5}] [expr {-$tab + 0.5}] [expr {$middle + 0.5}] [expr {[lsearch $pins pa] + 1}] signal
    port_label na metal3 [expr {$width + $tab - 0.5}] [expr {$middle - 0.5}] [expr {$width + $tab}] [expr {$middle + 0.5}] [expr {[lsearch $pins na] + 1}] signal

    set x0 [expr {-$tab - $clearance}]
    set y0 [expr {-$bottom - $clearance}]
    set x1 [expr {$width + $tab + $clearance}]
    set y1 [expr {$height + $bottom + $clearance}]
    draw_ring p $x0 $y0 $x1 $y1 $ring
    port_label vss metal1 [expr {$x0 - $ring}] [expr {$y0 - $ring}] [expr {$x1 + $ring}] $y0 [llength $pins] ground
}
