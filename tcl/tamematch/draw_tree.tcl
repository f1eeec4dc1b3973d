namespace eval tamematch {
    # A column holds one nfet and one pfet at the same x, and neighbouring columns keep the 0.3 um
    # thick-oxide diffusion spacing. Metal1 runs in three lanes of a column, over the source
    # contact, the gate and the drain contact. Columns start 1 um inside the ring, since a
    # diffusion in N-well needs 0.76 um to a P+ tap.
    variable tree {
        gap 0.3
        margin 1.0
        lane 0.4
        track 0.34
        track_pitch 0.6
        via1 0.26
        via2 0.28
        tap 1.0
        trunk 0.6
        pin 0.6
        ring 1.27
    }
}

# Muxes as {level index band column}, each on columns c and c + 1. Level 0 fills band a. Band b
# holds the other levels in in-order: level-1 mux m on columns 4m + 1 and 4m + 2, right above
# the level-0 outputs it takes, and the mux that joins its subtree to the next on 4m + 3 and 4m + 4.
proc tamematch::tree_muxes {levels} {
    set muxes {}
    for {set j 0} {$j < (1 << ($levels - 1))} {incr j} {
        lappend muxes [list 0 $j a [expr {2 * $j}]]
    }
    if {$levels < 2} {
        return $muxes
    }
    set groups [expr {1 << ($levels - 2)}]
    for {set m 0} {$m < $groups} {incr m} {
        lappend muxes [list 1 $m b [expr {4 * $m + 1}]]
        if {$m == $groups - 1} continue
        set ones 0
        while {($m >> $ones) & 1} {
            incr ones
        }
        lappend muxes [list [expr {2 + $ones}] [expr {$m >> ($ones + 1)}] b [expr {4 * $m + 3}]]
    }
    return $muxes
}

# Nets as tree_instances names them
proc tamematch::tree_nets {levels level index} {
    set nets [dict create out [expr {$level == $levels - 1 ? "out" : "l[expr {$level + 1}]_$index"}]]
    foreach side {0 1} {
        set input [expr {2 * $index + $side}]
        dict set nets in$side [expr {$level == 0 ? "t$input" : "l${level}_$input"}]
        dict set nets nfet$side [expr {$side ? "trim$level" : "trimb$level"}]
        dict set nets pfet$side [expr {$side ? "trimb$level" : "trim$level"}]
    }
    return $nets
}

# ROWS
# Band a from the bottom: pin jogs, nfet gate tracks, nfets, pfet gate tracks, pfets. Then the
# N+ tap, and band b: pfet gate tracks, pfets, nfet gate and signal tracks, nfets. A channel may
# pass under the row above it, as the gate stubs climb the middle lane over the channel.
proc tamematch::tree_plan {d} {
    variable mos
    variable tree
    set levels [dict get $d levels]
    set nfet_width [dict get $d unit w]
    set pfet_width [dict get $d punit w]
    set length [dict get $d unit l]
    if {[dict get $d punit l] != $length} {
        return -code error -errorcode {TAMEMATCH build} \
            "the trim tree needs unit and punit of one length, as its nfet and pfet share a column"
    }
    set sd [dict get $mos sd]
    set body [expr {2 * $sd + $length}]
    set half [expr {[dict get $tree lane] / 2.0}]
    set middle [expr {$sd + $length / 2.0}]
    set right [expr {$sd + $length + 0.4}]
    set plan [dict create levels $levels nfet_width $nfet_width pfet_width $pfet_width \
        length $length body $body pitch [expr {$body + [dict get $tree gap]}]]
    dict set plan lanes [dict create \
        left [list [expr {0.3 - $half}] [expr {0.3 + $half}]] \
        middle [list [expr {$middle - $half}] [expr {$middle + $half}]] \
        right [list [expr {$right - $half}] [expr {$right + $half}]]]

    set gates {}
    set signals {}
    for {set k 1} {$k < $levels} {incr k} {
        lappend gates trim$k
    }
    for {set k 1} {$k < $levels} {incr k} {
        lappend gates trimb$k
    }
    for {set k 2} {$k < $levels} {incr k} {
        lappend signals l$k
    }

    # A row's gate poly starts 0.9 um below its diffusion and must clear the end caps of the row
    # below it.
    set row_gap [expr {[dict get $mos endcap] + 0.25 + 0.9}]

    dict set plan jog {0.3 0.7}
    set top [tree_channel plan nfet_a 1.0 {trim0 trimb0}]
    set nfet_a [expr {$top + 0.9}]
    set top [tree_channel plan pfet_a [expr {$nfet_a + $nfet_width + 0.2}] {trim0 trimb0}]
    set pfet_a [expr {max($top + 0.9, $nfet_a + $nfet_width + $row_gap)}]
    set tap_bottom [expr {$pfet_a + $pfet_width + 0.6}]
    set tap_top [expr {$tap_bottom + [dict get $tree tap]}]
    set top [tree_channel plan pfet_b [expr {$tap_top + 0.3}] $gates]
    set pfet_b [expr {max($top + 0.9, $tap_top + 1.2)}]
    set top [tree_channel plan nfet_b [expr {$pfet_b - 0.2}] [concat $gates $signals]]
    set nfet_b [expr {max($top + 0.9, $pfet_b + $pfet_width + $row_gap)}]
    set stack [expr {$nfet_b + $nfet_width + 0.45}]

    dict set plan y [dict create nfet_a $nfet_a pfet_a $pfet_a tap_bottom $tap_bottom tap_top $tap_top \
        pfet_b $pfet_b nfet_b $nfet_b stack $stack \
        well_bottom [expr {$nfet_a + $nfet_width + 0.45}] well_top [expr {$pfet_b + $pfet_width + 0.45}] \
        inner_top [expr {$stack + 0.8}]]

    # Tree columns, one inverter column a level, and the vdd riser
    set columns [expr {(1 << $levels) + $levels + 1}]
    dict set plan inner_right [expr {2 * [dict get $tree margin] + ($columns - 1) * [dict get $plan pitch] + $body}]
    return $plan
}

# Track bottoms of one channel
proc tamematch::tree_channel {name row base tracks} {
    variable tree
    upvar $name plan
    set pitch [dict get $tree track_pitch]
    set y $base
    foreach track $tracks {
        dict set plan tracks $row $track $y
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch}]
}

proc tamematch::tree_track {plan row track} {
    return [dict get $plan tracks $row $track]
}

proc tamematch::tree_column_x {plan column} {
    variable tree
    return [expr {[dict get $tree margin] + $column * [dict get $plan pitch]}]
}

proc tamematch::tree_lane_x {plan column lane} {
    set x [tree_column_x $plan $column]
    lassign [dict get $plan lanes $lane] a b
    return [list [expr {$x + $a}] [expr {$x + $b}]]
}

proc tamematch::tree_centre {plan column lane} {
    lassign [tree_lane_x $plan $column $lane] a b
    return [expr {($a + $b) / 2.0}]
}

proc tamematch::tree_strap {plan column lane y0 y1} {
    lassign [tree_lane_x $plan $column $lane] a b
    rect metal1 $a [expr {min($y0, $y1)}] $b [expr {max($y0, $y1)}]
}

# Lane of a level-0 output riser
proc tamematch::tree_riser {mux} {
    lassign $mux level index band column
    if {$index % 2 == 0} {
        return [list [expr {$column + 1}] left]
    }
    return [list $column right]
}

# Foot of the output riser
proc tamematch::tree_out {plan} {
    set levels [dict get $plan levels]
    foreach mux [tree_muxes $levels] {
        lassign $mux level index band column
        if {$level != $levels - 1} continue
        set x0 [lindex [tree_lane_x $plan $column right] 0]
        set x1 [lindex [tree_lane_x $plan [expr {$column + 1}] left] 1]
        if {$band eq "b"} {
            set y [dict get $plan y stack]
        } else {
            set y [expr {[dict get $plan y pfet_a] + [dict get $plan pfet_width] / 2.0 - 0.2}]
        }
        return [list [expr {($x0 + $x1) / 2.0}] $y]
    }
}

# Via record {row net track x cut}
proc tamematch::tree_via {row net track x cut} {
    return [list $row $net $track $x $cut]
}

proc tamematch::draw_tree_mux {plan mux} {
    lassign $mux level index band column
    dict with plan y {}
    set levels [dict get $plan levels]
    set nfet_width [dict get $plan nfet_width]
    set pfet_width [dict get $plan pfet_width]
    set nets [tree_nets $levels $level $index]
    set nfet_row nfet_$band
    set pfet_row pfet_$band
    set nfet_y [dict get $plan y $nfet_row]
    set pfet_y [dict get $plan y $pfet_row]
    if {$band eq "a"} {
        set bottom [expr {$nfet_y + 0.05}]
        set top [expr {$pfet_y + $pfet_width - 0.05}]
    } else {
        set bottom [expr {$pfet_y + 0.05}]
        set top [expr {$nfet_y + $nfet_width - 0.05}]
    }
    set vias {}

    foreach side {0 1} {
        set c [expr {$column + $side}]
        set x [tree_column_x $plan $c]
        draw_mos_unit [mos_layers nfet] $x $nfet_y $nfet_width [dict get $plan length]
        draw_mos_unit [mos_layers pfet] $x $pfet_y $pfet_width [dict get $plan length]

        # Gate stubs
        set centre [tree_centre $plan $c middle]
        foreach row [list $nfet_row $pfet_row] device {nfet pfet} {
            set net [dict get $nets $device$side]
            tree_strap $plan $c middle [tree_track $plan $row $net] [expr {[dict get $plan y $row] - 0.4}]
            lappend vias [tree_via $row $net $net $centre via1]
        }
    }

    # Input straps and output block
    set right [expr {$column + 1}]
    tree_strap $plan $column left $bottom $top
    tree_strap $plan $right right $bottom $top
    set block0 [lindex [tree_lane_x $plan $column right] 0]
    set block1 [lindex [tree_lane_x $plan $right left] 1]
    set block_top $top
    if {$level == $levels - 1 && $band eq "b"} {
        set block_top [expr {$stack + 0.4}]
    }
    rect metal1 $block0 $bottom $block1 $block_top

    if {$band eq "a"} {
        # Level-0 inputs drop to the pin jogs
        lassign [dict get $plan jog] jog_bottom jog_top
        foreach c [list $column $right] lane {left right} {
            tree_strap $plan $c $lane $jog_bottom $bottom
            lassign [tree_lane_x $plan $c $lane] lane0 lane1
            lassign [tree_lane_x $plan $c middle] middle0 middle1
            rect metal1 [expr {min($lane0, $middle0)}] $jog_bottom [expr {max($lane1, $middle1)}] $jog_top
        }
        if {$levels > 1} {
            tree_strap $plan {*}[tree_riser $mux] $top [expr {$pfet_b + 0.05}]
        }
    } elseif {$level > 1} {
        lappend vias [tree_via nfet_b [dict get $nets in0] l$level [tree_centre $plan $column left] via1]
        lappend vias [tree_via nfet_b [dict get $nets in1] l$level [tree_centre $plan $right right] via1]
    }

    if {$level < $levels - 1 && $band eq "b"} {
        lappend vias [tree_via nfet_b [dict get $nets out] l[expr {$level + 1}] [expr {($block0 + $block1) / 2.0}] via1]
    }
    if {$level == $levels - 1} {
        draw_tree_stack {*}[tree_out $plan]
    }
    return $vias
}

# Via1 and via2 on a metal2 pad
proc tamematch::draw_tree_stack {x y} {
    variable tree
    set yc [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 0.4}]
    foreach cut {via1 via2} {
        set half [expr {[dict get $tree $cut] / 2.0}]
        rect $cut [expr {$x - $half}] [expr {$yc - $half}] [expr {$x + $half}] [expr {$yc + $half}]
    }
}

# Inverter k sits beside the band of level k. Its nfet source runs to the P+ ring and its pfet
# source to the N+ tap.
proc tamematch::draw_tree_inverter {plan k} {
    dict with plan y {}
    set nfet_width [dict get $plan nfet_width]
    set pfet_width [dict get $plan pfet_width]
    set c [expr {(1 << [dict get $plan levels]) + $k}]
    set x [tree_column_x $plan $c]
    set band [expr {$k == 0 ? "a" : "b"}]
    set nfet_y [dict get $plan y nfet_$band]
    set pfet_y [dict get $plan y pfet_$band]

    if {$band eq "a"} {
        tree_strap $plan $c left -0.6 [expr {$nfet_y + $nfet_width - 0.05}]
        tree_strap $plan $c left [expr {$pfet_y + 0.05}] [expr {$tap_bottom + 0.5}]
        tree_strap $plan $c middle [tree_track $plan nfet_a trim0] [expr {$pfet_y - 0.4}]
        tree_strap $plan $c right [tree_track $plan nfet_a trimb0] [expr {$pfet_y + $pfet_width - 0.05}]
    } else {
        tree_strap $plan $c left [expr {$tap_bottom + 0.5}] [expr {$pfet_y + $pfet_width - 0.05}]
        tree_strap $plan $c left [expr {$nfet_y + 0.05}] [expr {$inner_top + 0.6}]
        tree_strap $plan $c middle [tree_track $plan pfet_b trim$k] [expr {$nfet_y - 0.4}]
        tree_strap $plan $c right [tree_track $plan pfet_b trimb$k] [expr {$nfet_y + $nfet_width - 0.05}]
    }
    draw_mos_unit [mos_layers nfet] $x $nfet_y $nfet_width [dict get $plan length]
    draw_mos_unit [mos_layers pfet] $x $pfet_y $pfet_width [dict get $plan length]

    set vias {}
    foreach row [list nfet_$band pfet_$band] {
        lappend vias [tree_via $row trim$k trim$k [tree_centre $plan $c middle] via1]
        lappend vias [tree_via $row trimb$k trimb$k [tree_centre $plan $c right] via1]
    }
    lappend vias [tree_via [tree_pin_row $k] trim$k trim$k [tree_centre $plan $c right] via2]
    return $vias
}

# Channel of the trim<k> pin
proc tamematch::tree_pin_row {k} {
    return [expr {$k == 0 ? "pfet_a" : "nfet_b"}]
}

# One metal2 segment a net
proc tamematch::draw_tree_tracks {plan vias} {
    variable tree
    set track [dict get $tree track]
    set spans {}
    foreach via $vias {
        lassign $via row net name x cut
        dict lappend spans [list $row $net $name] $x
    }
    dict for {key xs} $spans {
        lassign $key row net name
        set y [tree_track $plan $row $name]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $y \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $track}]
    }
    foreach via $vias {
        lassign $via row net name x cut
        set yc [expr {[tree_track $plan $row $name] + $track / 2.0}]
        set half [expr {[dict get $tree $cut] / 2.0}]
        rect $cut [expr {$x - $half}] [expr {$yc - $half}] [expr {$x + $half}] [expr {$yc + $half}]
    }
}

# The tap's metal1 breaks where a level-0 output rises through it, and a metal2 rail over the tap
# joins the pieces to vdd.
proc tamematch::draw_tree_tap {plan} {
    variable tree
    dict with plan y {}
    set margin [dict get $tree margin]
    set x0 [expr {$margin - 0.1}]
    set x1 [expr {[dict get $plan inner_right] - $margin + 0.1}]
    rect nwell [expr {$margin - 0.5}] $well_bottom [expr {[dict get $plan inner_right] - $margin + 0.5}] $well_top
    draw_tap_strip mvn $x0 $tap_bottom $x1 $tap_top
    rect metal2 $x0 $tap_bottom $x1 $tap_top

    set breaks {}
    if {[dict get $plan levels] > 1} {
        foreach mux [tree_muxes [dict get $plan levels]] {
            if {[lindex $mux 0] == 0} {
                lappend breaks [tree_lane_x $plan {*}[tree_riser $mux]]
            }
        }
    }
    set pieces {}
    set from $x0
    foreach opening [lsort -real -index 0 $breaks] {
        lassign $opening a b
        lappend pieces [list $from [expr {$a - 0.3}]]
        set from [expr {$b + 0.3}]
    }
    lappend pieces [list $from $x1]

    # Tap contacts low, rail vias high
    foreach piece $pieces {
        lassign $piece a b
        rect metal1 $a $tap_bottom $b $tap_top
        rect viali [expr {$a + 0.15}] [expr {$tap_bottom + 0.15}] [expr {$b - 0.15}] [expr {$tap_bottom + 0.45}]
        rect via1 [expr {$a + 0.1}] [expr {$tap_bottom + 0.62}] [expr {$b - 0.1}] [expr {$tap_bottom + 0.88}]
    }
}

proc tamematch::draw_tree_pins {plan ports} {
    variable tree
    dict with plan y {}
    set levels [dict get $plan levels]
    set ring [dict get $tree ring]
    set pin [dict get $tree pin]
    set outside [expr {$inner_top + $ring}]
    set edge [expr {$outside + $pin}]

    # Inputs at the bottom edge
    lassign [dict get $plan jog] jog_bottom jog_top
    set yc [expr {($jog_bottom + $jog_top) / 2.0}]
    set half [expr {[dict get $tree via1] / 2.0}]
    for {set i 0} {$i < (1 << $levels)} {incr i} {
        set x [tree_centre $plan $i middle]
        lassign [tree_lane_x $plan $i middle] a b
        rect metal2 $a [expr {-$ring - $pin}] $b $jog_top
        rect via1 [expr {$x - $half}] [expr {$yc - $half}] [expr {$x + $half}] [expr {$yc + $half}]
        port_label t$i metal2 $a [expr {-$ring - $pin}] $b [expr {-$ring}] [expr {[lsearch $ports t$i] + 1}] signal
    }

    # Trims, out and vdd at the top edge
    set risers {}
    for {set k 0} {$k < $levels} {incr k} {
        set c [expr {(1 << $levels) + $k}]
        lappend risers trim$k [tree_centre $plan $c right] [tree_track $plan [tree_pin_row $k] trim$k]
    }
    lappend risers out {*}[tree_out $plan]
    set x [tree_centre $plan [expr {(1 << $levels) + $levels}] middle]
    set half [expr {[dict get $tree via2] / 2.0}]
    rect via2 [expr {$x - $half}] [expr {$tap_bottom + 0.15}] [expr {$x + $half}] [expr {$tap_bottom + 0.15 + 2 * $half}]
    lappend risers vdd $x $tap_bottom

    set half [expr {[dict get $tree trunk] / 2.0}]
    foreach {net x y} $risers {
        rect metal3 [expr {$x - $half}] $y [expr {$x + $half}] $edge
        port_label $net metal3 [expr {$x - $half}] $outside [expr {$x + $half}] $edge \
            [expr {[lsearch $ports $net] + 1}] [expr {$net eq "vdd" ? "power" : "signal"}]
    }
}

proc tamematch::draw_trim_tree {d} {
    variable tree
    set plan [tree_plan $d]
    set levels [dict get $plan levels]
    set ring [dict get $tree ring]
    set ports [ports $d]

    # DEVICES
    set vias {}
    foreach mux [tree_muxes $levels] {
        lappend vias {*}[draw_tree_mux $plan $mux]
    }
    for {set k 0} {$k < $levels} {incr k} {
        lappend vias {*}[draw_tree_inverter $plan $k]
    }

    # WIRING
    draw_tree_tracks $plan $vias
    draw_tree_tap $plan

    # RING AND PINS
    set right [dict get $plan inner_right]
    draw_ring mvp 0 0 $right [dict get $plan y inner_top] $ring
    port_label vss metal1 [expr {-$ring}] [expr {-$ring}] [expr {$right + $ring}] 0 [llength $ports] ground
    draw_tree_pins $plan $ports
}
