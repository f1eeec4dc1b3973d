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
