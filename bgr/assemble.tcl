set root [file dirname [file dirname [file normalize [info script]]]]
set out [file normalize [expr {[info exists env(BGR300_OUT)] ? $env(BGR300_OUT) : [file join $root build]}]]
set plan_path [expr {[info exists env(BGR300_FLOORPLAN)] ? $env(BGR300_FLOORPLAN) : [file join $root bgr floorplan.txt]}]
set schematic_path [file join $root bgr bgr300.spice]
set mag_dir [file join $out mag]
set spice_dir [file join $out spice]

# Every length below is in Magic's internal unit of 5 nm
set unit 200
set strap_height 200
set strap_gap 100
set track_pitch 160
set track_width 100
set channel_gap 100
set column_pitch 180
set column_width 100
set spine_width 600
set leg_width 100
set leg_clearance 100
set out_reach 300
set slice 160
set pin_height 100

proc units {um} {
    return [expr {int(round($um * $::unit))}]
}

proc read_lines {path} {
    if {[catch {open $path r} handle]} {
        refuse "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return [split [string map [list "\n+" " "] $text] \n]
}

# SCHEMATIC
set ports {}
set instances {}
foreach line [read_lines $schematic_path] {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "bgr300"} {
        set ports [lrange $words 2 end]
    } elseif {[string match {X*} [lindex $words 0]]} {
        dict set instances [lindex $words 0] [dict create cell [lindex $words end] nets [lrange $words 1 end-1]]
    }
}
if {$ports eq "" || [dict size $instances] == 0} {
    refuse "$schematic_path holds no bgr300 subcircuit"
}

# FLOORPLAN
set rows {}
set places {}
set routes {}
set pins_of_ports {}
set number 0
foreach line [read_lines $plan_path] {
    incr number
    set words [regexp -all -inline {\S+} $line]
    if {$words eq "" || [string match {#*} [lindex $words 0]]} {
        continue
    }
    set where "$plan_path line $number"
    switch [lindex $words 0] {
        row {
            lassign $words - name rail
            if {[llength $words] != 3 || $rail ni {vdd vss mixed}} {
                refuse "$where: a row is 'row NAME vdd|vss|mixed'"
            }
            dict set rows $name $rail
        }
        cell {
            lassign $words - instance row x orientation
            if {[llength $words] != 5 || ![regexp {^[0-9]+(\.[0-9]+)?$} $x] || $orientation ni {N FN}} {
                refuse "$where: a cell is 'cell INSTANCE ROW X N|FN'"
            }
            if {![dict exists $rows $row]} {
                refuse "$where: row $row is not listed above it"
            }
            if {[dict exists $places $instance]} {
                refuse "$where: $instance is placed twice"
            }
            dict set places $instance [dict create row $row x [units $x] orientation $orientation]
        }
        net {
            lassign $words - net side
            if {[llength $words] < 4 || $side ni {left right none}} {
                refuse "$where: a net is 'net NAME left|right|none PIN ...'"
            }
            dict set routes $net [dict create side $side pins [lrange $words 3 end]]
        }
        bus {
            lassign $words - prefix first last side
            if {[llength $words] < 6 || ![string is integer -strict $first] || ![string is integer -strict $last]
                    || $side ni {left right none}} {
                refuse "$where: a bus is 'bus PREFIX FIRST LAST SIDE PIN ...'"
            }
            for {set i $first} {$i <= $last} {incr i} {
                dict set routes $prefix$i [dict create side $side pins [string map [list @ $i] [lrange $words 5 end]]]
            }
        }
        port {
            lassign $words - net direction pin
            if {[llength $words] != 4 || $direction ni {input output}} {
                refuse "$where: a port is 'port NAME input|output INSTANCE.PIN'"
            }
            dict set pins_of_ports $net $pin
            dict set port_directions $net $direction
        }
        default {
            refuse "$where: unknown entry [lindex $words 0]"
        }
    }
}

# FLOORPLAN CHECKS
foreach instance [dict keys $instances] {
    if {![dict exists $places $instance]} {
        refuse "instance $instance of the schematic has no place in the floorplan"
    }
}
foreach instance [dict keys $places] {
    if {![dict exists $instances $instance]} {
        refuse "floorplan places $instance, which the schematic does not hold"
    }
    set cell [dict get $instances $instance cell]
    if {![file exists [file join $mag_dir $cell.mag]]} {
        refuse "cell $cell of $instance has no built [file join $mag_dir $cell.mag]"
    }
}
foreach port $ports {
    if {$port in {vdd vss}} {
        continue
    }
    if {![dict exists $pins_of_ports $port]} {
        refuse "port $port of the schematic has no pin in the floorplan"
    }
}

# CELL VIEWS
# Port order from each cell's subcircuit, pin rectangles from the port labels of its .mag
proc cell_ports {cell} {
    foreach line [read_lines [file join $::spice_dir $cell.spice]] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    refuse "[file join $::spice_dir $cell.spice] holds no subcircuit $cell"
}

proc cell_labels {cell} {
    set labels {}
    set last {}
    foreach line [read_lines [file join $::mag_dir $cell.mag]] {
        set words [regexp -all -inline {\S+} $line]
        switch [lindex $words 0] {
            flabel - rlabel {
                set last [list [lindex $words end] [lindex $words 1] {*}[lrange $words 2 5]]
            }
            port {
                if {$last ne ""} {
                    dict set labels [lindex $last 0] [lrange $last 1 end]
                }
                set last {}
            }
            default {
                set last {}
            }
        }
    }
    return $labels
}

set views {}
foreach instance [dict keys $instances] {
    set cell [dict get $instances $instance cell]
    if {[dict exists $views $cell]} {
        continue
    }
    dict set views $cell [dict create ports [cell_ports $cell] labels [cell_labels $cell]]
}

# Bounding boxes as Magic reads them
drc off
snap internal
addpath $mag_dir
foreach cell [dict keys $views] {
    load $cell
    select top cell
    dict set views $cell bbox [box values]
}
load bgr300_assembly
snap internal

# Ring rail of each cell: its vdd or vss port labelled on metal1
foreach cell [dict keys $views] {
    set rail ""
    dict for {name label} [dict get $views $cell labels] {
        if {$name in {vdd vss} && [lindex $label 0] eq "metal1"} {
            set rail $name
        }
    }
    if {$rail eq ""} {
        refuse "cell $cell has no vdd or vss ring labelled on metal1"
    }
    dict set views $cell rail $rail
}

# PLACEMENT
# Row heights and x extents first, so that overlaps are refused before any y is known
set row_cells {}
dict for {instance place} $places {
    set cell [dict get $instances $instance cell]
    lassign [dict get $views $cell bbox] x0 y0 x1 y1
    set row [dict get $place row]
    if {[dict get $rows $row] ne "mixed" && [dict get $views $cell rail] ne [dict get $rows $row]} {
        refuse "$instance ($cell) has a [dict get $views $cell rail] ring but row $row is a [dict get $rows $row] row"
    }
    dict set places $instance width [expr {$x1 - $x0}]
    dict set places $instance height [expr {$y1 - $y0}]
    dict lappend row_cells $row $instance
}
set core_width 0
dict for {row members} $row_cells {
    set spans {}
    foreach instance $members {
        set x [dict get $places $instance x]
        if {$x < 0} {
            refuse "$instance sits left of the cell area"
        }
        lappend spans [list $x [expr {$x + [dict get $places $instance width]}] $instance]
        set core_width [expr {max($core_width, $x + [dict get $places $instance width])}]
    }
    set spans [lsort -integer -index 0 $spans]
    for {set i 1} {$i < [llength $spans]} {incr i} {
        lassign [lindex $spans [expr {$i - 1}]] - left_end left
        lassign [lindex $spans $i] right_start - right
        if {$right_start < $left_end + [units 2]} {
            refuse "$left and $right in row $row are closer than the 2 um that cells keep between them"
        }
    }
}
foreach row [dict keys $rows] {
    if {![dict exists $row_cells $row]} {
        refuse "row $row holds no cell"
    }
}

# A mixed row splits its strap, vss from the left spine and vdd from the right, so its vss cells
# must all stand left of its vdd cells
dict for {row rail} $rows {
    if {$rail ne "mixed"} {
        continue
    }
    foreach left [dict get $row_cells $row] {
        foreach right [dict get $row_cells $row] {
            if {[dict get $views [dict get $instances $left cell] rail] eq "vdd"
                    && [dict get $views [dict get $instances $right cell] rail] eq "vss"
                    && [dict get $places $left x] < [dict get $places $right x]} {
                refuse "in the mixed row $row, $right has a vss ring but stands right of $left, which has a vdd ring"
            }
        }
    }
}

# Rail of the strap under an instance
proc strap_rail {instance} {
    set rail [dict get $::rows [dict get $::places $instance row]]
    if {$rail eq "mixed"} {
        set rail [dict get $::views [dict get $::instances $instance cell] rail]
    }
    return $rail
}

# Pin rectangle of INSTANCE.PIN in the cell area, before the rows get their y
proc pin_rect {instance pin} {
    global instances places views
    set cell [dict get $instances $instance cell]
    set labels [dict get $views $cell labels]
    if {![dict exists $labels $pin]} {
        refuse "cell $cell has no pin $pin"
    }
    lassign [dict get $labels $pin] layer a b c d
    lassign [dict get $views $cell bbox] x0 y0 x1 y1
    set x [dict get $places $instance x]
    if {[dict get $places $instance orientation] eq "FN"} {
        set left [expr {$x + $x1 - $c}]
        set right [expr {$x + $x1 - $a}]
    } else {
        set left [expr {$x + $a - $x0}]
        set right [expr {$x + $c - $x0}]
    }
    return [list $layer $left [expr {$b - $y0}] $right [expr {$d - $y0}]]
}

proc net_of {instance pin} {
    global instances views
    set cell [dict get $instances $instance cell]
    set index [lsearch -exact [dict get $views $cell ports] $pin]
    if {$index < 0} {
        refuse "cell $cell has no port $pin"
    }
    return [lindex [dict get $instances $instance nets] $index]
}

set row_names [dict keys $rows]
proc row_index {instance} {
    return [lsearch -exact $::row_names [dict get $::places $instance row]]
}

# PINS
# Every pin of the schematic is the ring, a strap drop, a leg of a routed net or a port
set legs {}
set straps {}
set routed {}
foreach net [dict keys $routes] {
    foreach spec [dict get $routes $net pins] {
        set fields [split $spec :]
        lassign $fields name direction mode
        if {![regexp {^([^.]+)\.(.+)$} $name - instance pin] || $direction ni {up down}
                || $mode ni {"" first last out}} {
            refuse "net $net: pin $spec is not INSTANCE.PIN:up|down\[:first|last|out\]"
        }
        if {![dict exists $instances $instance]} {
            refuse "net $net: no instance $instance"
        }
        if {[net_of $instance $pin] ne $net} {
            refuse "net $net: $instance.$pin is on net [net_of $instance $pin] in the schematic"
        }
        set row [row_index $instance]
        set channel [expr {$direction eq "up" ? $row + 1 : $row}]
        lappend legs [dict create net $net instance $instance pin $pin direction $direction \
            mode $mode channel $channel rect [pin_rect $instance $pin]]
        dict set routed $instance.$pin 1
    }
}
dict for {net pin} $pins_of_ports {
    if {![regexp {^([^.]+)\.(.+)$} $pin - instance name] || ![dict exists $instances $instance]} {
        refuse "port $net: no pin $pin"
    }
    if {[net_of $instance $name] ne $net} {
        refuse "port $net: $pin is on net [net_of $instance $name] in the schematic"
    }
    dict set routed $pin 1
}

set nets_pins {}
dict for {instance entry} $instances {
    set cell [dict get $entry cell]
    set rail [dict get $views $cell rail]
    foreach pin [dict get $views $cell ports] net [dict get $entry nets] {
        dict lappend nets_pins $net $instance.$pin
        if {[dict exists $routed $instance.$pin]} {
            continue
        }
        if {$pin eq $rail && $net eq $rail} {
            continue
        }
        if {$net eq $rail && $net eq [strap_rail $instance]} {
            lappend straps [dict create instance $instance pin $pin rect [pin_rect $instance $pin]]
            continue
        }
        dict set unrouted $instance.$pin $net
    }
}
if {[info exists unrouted]} {
    dict for {pin net} $unrouted {
        if {[llength [dict get $nets_pins $net]] > 1 || $net in $ports} {
            refuse "pin $pin of net $net has no route in the floorplan"
        }
    }
}


foreach {net pin} $pins_of_ports {
    regexp {^([^.]+)\.(.+)$} $pin - instance name
    if {[row_index $instance] != [llength $row_names] - 1} {
        refuse "port $net: $pin is not in the top row, so it cannot rise to the top edge"
    }
    lassign [pin_rect $instance $name] layer
    if {$layer ne "metal3"} {
        refuse "port $net: $pin is on $layer, and a port rises on metal3"
    }
}

# COLUMNS AND MARGINS
# A net in more than one channel joins its tracks on a column in the margin it names
set columns {left {} right {}}
set column_nets {}
dict for {net route} $routes {
    set used {}
    foreach leg $legs {
        if {[dict get $leg net] eq $net} {
            dict set used [dict get $leg channel] 1
        }
    }
    if {$net in {vdd vss} || [dict size $used] < 2} {
        continue
    }
    set side [dict get $route side]
    if {$side eq "none"} {
        refuse "net $net runs in [dict size $used] channels and needs a left or right column"
    }
    dict lappend columns $side $net
    dict set column_nets $net $side
}
set margin_left [expr {$spine_width + 2 * $channel_gap + [llength [dict get $columns left]] * $column_pitch}]
set core_right [expr {$margin_left + $core_width}]
set block_width [expr {$core_right + 2 * $channel_gap + [llength [dict get $columns right]] * $column_pitch + $spine_width}]

proc column_x {net} {
    global columns column_nets margin_left core_right channel_gap column_pitch column_width
    set side [dict get $column_nets $net]
    set k [lsearch -exact [dict get $columns $side] $net]
    if {$side eq "left"} {
        set centre [expr {$margin_left - $channel_gap - $k * $column_pitch - $column_pitch / 2}]
    } else {
        set centre [expr {$core_right + $channel_gap + $k * $column_pitch + $column_pitch / 2}]
    }
    return [list [expr {$centre - $column_width / 2}] [expr {$centre + $column_width / 2}]]
}

proc spine_x {rail} {
    global spine_width block_width
    if {$rail eq "vss"} {
        return [list 0 $spine_width]
    }
    return [list [expr {$block_width - $spine_width}] $block_width]
}

# LEG SPANS
# A leg is a metal3 column from its pin into the channel. A pin wider than 1 um gives up a slice
# at one end, and a tab leaving sideways turns up or down just outside its cell.
proc leg_span {leg} {
    global places slice out_reach leg_width margin_left
    lassign [dict get $leg rect] layer x0 y0 x1 y1
    set mode [dict get $leg mode]
    set name "[dict get $leg instance].[dict get $leg pin]"
    if {$mode eq "out"} {
        set instance [dict get $leg instance]
        set left [dict get $places $instance x]
        set right [expr {$left + [dict get $places $instance width]}]
        if {$x0 + $x1 < $left + $right} {
            set x [expr {$left - $out_reach}]
        } else {
            set x [expr {$right + $out_reach}]
        }
        set span [list [expr {$x - $leg_width / 2}] [expr {$x + $leg_width / 2}]]
    } elseif {$x1 - $x0 > [units 1]} {
        switch $mode {
            first { set span [list $x0 [expr {$x0 + $slice}]] }
            last { set span [list [expr {$x1 - $slice}] $x1] }
            default { refuse "$name is wider than 1 um and needs :first or :last" }
        }
    } elseif {$mode ne ""} {
        refuse "$name is a narrow pin and takes no :$mode"
    } elseif {$x1 - $x0 < $leg_width} {
        set centre [expr {($x0 + $x1) / 2}]
        set span [list [expr {$centre - $leg_width / 2}] [expr {$centre + $leg_width / 2}]]
    } else {
        set span [list $x0 $x1]
    }
    return [list [expr {[lindex $span 0] + $margin_left}] [expr {[lindex $span 1] + $margin_left}]]
}

set index 0
foreach leg $legs {
    lset legs $index [dict set leg span [leg_span $leg]]
    incr index
}

# TRACKS
# Channel k lies below row k, and the last one above the top row. Each net of a channel gets one
# metal4 track by the left-edge rule, under the constraint that a leg from the row below ends
# under any leg from the row above that it would meet.
set channel_count [expr {[llength $row_names] + 1}]
set tracks {}
for {set channel 0} {$channel < $channel_count} {incr channel} {
    set spans {}
    set below {}
    set above {}
    foreach leg $legs {
        if {[dict get $leg channel] != $channel} {
            continue
        }
        set net [dict get $leg net]
        lassign [dict get $leg span] x0 x1
        set ends [list $x0 $x1]
        if {[dict exists $spans $net]} {
            lappend ends {*}[dict get $spans $net]
        }
        if {[dict exists $column_nets $net]} {
            lappend ends {*}[column_x $net]
        }
        if {$net in {vdd vss}} {
            lappend ends {*}[spine_x $net]
        }
        dict set spans $net [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
        if {[dict get $leg direction] eq "up"} {
            lappend below [list $net $x0 $x1]
        } else {
            lappend above [list $net $x0 $x1]
        }
    }

    set under {}
    foreach low $below {
        lassign $low a a0 a1
        foreach high $above {
            lassign $high b b0 b1
            if {$a ne $b && $a0 < $b1 + $leg_clearance && $b0 < $a1 + $leg_clearance} {
                dict lappend under $b $a
            }
        }
    }

    # Nets that many others must sit under take their tracks first, so a long chain of
    # constraints does not wait behind nets that are free to go anywhere
    set above {}
    dict for {high lows} $under {
        foreach low $lows {
            dict lappend above $low $high
        }
    }
    set height {}
    set waiting [dict keys $spans]
    for {set pass 0} {$pass <= [llength $waiting]} {incr pass} {
        foreach net $waiting {
            set level 0
            if {[dict exists $above $net]} {
                foreach high [dict get $above $net] {
                    if {[dict exists $height $high]} {
                        set level [expr {max($level, [dict get $height $high] + 1)}]
                    }
                }
            }
            dict set height $net $level
        }
    }

    set track 0
    while {[llength $waiting] > 0} {
        set ready {}
        foreach net $waiting {
            set free 1
            if {[dict exists $under $net]} {
                foreach other [dict get $under $net] {
                    if {![dict exists $tracks $channel $other] || [dict get $tracks $channel $other] >= $track} {
                        set free 0
                    }
                }
            }
            if {$free} {
                lappend ready [list $net {*}[dict get $spans $net] [dict get $height $net]]
            }
        }
        if {$ready eq ""} {
            refuse "channel $channel: the nets [lsort $waiting] each need a track under another"
        }
        set taken {}
        foreach entry [lsort -integer -decreasing -index 3 [lsort -integer -index 1 $ready]] {
            lassign $entry net x0 x1
            set clear 1
            foreach span $taken {
                lassign $span t0 t1
                if {$x0 < $t1 + 3 * $track_width && $t0 < $x1 + 3 * $track_width} {
                    set clear 0
                }
            }
            if {$clear} {
                dict set tracks $channel $net $track
                set waiting [lsearch -all -inline -not -exact $waiting $net]
                lappend taken [list $x0 $x1]
            }
        }
        incr track
    }
    dict set track_counts $channel $track
    dict set channel_spans $channel $spans
}

# ROW HEIGHTS
set y 0
set row_y {}
set channel_y {}
for {set channel 0} {$channel < $channel_count} {incr channel} {
    dict set channel_y $channel [expr {$y + $channel_gap}]
    set y [expr {$y + 2 * $channel_gap + [dict get $track_counts $channel] * $track_pitch}]
    if {$channel == [llength $row_names]} {
        break
    }
    set y [expr {$y + $strap_height + $strap_gap}]
    set row [lindex $row_names $channel]
    dict set row_y $row $y
    set height 0
    foreach instance [dict get $row_cells $row] {
        set height [expr {max($height, [dict get $places $instance height])}]
    }
    set y [expr {$y + $height}]
}
set block_height $y

proc track_y {channel net} {
    set base [expr {[dict get $::channel_y $channel] + [dict get $::tracks $channel $net] * $::track_pitch}]
    set y0 [expr {$base + ($::track_pitch - $::track_width) / 2}]
    return [list $y0 [expr {$y0 + $::track_width}]]
}

proc lift {instance rect} {
    lassign $rect layer x0 y0 x1 y1
    set dy [dict get $::row_y [dict get $::places $instance row]]
    return [list $layer [expr {$x0 + $::margin_left}] [expr {$y0 + $dy}] [expr {$x1 + $::margin_left}] [expr {$y1 + $dy}]]
}

proc strap_of {instance} {
    set top [expr {[dict get $::row_y [dict get $::places $instance row]] - $::strap_gap}]
    return [list [expr {$top - $::strap_height}] $top]
}

proc paint_rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# Every metal of a stack covers the rectangle before any cut is painted, since metal painted over a
# cut would replace it. Each cut sits inside by what its via needs.
proc paint_via {vias x0 y0 x1 y1} {
    set table {via1 {metal1 metal2 8} via2 {metal2 metal3 10} via3 {metal3 metal4 13}}
    foreach via $vias {
        lassign [dict get $table $via] lower upper
        paint_rect $lower $x0 $y0 $x1 $y1
        paint_rect $upper $x0 $y0 $x1 $y1
    }
    foreach via $vias {
        set inset [lindex [dict get $table $via] 2]
        paint_rect $via [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# CELLS
dict for {instance place} $places {
    set cell [dict get $instances $instance cell]
    set x [expr {$margin_left + [dict get $place x]}]
    set y [dict get $row_y [dict get $place row]]
    box $x $y $x $y
    if {[dict get $place orientation] eq "FN"} {
        getcell $cell h
    } else {
        getcell $cell
    }
    identify $instance
}

# RAILS
# A strap under every row, a drop from it onto each ring, and a spine on each side
lassign [spine_x vss] vss_x0 vss_x1
lassign [spine_x vdd] vdd_x0 vdd_x1
paint_rect metal1 $vss_x0 0 $vss_x1 $block_height
paint_rect metal1 $vdd_x0 0 $vdd_x1 $block_height
dict for {row -} $rows {
    set extents {}
    foreach instance [dict get $row_cells $row] {
        set rail [strap_rail $instance]
        lassign [strap_of $instance] bottom top
        lassign [lift $instance [pin_rect $instance $rail]] - x0 y0 x1 y1
        paint_rect metal1 $x0 $bottom $x1 $y1
        set left [expr {$margin_left + [dict get $places $instance x]}]
        set right [expr {$left + [dict get $places $instance width]}]
        if {[dict exists $extents $rail]} {
            lassign [dict get $extents $rail] low high
            set left [expr {min($low, $left)}]
            set right [expr {max($high, $right)}]
        }
        dict set extents $rail [list $left $right]
    }
    if {[dict exists $extents vss]} {
        paint_rect metal1 $vss_x1 $bottom [lindex [dict get $extents vss] 1] $top
    }
    if {[dict exists $extents vdd]} {
        paint_rect metal1 [lindex [dict get $extents vdd] 0] $bottom $vdd_x0 $top
    }
}

# A metal2 pin just under the ring lands on the drop, any other climbs down on metal3
foreach strap $straps {
    set instance [dict get $strap instance]
    lassign [lift $instance [dict get $strap rect]] layer x0 y0 x1 y1
    lassign [strap_of $instance] bottom top
    set row_bottom [dict get $row_y [dict get $places $instance row]]
    if {$layer eq "metal2" && $y1 <= $row_bottom + [units 1]} {
        paint_via via1 $x0 $y0 $x1 $y1
        continue
    }
    if {$layer eq "metal2"} {
        paint_via via2 $x0 $y0 $x1 $y1
    } elseif {$layer ne "metal3"} {
        refuse "$instance.[dict get $strap pin] on $layer cannot drop to its strap"
    }
    paint_rect metal3 $x0 $bottom $x1 $y1
    paint_via {via1 via2} $x0 $bottom $x1 $top
}

# LEGS
foreach leg $legs {
    set instance [dict get $leg instance]
    set net [dict get $leg net]
    set channel [dict get $leg channel]
    lassign [lift $instance [dict get $leg rect]] layer x0 y0 x1 y1
    lassign [dict get $leg span] a b
    lassign [track_y $channel $net] t0 t1
    if {[dict get $leg mode] eq "out"} {
        set centre [expr {($y0 + $y1) / 2}]
        set y0 [expr {$centre - $leg_width / 2}]
        set y1 [expr {$centre + $leg_width / 2}]
        paint_rect $layer [expr {min($a, $x0)}] $y0 [expr {max($b, $x1)}] $y1
        if {$layer eq "metal4"} {
            paint_via via3 $a $y0 $b $y1
        }
    } elseif {$layer eq "metal2"} {
        paint_via via2 $x0 $y0 $x1 $y1
    } elseif {$layer ne "metal3"} {
        refuse "$instance.[dict get $leg pin] on $layer needs :out"
    }
    if {[dict get $leg direction] eq "up"} {
        paint_rect metal3 $a $y0 $b $t1
    } else {
        paint_rect metal3 $a $t0 $b $y1
    }
    paint_via via3 $a $t0 $b $t1
}

# TRACKS, COLUMNS AND SPINE STACKS
set column_ends {}
dict for {channel members} $tracks {
    dict for {net track} $members {
        lassign [dict get $channel_spans $channel $net] x0 x1
        lassign [track_y $channel $net] t0 t1
        paint_rect metal4 $x0 $t0 $x1 $t1
        if {[dict exists $column_nets $net]} {
            lassign [column_x $net] c0 c1
            paint_via via3 $c0 $t0 $c1 $t1
            dict lappend column_ends $net $t0 $t1
        }
        if {$net in {vdd vss}} {
            lassign [spine_x $net] s0 s1
            set middle [expr {($s0 + $s1) / 2}]
            paint_via {via1 via2 via3} [expr {$middle - $track_pitch / 2}] $t0 [expr {$middle + $track_pitch / 2}] $t1
        }
        # Rail tracks take no label, since a label inside a spine would stop its port
        if {![info exists labelled($net)] && $net ni {vdd vss}} {
            set labelled($net) 1
            box $x0 $t0 [expr {$x0 + $track_width}] $t1
            label $net FreeSans 0.4um 0 0 0 c metal4
        }
    }
}
dict for {net ends} $column_ends {
    lassign [column_x $net] c0 c1
    paint_rect metal3 $c0 [tcl::mathfunc::min {*}$ends] $c1 [tcl::mathfunc::max {*}$ends]
}

# PORTS
foreach {net pin} $pins_of_ports {
    regexp {^([^.]+)\.(.+)$} $pin - instance name
    lassign [lift $instance [pin_rect $instance $name]] layer x0 y0 x1 y1
    paint_rect metal3 $x0 $y0 $x1 $block_height
    box $x0 [expr {$block_height - $pin_height}] $x1 $block_height
    label $net FreeSans 0.4um 0 0 0 c metal3
    port make [expr {[lsearch -exact $ports $net] + 1}]
    port use signal
    port class [dict get $port_directions $net]
}

# Each rail's pin is its whole spine, so a LEF reader sees the strip it can strap to
foreach rail {vdd vss} use {power ground} {
    lassign [spine_x $rail] s0 s1
    box $s0 0 $s1 $block_height
    label $rail FreeSans 0.4um 0 0 0 c metal1
    port make [expr {[lsearch -exact $ports $rail] + 1}]
    port use $use
    port class inout
}

# WRITE
cellname rename bgr300_assembly bgr300
select top cell
foreach folder {mag gds lef} {
    file mkdir [file join $out $folder]
}
set here [pwd]
cd $mag_dir
save bgr300
cd $here
gds write [file join $out gds bgr300.gds]
# The LEF is a released view, committed as bgr/bgr300.lef, so its first line names its generator
set lef_path [file join $out lef bgr300.lef]
lef write $lef_path -hide
set handle [open $lef_path r]
set lef_text [read $handle]
close $handle
set handle [open $lef_path w]
puts -nonewline $handle "# Written by bgr/layout.tcl from the bgr300 layout with lef write -hide\n$lef_text"
close $handle
puts "bgr300 layout: [format %.1f [expr {$block_width / double($unit)}]] x [format %.1f [expr {$block_height / double($unit)}]] um, [llength $legs] legs"
quit -noprompt
