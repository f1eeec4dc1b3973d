# Thick-oxide MOS arrays, drawn from Magic's layers. Every length is in um.

namespace eval tamematch {
    # One unit has its channel along x: source diffusion, gate, drain diffusion. The gate contact
    # sits below the diffusion and the source and drain contacts rise to the track channel above.
    variable mos {
        sd 0.7
        gap_x 0.8
        margin 0.6
        endcap 0.35
        track 0.5
        track_pitch 0.9
        stub 0.4
        tap 0.8
        trunk 0.8
        trunk_pitch 1.6
        ring 1.27
    }

    # A stack's chains: the shared diffusion between two gates, the gap between parallel strips,
    # and the room from the tap below to the diffusion and from the diffusion to the tap above
    # The gate bar of the lowest chain keeps 0.3 um from the ring, since the block's strap drop
    # makes that side of the ring wide metal1, which asks for 0.28 um
    variable stack {
        node 0.8
        strip_gap 0.3
        below 1.15
        above 0.5
        strap 0.4
    }
}

proc tamematch::mos_layers {device} {
    if {[string match pfet* $device]} {
        return {diff mvpdiff contact mvpdiffc tap mvn rail vdd}
    }
    return {diff mvndiff contact mvndiffc tap mvp rail vss}
}

# Nets of each unit in the drawing: a list of rows, bottom first, each a list of {letter unit s g d}
proc tamematch::mos_rows {d} {
    set rail [dict get [mos_layers [dict get $d device]] rail]
    set primitive [dict get $d primitive]
    set diode [option $d diode none]
    set cascode [option $d cascode none]
    set grid [grid_of $d]
    set rows {}
    foreach row [lreverse $grid] {
        set main {}
        set upper {}
        foreach letter [split $row {}] {
            set x [string tolower $letter]
            if {$letter eq "D"} {
                lappend main [list D [dict get $d unit] $rail $rail $rail]
                lappend upper [list D $cascode $rail $rail $rail]
                continue
            }
            if {$primitive eq "diffpair_cc"} {
                lappend main [list $letter [dict get $d unit] s g$x d$x]
                continue
            }
            set out [expr {$letter eq $diode ? "g" : "d$x"}]
            if {$cascode eq "none"} {
                lappend main [list $letter [dict get $d unit] s$x g $out]
            } else {
                lappend main [list $letter [dict get $d unit] s$x g m$x]
                lappend upper [list $letter $cascode m$x cg $out]
            }
        }
        lappend rows $main
        if {$primitive eq "mirror_row" && $cascode ne "none"} {
            lappend rows $upper
        }
    }
    return $rows
}

proc tamematch::draw_mos_unit {layers x y w l} {
    variable mos
    set sd [dict get $mos sd]
    set diff [dict get $layers diff]
    set contact [dict get $layers contact]
    set right [expr {2 * $sd + $l}]

    rect $diff $x $y [expr {$x + $right}] [expr {$y + $w}]
    rect poly [expr {$x + $sd}] [expr {$y - 0.9}] [expr {$x + $sd + $l}] [expr {$y + $w + [dict get $mos endcap]}]

    # Source and drain contacts
    foreach {c0 c1} [list 0.15 0.45 [expr {$sd + $l + 0.25}] [expr {$right - 0.15}]] {
        rect $contact [expr {$x + $c0}] [expr {$y + 0.15}] [expr {$x + $c1}] [expr {$y + $w - 0.15}]
        rect locali [expr {$x + $c0 - 0.05}] [expr {$y + 0.05}] [expr {$x + $c1 + 0.05}] [expr {$y + $w - 0.05}]
        rect viali [expr {$x + $c0 + 0.02}] [expr {$y + 0.2}] [expr {$x + $c1 - 0.02}] [expr {$y + $w - 0.2}]
    }

    # Gate contact below the diffusion
    set g0 [expr {$x + $sd}]
    set g1 [expr {$x + $sd + $l}]
    rect polycont [expr {$g0 + 0.1}] [expr {$y - 0.8}] [expr {$g1 - 0.1}] [expr {$y - 0.45}]
    rect locali $g0 [expr {$y - 0.85}] $g1 [expr {$y - 0.4}]
    rect metal1 $g0 [expr {$y - 0.85}] $g1 [expr {$y - 0.4}]
    rect viali [expr {$g0 + 0.15}] [expr {$y - 0.8}] [expr {$g1 - 0.15}] [expr {$y - 0.45}]
}

# Metal1 stub from y0 to y1 with a via1 onto the track at track_y
proc tamematch::draw_stub {xc y0 y1 track_y} {
    variable mos
    set half [expr {[dict get $mos stub] / 2.0}]
    rect metal1 [expr {$xc - $half}] [expr {min($y0, $y1)}] [expr {$xc + $half}] [expr {max($y0, $y1)}]
    rect via1 [expr {$xc - $half + 0.06}] [expr {$track_y + 0.06}] [expr {$xc + $half - 0.06}] [expr {$track_y + [dict get $mos track] - 0.06}]
}

proc tamematch::draw_mos_array {d} {
    variable mos
    if {[dict get $d primitive] eq "stack"} {
        draw_stack $d
        return
    }
    dict with mos {}
    set device [dict get $d device]
    set layers [mos_layers $device]
    set rail [dict get $layers rail]
    set rows [mos_rows $d]

    # Column pitch from the longest unit of any row
    set longest 0
    foreach row $rows {
        foreach unit $row {
            set longest [expr {max($longest, [dict get [lindex $unit 1] l])}]
        }
    }
    set pitch [expr {$longest + 2 * $sd + $gap_x}]
    set columns [llength [lindex $rows 0]]
    set inner_right [expr {2 * $margin + $columns * $pitch - $gap_x}]

    # ROWS
    # Each row: gate tracks, gate contacts, diffusion, source and drain tracks, then a well tap
    # stripe before the next row, so no diffusion lies more than 15 um from a tap.
    set base 0.0
    set tracks {}
    set index 0
    foreach row $rows {
        set gate_nets [lsort -unique [lmap u $row {lindex $u 3}]]
        set channel_nets [lsort -unique [concat [lmap u $row {lindex $u 2}] [lmap u $row {lindex $u 4}]]]
        set tallest 0
        foreach unit $row {
            set tallest [expr {max($tallest, [dict get [lindex $unit 1] w])}]
        }

        set gate_y {}
        set y [expr {$base + 0.3}]
        foreach net $gate_nets {
            dict set gate_y $net $y
            dict lappend tracks $net $y
            set y [expr {$y + $track_pitch}]
        }
        set diff_y [expr {$y - $track_pitch + $track + 0.3 + 0.85}]
        set channel_y {}
        set y [expr {$diff_y + $tallest + $endcap + 0.35}]
        foreach net $channel_nets {
            dict set channel_y $net $y
            dict lappend tracks $net $y
            set y [expr {$y + $track_pitch}]
        }
        set top [expr {$y - $track_pitch + $track}]

        set column 0
        foreach unit $row {
            lassign $unit letter size s g dr
            set w [dict get $size w]
            set l [dict get $size l]
            set x [expr {$margin + $column * $pitch + ($longest - $l) / 2.0}]
            draw_mos_unit $layers $x $diff_y $w $l

            draw_stub [expr {$x + 0.3}] [expr {$diff_y + 0.05}] [expr {[dict get $channel_y $s] + $track}] [dict get $channel_y $s]
            draw_stub [expr {$x + $sd + $l + 0.4}] [expr {$diff_y + 0.05}] [expr {[dict get $channel_y $dr] + $track}] [dict get $channel_y $dr]
            draw_stub [expr {$x + $sd + $l / 2.0}] [expr {$diff_y - 0.4}] [dict get $gate_y $g] [dict get $gate_y $g]
            incr column
        }

        incr index
        if {$index < [llength $rows]} {
            draw_tap_strip [dict get $layers tap] 0 [expr {$top + 0.5}] $inner_right [expr {$top + 0.5 + $tap}]
            set base [expr {$top + 0.5 + $tap + 0.2}]
        } else {
            set base [expr {$top + 0.5}]
        }
    }
    set inner_top $base

    draw_ring [dict get $layers tap] 0 0 $inner_right $inner_top $ring
    if {[dict get $layers tap] eq "mvn"} {
        rect nwell [expr {-$ring - 0.4}] [expr {-$ring - 0.4}] [expr {$inner_right + $ring + 0.4}] [expr {$inner_top + $ring + 0.4}]
    }

    # TRACKS AND TRUNKS
    # Rail tracks drop onto the ring's metal1 at both sides. Every other net runs on its tracks to
    # a metal3 trunk beyond the right side of the ring.
    set trunk_x [expr {$inner_right + $ring + 1.0}]
    set ports [ports $d]
    set number 1
    foreach net [lsort [dict keys $tracks]] {
        set ys [dict get $tracks $net]
        if {$net eq $rail} {
            foreach y $ys {
                rect metal2 [expr {-$ring + 0.1}] $y [expr {$inner_right + $ring - 0.1}] [expr {$y + $track}]
                foreach xr [list [expr {-$ring / 2.0}] [expr {$inner_right + $ring / 2.0}]] {
                    rect via1 [expr {$xr - 0.3}] [expr {$y + 0.06}] [expr {$xr + 0.3}] [expr {$y + $track - 0.06}]
                }
            }
            continue
        }
        set x1 [expr {$trunk_x + $trunk}]
        foreach y $ys {
            rect metal2 0.2 $y $x1 [expr {$y + $track}]
            rect via2 [expr {$trunk_x + 0.1}] [expr {$y + 0.06}] [expr {$x1 - 0.1}] [expr {$y + $track - 0.06}]
        }
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + $track}]
        rect metal3 $trunk_x $y0 $x1 $y1
        if {$net in $ports} {
            port_label $net metal3 $trunk_x $y0 $x1 $y1 [expr {[lsearch $ports $net] + 1}] signal
        }
        set trunk_x [expr {$trunk_x + $trunk_pitch}]
    }
    port_label $rail metal1 [expr {-$ring}] [expr {-$ring}] [expr {$inner_right + $ring}] 0 [llength $ports] \
        [expr {$rail eq "vdd" ? "power" : "ground"}]
}

# Contact up to metal1 at x0 x1 on a strip of diffusion from y to y + w
proc tamematch::draw_node_contact {layers x0 x1 y w} {
    rect [dict get $layers contact] $x0 [expr {$y + 0.15}] $x1 [expr {$y + $w - 0.15}]
    rect locali [expr {$x0 - 0.05}] [expr {$y + 0.05}] [expr {$x1 + 0.05}] [expr {$y + $w - 0.05}]
    rect viali [expr {$x0 + 0.02}] [expr {$y + 0.2}] [expr {$x1 - 0.02}] [expr {$y + $w - 0.2}]
}

# One chain of a stack with its lower diffusion edge at y. Returns the x of each node's contact,
# the right end of the last gate and the top of the diffusion.
proc tamematch::draw_chain {layers chain x y w l parallel} {
    variable mos
    variable stack
    set sd [dict get $mos sd]
    set node [dict get $stack node]
    set gap [dict get $stack strip_gap]
    set count [llength $chain]
    set length [expr {2 * $sd + $count * $l + ($count - 1) * $node}]
    set top [expr {$y + $parallel * $w + ($parallel - 1) * $gap}]

    # Strips
    for {set i 0} {$i < $parallel} {incr i} {
        set strip [expr {$y + $i * ($w + $gap)}]
        rect [dict get $layers diff] $x $strip [expr {$x + $length}] [expr {$strip + $w}]
    }

    # Gates
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        set g0 [expr {$x + $sd + $k * ($l + $node)}]
        set g1 [expr {$g0 + $l}]
        lappend gates $g0 $g1
        rect poly $g0 [expr {$y - 0.9}] $g1 [expr {$top + [dict get $mos endcap]}]
        rect polycont [expr {$g0 + 0.1}] [expr {$y - 0.8}] [expr {$g1 - 0.1}] [expr {$y - 0.45}]
        rect locali $g0 [expr {$y - 0.85}] $g1 [expr {$y - 0.4}]
        rect viali [expr {$g0 + 0.15}] [expr {$y - 0.8}] [expr {$g1 - 0.15}] [expr {$y - 0.45}]
    }
    set last [lindex $gates end]
    rect metal1 [lindex $gates 0] [expr {$y - 0.85}] $last [expr {$y - 0.4}]

    # Nodes
    # The contact at every node is strapped across the strips on metal1, so the parallel units
    # of each device meet at both of its ends.
    set centres [list [expr {$x + 0.3}]]
    foreach {g0 g1} $gates {
        lappend centres [expr {$g1 + 0.4}]
    }
    set half [expr {[dict get $stack strap] / 2.0}]
    foreach xc $centres {
        for {set i 0} {$i < $parallel} {incr i} {
            draw_node_contact $layers [expr {$xc - 0.15}] [expr {$xc + 0.15}] [expr {$y + $i * ($w + $gap)}] $w
        }
        rect metal1 [expr {$xc - $half}] [expr {$y + 0.05}] [expr {$xc + $half}] [expr {$top - 0.05}]
    }
    return [list $centres $last $top]
}

proc tamematch::draw_stack {d} {
    variable mos
    variable stack
    set margin [dict get $mos margin]
    set track [dict get $mos track]
    set tap [dict get $mos tap]
    set ring [dict get $mos ring]
    set trunk [dict get $mos trunk]
    set trunk_pitch [dict get $mos trunk_pitch]
    set layers [mos_layers [dict get $d device]]
    set rail [dict get $layers rail]
    set w [dict get $d unit w]
    set l [dict get $d unit l]
    set parallel [dict get $d parallel]
    set sd [dict get $mos sd]
    set node [dict get $stack node]

    set chains [stack_chains $d]
    set longest 0
    foreach chain $chains {
        set longest [expr {max($longest, [llength $chain])}]
    }
    set inner_right [expr {2 * $margin + 2 * $sd + $longest * $l + ($longest - 1) * $node}]

    # CHAINS
    # The first chain of the pattern lies at the top. Between chains a well tap stripe keeps every
    # diffusion within 15 um of a tap.
    set base 0.0
    set routes {}
    set index 0
    foreach chain [lreverse $chains] {
        set y [expr {$base + [dict get $stack below]}]
        lassign [draw_chain $layers $chain $margin $y $w $l $parallel] centres last top

        # Source and drain leave on metal2 at the middle of the lowest strip, the gate below it
        set track_y [expr {$y + $w / 2.0 - $track / 2.0}]
        set source [lindex $centres 0]
        set drain [lindex $centres end]
        foreach xc [list $source $drain] {
            rect via1 [expr {$xc - 0.14}] [expr {$track_y + 0.06}] [expr {$xc + 0.14}] [expr {$track_y + $track - 0.06}]
        }
        set gate_y [expr {$y - 0.85}]
        rect via1 [expr {$last - 0.5}] [expr {$gate_y + 0.06}] [expr {$last - 0.1}] [expr {$gate_y + 0.39}]
        dict lappend routes [stack_node $chain 0] [list left [expr {$source + 0.2}] $track_y [expr {$track_y + $track}]]
        dict lappend routes [stack_node $chain [llength $chain]] [list right [expr {$drain - 0.2}] $track_y [expr {$track_y + $track}]]
        dict lappend routes g [list right [expr {$last - 0.56}] $gate_y [expr {$gate_y + 0.45}]]

        set base [expr {$top + [dict get $stack above]}]
        incr index
        if {$index < [llength $chains]} {
            draw_tap_strip [dict get $layers tap] 0 $base $inner_right [expr {$base + $tap}]
            set base [expr {$base + $tap}]
        }
    }
    set inner_top $base

    draw_ring [dict get $layers tap] 0 0 $inner_right $inner_top $ring
    if {[dict get $layers tap] eq "mvn"} {
        rect nwell [expr {-$ring - 0.4}] [expr {-$ring - 0.4}] [expr {$inner_right + $ring + 0.4}] [expr {$inner_top + $ring + 0.4}]
    }

    # TRUNKS
    # Sources run left and drains and the gate right on metal2, each to a metal3 trunk of its own
    # that spans the cell's height, so a pin can leave up or down.
    set ports [ports $d]
    set next [dict create left [expr {-$ring - 1.0 - $trunk}] right [expr {$inner_right + $ring + 1.0}]]
    set bottom [expr {-$ring}]
    set ceiling [expr {$inner_top + $ring}]
    foreach net [concat [lrange $ports 1 end-1] g] {
        set legs [dict get $routes $net]
        set side [lindex $legs 0 0]
        set x0 [dict get $next $side]
        set x1 [expr {$x0 + $trunk}]
        dict set next $side [expr {$side eq "left" ? $x0 - $trunk_pitch : $x0 + $trunk_pitch}]
        foreach leg $legs {
            lassign $leg - from y0 y1
            rect metal2 [expr {min($from, $x0)}] $y0 [expr {max($from, $x1)}] $y1
            rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.06}] [expr {$x1 - 0.1}] [expr {$y1 - 0.06}]
        }
        rect metal3 $x0 $bottom $x1 $ceiling
        port_label $net metal3 $x0 $bottom $x1 $ceiling [expr {[lsearch $ports $net] + 1}] signal
    }
    port_label $rail metal1 [expr {-$ring}] [expr {-$ring}] [expr {$inner_right + $ring}] 0 [llength $ports] \
        [expr {$rail eq "vdd" ? "power" : "ground"}]
}
