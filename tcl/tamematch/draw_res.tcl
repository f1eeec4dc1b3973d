# res_high_po strings in rows of units in series, drawn from Magic's layers. Every length is in um.

proc tamematch::draw_res_head {x y w} {
    variable res
    set head [dict get $res head]
    rect xpolycontact $x $y [expr {$x + $w}] [expr {$y + $head}]
    rect viali [expr {$x + 0.08}] [expr {$y + 0.085}] [expr {$x + $w - 0.08}] [expr {$y + $head - 0.085}]
    rect metal1 [expr {$x + 0.05}] [expr {$y + 0.025}] [expr {$x + $w - 0.05}] [expr {$y + $head - 0.025}]
}

# Metal1 along the heads of one row from column first to column last
proc tamematch::draw_res_strap {frame row top first last} {
    variable res
    set y [res_head_y $frame $row $top]
    rect metal1 [expr {[res_x $frame $first] + 0.05}] [expr {$y + 0.025}] \
        [expr {[res_x $frame $last] + [dict get $frame w] - 0.05}] [expr {$y + [dict get $res head] - 0.025}]
}

proc tamematch::draw_res_string {d} {
    variable res
    dict with res {}
    set frame [res_frame $d]
    dict with frame {}
    set body [expr {$height - 2 * $head}]

    # UNITS
    for {set row 0} {$row < $rows} {incr row} {
        set y [res_head_y $frame $row 0]
        for {set column 0} {$column < $columns} {incr column} {
            set x [res_x $frame $column]
            draw_res_head $x $y $w
            rect xhrpoly $x [expr {$y + $head}] [expr {$x + $w}] [expr {$y + $head + $body}]
            draw_res_head $x [expr {$y + $head + $body}] $w
        }
    }

    # Dummies tied by metal1 to the ring on their side. The places left over at the end of the
    # last row join the end dummies beside them.
    for {set row 0} {$row < $rows} {incr row} {
        set left_end [expr {$dummies - 1}]
        set right_start [expr {$columns - $dummies}]
        if {$row == $rows - 1 && $row % 2 == 0} {
            set right_start [expr {$dummies + $last_row_units}]
        } elseif {$row == $rows - 1} {
            set left_end [expr {$dummies + $places - 1 - $last_row_units}]
        }
        foreach top {0 1} {
            set y [res_head_y $frame $row $top]
            set y0 [expr {$y + 0.025}]
            set y1 [expr {$y + $head - 0.025}]
            if {$left_end >= 0} {
                rect metal1 0 $y0 [expr {[res_x $frame $left_end] + $w - 0.05}] $y1
            }
            if {$right_start < $columns} {
                rect metal1 [expr {[res_x $frame $right_start] + 0.05}] $y0 $inner_right $y1
            }
        }
    }

    # JOINTS
    # A joint where two rows meet is a metal1 strap up from the lower row's top head to the upper
    # row's bottom head, in one column.
    for {set joint 0} {$joint <= $units} {incr joint} {
        set heads [res_joint_heads $frame $joint]
        foreach one $heads {
            draw_res_strap $frame {*}$one
        }
        if {[llength $heads] == 2} {
            lassign $heads lower
            set x [res_x $frame [lindex $lower 2]]
            set y [res_head_y $frame [lindex $lower 0] 1]
            rect metal1 [expr {$x + 0.05}] [expr {$y + $head - 0.025}] [expr {$x + $w - 0.05}] \
                [expr {$y + $head + $row_gap + 0.025}]
        }
    }

    # PINS
    # Each pin rises or falls on metal2 from its head past the ring
    foreach pin [res_pins $d] {
        dict with pin {}
        rect via1 [expr {$xc - 0.15}] [expr {$ym - 0.3}] [expr {$xc + 0.15}] [expr {$ym + 0.3}]
        rect metal2 {*}$box
        lassign $box x0 y0 x1 y1
        if {$top} {
            set y0 [expr {$y1 - $reach / 2.0}]
        } else {
            set y1 [expr {$y0 + $reach / 2.0}]
        }
        port_label $net metal2 $x0 $y0 $x1 $y1 $index signal
    }

    draw_ring p 0 0 $inner_right $inner_top $ring
    port_label vss metal1 [expr {-$ring}] [expr {-$ring}] [expr {$inner_right + $ring}] 0 \
        [llength [ports $d]] ground
}
