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
