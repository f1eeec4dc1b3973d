# Full grid of a pattern with its dummies, rows top first. A row cell takes dummies at its ends only.
proc tamematch::full_grid {pattern dummies {ends_only 0}} {
    set rows [split $pattern /]
    set width [expr {[string length [lindex $rows 0]] + 2 * $dummies}]
    set edge [string repeat D $width]
    set side [string repeat D $dummies]
    set layers [expr {$ends_only ? 0 : $dummies}]
    set grid {}
    for {set i 0} {$i < $layers} {incr i} {
        lappend grid $edge
    }
    foreach row $rows {
        lappend grid $side$row$side
    }
    for {set i 0} {$i < $layers} {incr i} {
        lappend grid $edge
    }
    return $grid
}

proc tamematch::grid_of {d} {
    set ends_only [expr {[option $d primitive {}] eq "mirror_row"}]
    return [full_grid [dict get $d pattern] [dict get $d dummies] $ends_only]
}

# One record per unit: group letter, column, row counted from the bottom, and lower-left corner in um
proc tamematch::placement {d pitch_x pitch_y} {
    set grid [grid_of $d]
    set height [llength $grid]
    set units {}
    set r 0
    foreach row $grid {
        set row_up [expr {$height - 1 - $r}]
        set c 0
        foreach letter [split $row {}] {
            lappend units [list $letter $c $row_up [expr {$c * $pitch_x}] [expr {$row_up * $pitch_y}]]
            incr c
        }
        incr r
    }
    return $units
}

proc tamematch::grid_size {d} {
    set grid [grid_of $d]
    return [list [string length [lindex $grid 0]] [llength $grid]]
}

# RESISTOR STRINGS
namespace eval tamematch {
    # A unit stands with its body along y between two 2.16 um contact heads. The kit models the
    # drawn body plus 0.16 um, so a unit of length l has a body of l - 0.16. Rows face each other
    # head to head at the poly spacing of 0.21 um, the least that DRC passes.
    variable res {
        head 2.16
        gap 0.6
        row_gap 0.21
        clearance 1.0
        ring 1.27
        stub 0.5
        reach 1.0
        metal2_space 0.14
    }
}

# Unit places in each row. A folded row leaves at its top, where the next row is strapped on, so
# it holds an odd number of places.
proc tamematch::res_places {units rows} {
    if {$rows == 1} {
        return $units
    }
    return [expr {(($units + $rows - 1) / $rows) | 1}]
}

# Row counts that leave a unit in every row, as a text of values and ranges
proc tamematch::res_rows_accepted {units} {
    set accepted {}
    for {set rows 1} {$rows <= $units} {incr rows} {
        if {($rows - 1) * [res_places $units $rows] < $units} {
            lappend accepted $rows
        }
    }
    set runs {}
    set start [lindex $accepted 0]
    set end $start
    foreach rows [concat [lrange $accepted 1 end] 0] {
        if {$rows == $end + 1} {
            set end $rows
            continue
        }
        if {$end > $start + 1} {
            lappend runs "$start to $end"
        } else {
            lappend runs {*}[lsort -unique -integer [list $start $end]]
        }
        set start $rows
        set end $rows
    }
    return [join $runs {, }]
}

proc tamematch::res_frame {d} {
    variable res
    dict with res {}
    set w [dict get $d unit w]
    set units [dict get $d units]
    set rows [option $d rows 1]
    set places [res_places $units $rows]
    set dummies [dict get $d dummies]
    set columns [expr {$places + 2 * $dummies}]
    set pitch [option $d pitch [expr {$w + $gap}]]
    set height [expr {2 * $head + [dict get $d unit l] - 0.16}]
    return [dict create w $w pitch $pitch units $units rows $rows places $places dummies $dummies \
        columns $columns height $height row_pitch [expr {$height + $row_gap}] \
        last_row_units [expr {$units - ($rows - 1) * $places}] \
        inner_right [expr {2 * $clearance + $columns * $pitch - ($pitch - $w)}] \
        inner_top [expr {2 * $clearance + $rows * $height + ($rows - 1) * $row_gap}]]
}

# Row and column of unit k, its row running left to right when even and right to left when odd
proc tamematch::res_unit_place {frame k} {
    dict with frame {}
    set row [expr {$k / $places}]
    set i [expr {$k % $places}]
    set place [expr {$row % 2 == 0 ? $i : $places - 1 - $i}]
    return [list $row [expr {$dummies + $place}]]
}

proc tamematch::res_x {frame column} {
    variable res
    return [expr {[dict get $res clearance] + $column * [dict get $frame pitch]}]
}

# Lower edge of the bottom or top head of a row
proc tamematch::res_head_y {frame row top} {
    variable res
    set y [expr {[dict get $res clearance] + $row * [dict get $frame row_pitch]}]
    if {$top} {
        set y [expr {$y + [dict get $frame height] - [dict get $res head]}]
    }
    return $y
}

# Heads of joint j, each {row top first last} with the columns its metal1 spans. Unit k enters at
# the bottom and leaves at the top when its index in the row is even. A joint where two rows meet
# lies on the top head of the lower row and the bottom head of the upper row, in one column.
proc tamematch::res_joint_heads {frame joint} {
    dict with frame {}
    if {$joint == 0} {
        lassign [res_unit_place $frame 0] row column
        return [list [list $row 0 $column $column]]
    }
    set before [expr {$joint - 1}]
    lassign [res_unit_place $frame $before] row column
    set top [expr {$before % $places % 2 == 0}]
    if {$joint == $units} {
        return [list [list $row $top $column $column]]
    }
    lassign [res_unit_place $frame $joint] next_row next_column
    if {$next_row != $row} {
        return [list [list $row 1 $column $column] [list $next_row 0 $column $column]]
    }
    set first [expr {min($column, $next_column)}]
    set last [expr {max($column, $next_column)}]
    return [list [list $row $top $first $last]]
}

# Pins of a string, each a dict of its net, port index, joint, head and metal2 box. A pin leaves
# upward from a top head and downward from a bottom head, across any rows on its way to the ring.
# A joint where two rows meet takes the head whose pin crosses fewer rows.
proc tamematch::res_pins {d} {
    variable res
    dict with res {}
    set frame [res_frame $d]
    set rows [dict get $frame rows]
    set w [dict get $frame w]
    set ports [ports $d]
    set below [expr {-$ring - $reach}]
    set above [expr {[dict get $frame inner_top] + $ring + $reach}]
    set half [expr {$stub / 2.0}]
    set pins {}
    for {set joint 0} {$joint <= [dict get $frame units]} {incr joint} {
        set net [res_net $d $joint]
        set index [lsearch $ports $net]
        if {$index < 0} continue
        set heads [res_joint_heads $frame $joint]
        if {[llength $heads] == 2} {
            set upper [lindex $heads 1 0]
            set heads [lrange $heads [expr {$rows - $upper < $upper ? 0 : 1}] end]
        }
        lassign [lindex $heads 0] row top first last
        set xc [expr {([res_x $frame $first] + [res_x $frame $last] + $w) / 2.0}]
        set ym [expr {[res_head_y $frame $row $top] + $head / 2.0}]
        if {$top} {
            set box [list [expr {$xc - $half}] [expr {$ym - 0.4}] [expr {$xc + $half}] $above]
        } else {
            set box [list [expr {$xc - $half}] $below [expr {$xc + $half}] [expr {$ym + 0.4}]]
        }
        lappend pins [dict create net $net index [expr {$index + 1}] joint $joint row $row top $top \
            xc $xc ym $ym box $box]
    }
    return $pins
}

# The first two pins whose metal2 would meet or stand closer than the spacing rule, or nothing
proc tamematch::res_pin_clash {pins} {
    variable res
    set space [dict get $res metal2_space]
    set sorted [lsort -real -index 1 [lmap pin $pins {list $pin [lindex [dict get $pin box] 0]}]]
    set count [llength $sorted]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $sorted $i 0]
        lassign [dict get $a box] ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $sorted $j 0]
            lassign [dict get $b box] bx0 by0 bx1 by1
            if {$bx0 - $ax1 >= $space - 1e-9} break
            if {$by0 - $ay1 < $space - 1e-9 && $ay0 - $by1 < $space - 1e-9} {
                return [list $a $b]
            }
        }
    }
    return {}
}
