# BGR300 LAYOUT IN MAGIC
# Every run writes into its own folder under build/tests/layout, which links the built cell views,
# so build/mag is never written.

set scratch [file join build tests layout]
set here [file normalize $scratch]
set written {mag/bgr300.mag gds/bgr300.gds lef/bgr300.lef}
set handle [open bgr/floorplan.txt r]
set floorplan [read $handle]
close $handle

# Number of the one line of the real floorplan that reads as these words
proc floorplan_line {words} {
    global floorplan
    set lines [lmap line [split $floorplan \n] {join [regexp -all -inline {\S+} $line]}]
    set found [lsearch -all -exact $lines [join $words]]
    if {[llength $found] != 1} {
        error "floorplan: [llength $found] lines read '$words'"
    }
    return [expr {[lindex $found 0] + 1}]
}

# The real floorplan with that line replaced, or dropped for an empty one. A missing line is an
# error, so a changed table cannot quietly turn a case back into the real floorplan.
proc floorplan_edited {old new} {
    global floorplan
    set index [expr {[floorplan_line $old] - 1}]
    set lines [split $floorplan \n]
    if {$new eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        lset lines $index $new
    }
    return [join $lines \n]
}

# REAL FLOORPLAN
# The script's own table into a scratch folder, so the refusals below come from their cases
test layout.real {layout_into [file join $scratch real]} [list 0 {} $written]
test layout.real.size {
    string equal [lef_size [file join $scratch real lef bgr300.lef]] [lef_size build/lef/bgr300.lef]
} 1

# CELLS TOO CLOSE
# XQ moves left towards XR1A, whose right edge is the width of r1 past its x of 0. The script asks
# for 2 um between neighbours, so one grid step of 5 nm short of that is refused.
floorplan_line {cell XR1A core 0 N}
set edge [lindex [lef_size build/lef/r1.lef] 0]
set too_close "bgr300 layout: XR1A and XQ in row core are closer than the 2 um that cells keep between them"
foreach {name x expected} [list \
        overlap [expr {$edge - 0.5}] [list 1 $too_close {}] \
        under_gap [expr {$edge + 1.995}] [list 1 $too_close {}] \
        at_gap [expr {$edge + 2}] [list 0 {} $written]] {
    set plan [floorplan_edited {cell XQ core 61.41 N} [format {cell XQ     core        %.3f  N} $x]]
    test layout.close.$name {layout_into [file join $scratch $name] $plan} $expected
}

# MIXED ROWS
# A mixed row's vss strap runs in from the left spine and its vdd strap from the right, so a vss
# cell right of a vdd cell is refused, and a row of one rail still refuses a cell of the other
test layout.mixed.vss_right {
    layout_into [file join $scratch vss_right] [floorplan_edited {cell XQ core 61.41 N} {cell XQ     core        381    N}]
} {1 {bgr300 layout: in the mixed row core, XQ has a vss ring but stands right of XP, which has a vdd ring} {}}
test layout.mixed.one_rail {
    layout_into [file join $scratch one_rail] [floorplan_edited {row tree mixed} {row tree       vss}]
} {1 {bgr300 layout: XBP (bias_p) has a vdd ring but row tree is a vss row} {}}

# CELL NOT BUILT
test layout.unbuilt {layout_into [file join $scratch unbuilt] {} pnp8_cc.mag} \
    [list 1 "bgr300 layout: cell pnp8_cc of XQ has no built $here/unbuilt/mag/pnp8_cc.mag" {}]

# PINS LEFT OUT
test layout.port_dropped {
    layout_into [file join $scratch port_dropped] [floorplan_edited {port trim[3] input XTREE.trim3} {}]
} {1 {bgr300 layout: port trim[3] of the schematic has no pin in the floorplan} {}}
test layout.pin_dropped {
    layout_into [file join $scratch pin_dropped] \
        [floorplan_edited {net qb left XQ.eb:up:first XR2.b:up XCP.ga:up} {net qb       left   XQ.eb:up:first XCP.ga:up}]
} {1 {bgr300 layout: pin XR2.b of net qb has no route in the floorplan} {}}

# GARBLED LINES
set row_line [floorplan_line {row tree mixed}]
test layout.garbled.entry {
    layout_into [file join $scratch entry] [floorplan_edited {row tree mixed} {rows tree      mixed}]
} [list 1 "bgr300 layout: $here/entry/floorplan.txt line $row_line: unknown entry rows" {}]

set cell_usage "a cell is 'cell INSTANCE ROW X N|FN'"
set xq_line [floorplan_line {cell XQ core 61.41 N}]
test layout.garbled.x_comma {
    layout_into [file join $scratch x_comma] \
        [floorplan_edited {cell XQ core 61.41 N} {cell XQ     core        61,41  N}]
} [list 1 "bgr300 layout: $here/x_comma/floorplan.txt line $xq_line: $cell_usage" {}]

# Tcl reads Inf as a double, and no cell can stand at it
test layout.garbled.x_infinite {
    layout_into [file join $scratch x_infinite] \
        [floorplan_edited {cell XQ core 61.41 N} {cell XQ     core        Inf    N}]
} [list 1 "bgr300 layout: $here/x_infinite/floorplan.txt line $xq_line: $cell_usage" {}]

# A bus names its side as a net does, and no margin is called centre
set bus {bus t 1 62 none XTRIM.t@:up XTREE.t@:down}
test layout.garbled.bus_side {
    layout_into [file join $scratch bus_side] \
        [floorplan_edited $bus {bus t 1 62   centre XTRIM.t@:up XTREE.t@:down}]
} "1 {bgr300 layout: $here/bus_side/floorplan.txt line [floorplan_line $bus]: a bus is *} {}" glob
