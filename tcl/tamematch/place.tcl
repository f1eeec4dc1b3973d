# Full grid of a pattern with its dummy ring, rows top first
proc tamematch::full_grid {pattern dummies} {
    set rows [split $pattern /]
    set width [expr {[string length [lindex $rows 0]] + 2 * $dummies}]
    set edge [string repeat D $width]
    set side [string repeat D $dummies]
    set grid {}
    for {set i 0} {$i < $dummies} {incr i} {
        lappend grid $edge
    }
    foreach row $rows {
        lappend grid $side$row$side
    }
    for {set i 0} {$i < $dummies} {incr i} {
        lappend grid $edge
    }
    return $grid
}

# One record per unit: group letter, column, row counted from the bottom, and lower-left corner in um
proc tamematch::placement {d pitch_x pitch_y} {
    set grid [full_grid [dict get $d pattern] [dict get $d dummies]]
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
    set grid [full_grid [dict get $d pattern] [dict get $d dummies]]
    return [list [string length [lindex $grid 0]] [llength $grid]]
}
