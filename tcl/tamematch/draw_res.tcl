# res_high_po strings in one row, drawn from Magic's layers. Every length is in um.

namespace eval tamematch {
    # A unit stands with its body along y between two 2.16 um contact heads. The kit models the
    # drawn body plus 0.16 um, so a unit of length l has a body of l - 0.16.
    variable res {
        head 2.16
        gap 0.6
        clearance 1.0
        ring 1.27
        stub 0.5
        reach 1.0
    }
}

proc tamematch::draw_res_head {x y w} {
    variable res
    set head [dict get $res head]
    rect xpolycontact $x $y [expr {$x + $w}] [expr {$y + $head}]
    rect viali [expr {$x + 0.08}] [expr {$y + 0.085}] [expr {$x + $w - 0.08}] [expr {$y + $head - 0.085}]
    rect metal1 [expr {$x + 0.05}] [expr {$y + 0.025}] [expr {$x + $w - 0.05}] [expr {$y + $head - 0.025}]
}

proc tamematch::draw_res_string {d} {
    variable res
    dict with res {}
    set w [dict get $d unit w]
    set body [expr {[dict get $d unit l] - 0.16}]
    set count [dict get $d units]
    set dummies [dict get $d dummies]
    set pitch [expr {$w + $gap}]
    set total [expr {$count + 2 * $dummies}]

    # The ring's inner edge sits a clearance away from the heads
    set x0 $clearance
    set y0 $clearance
    set top [expr {$y0 + 2 * $head + $body}]
    set inner_right [expr {$x0 + $total * $pitch - $gap + $clearance}]
    set inner_top [expr {$top + $clearance}]

    # UNITS
    for {set i 0} {$i < $total} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        draw_res_head $x $y0 $w
        rect xhrpoly $x [expr {$y0 + $head}] [expr {$x + $w}] [expr {$y0 + $head + $body}]
        draw_res_head $x [expr {$y0 + $head + $body}] $w
    }

    # Dummies tied by metal1 to the ring on their side
    for {set i 0} {$i < $dummies} {incr i} {
        set left [expr {$x0 + $i * $pitch}]
        set right [expr {$x0 + ($total - 1 - $i) * $pitch}]
        foreach y [list $y0 [expr {$y0 + $head + $body}]] {
            set y1 [expr {$y + $head - 0.025}]
            rect metal1 0 [expr {$y + 0.025}] [expr {$left + $w - 0.05}] $y1
            rect metal1 [expr {$right + 0.05}] [expr {$y + 0.025}] $inner_right $y1
        }
    }

    # JOINTS
    # Unit i of the string joins unit i+1 at the top after an odd unit and at the bottom after an
    # even one. A joint with a pin rises on metal2 past the ring.
    set pins [ports $d]
    set below [expr {-$ring - $reach}]
    set above [expr {$inner_top + $ring + $reach}]
    for {set joint 0} {$joint <= $count} {incr joint} {
        set at_top [expr {$joint % 2 == 1}]
        set y [expr {$at_top ? $y0 + $head + $body : $y0}]
        set first [expr {$x0 + ($dummies + max($joint - 1, 0)) * $pitch}]
        set last [expr {$x0 + ($dummies + min($joint, $count - 1)) * $pitch}]
        rect metal1 [expr {$first + 0.05}] [expr {$y + 0.025}] [expr {$last + $w - 0.05}] [expr {$y + $head - 0.025}]

        set net [res_net $d $joint]
        if {$net ni $pins} {
            continue
        }
        set xc [expr {($first + $last + $w) / 2.0}]
        set half [expr {$stub / 2.0}]
        set ym [expr {$y + $head / 2.0}]
        rect via1 [expr {$xc - 0.15}] [expr {$ym - 0.3}] [expr {$xc + 0.15}] [expr {$ym + 0.3}]
        if {$at_top} {
            rect metal2 [expr {$xc - $half}] [expr {$ym - 0.4}] [expr {$xc + $half}] $above
            set pin [list [expr {$xc - $half}] [expr {$above - $reach / 2.0}] [expr {$xc + $half}] $above]
        } else {
            rect metal2 [expr {$xc - $half}] $below [expr {$xc + $half}] [expr {$ym + 0.4}]
            set pin [list [expr {$xc - $half}] $below [expr {$xc + $half}] [expr {$below + $reach / 2.0}]]
        }
        port_label $net metal2 {*}$pin [expr {[lsearch $pins $net] + 1}] signal
    }

    draw_ring p 0 0 $inner_right $inner_top $ring
    port_label vss metal1 [expr {-$ring}] [expr {-$ring}] [expr {$inner_right + $ring}] 0 [llength $pins] ground
}
