# Drawing runs inside Magic with the sky130A technology loaded. Every length is in um.

namespace eval tamematch {
    # PNP unit, after the kit's W3p40L3p40 geometry on a 6.7 um pitch
    variable pnp {
        pitch 6.7
        nbase {0.765 5.935}
        base_outer 0.945
        base_inner 1.305
        emitter {1.65 5.05}
        contact_span {1.6 5.1}
        tap_half 0.635
    }

    # Emitter buses above the top ring
    variable bus {gap 1.0 height 1.0 pitch 1.8}

    # Tap layers: P+ in the substrate, and the thick-oxide P+ and N+ taps beside 5 V devices
    variable taps {
        p {psubdiff psubdiffcont}
        mvp {mvpsubdiff mvpsubdiffcont}
        mvn {mvnsubdiff mvnsubdiffcont}
    }
}

proc tamematch::rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc tamematch::port_label {name layer x0 y0 x1 y1 index use} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make $index
    port use $use
    port class inout
}

# Closed tap ring of the given width whose inner edge is the box x0 y0 x1 y1
proc tamematch::draw_ring {type x0 y0 x1 y1 width} {
    set sides [list \
        [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] $y0] \
        [list [expr {$x0 - $width}] $y1 [expr {$x1 + $width}] [expr {$y1 + $width}]] \
        [list [expr {$x0 - $width}] $y0 $x0 $y1] \
        [list $x1 $y0 [expr {$x1 + $width}] $y1]]
    foreach side $sides {
        draw_tap_strip $type {*}$side
        lassign $side a b c e
        rect metal1 $a $b $c $e
    }

    # Metal contacts along the middle of each side
    set inset [expr {$width / 2.0 - 0.2}]
    foreach side $sides {
        lassign $side a b c e
        rect viali [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$e - $inset}]
    }
}

# Tap with contacts and local interconnect
proc tamematch::draw_tap_strip {type x0 y0 x1 y1} {
    variable taps
    lassign [dict get $taps $type] diff contact
    rect $diff $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    set e 0.12
    rect $contact [expr {$x0 + $e}] [expr {$y0 + $e}] [expr {$x1 - $e}] [expr {$y1 - $e}]
}

proc tamematch::draw_pnp_unit {x y dummy} {
    variable pnp
    dict with pnp {}
    lassign $nbase b0 b1
    lassign $emitter e0 e1
    lassign $contact_span s0 s1
    set top [expr {$pitch - $base_outer}]
    set inner_top [expr {$pitch - $base_inner}]

    rect nbase [expr {$x + $b0}] [expr {$y + $b0}] [expr {$x + $b1}] [expr {$y + $b1}]

    # Base contact ring
    foreach {a b c e} [list \
            $base_outer $base_outer $top $base_inner \
            $base_outer $inner_top $top $top \
            $base_outer $base_outer $base_inner $top \
            $inner_top $base_outer $top $top] {
        rect nsubdiff [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $e}]
        rect locali [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $e}]
    }
    set middle [expr {($base_outer + $base_inner) / 2.0}]
    set middle_top [expr {$pitch - $middle}]
    foreach {a b c e} [list \
            $s0 [expr {$middle - 0.085}] $s1 [expr {$middle + 0.085}] \
            $s0 [expr {$middle_top - 0.085}] $s1 [expr {$middle_top + 0.085}] \
            [expr {$middle - 0.085}] $s0 [expr {$middle + 0.085}] $s1 \
            [expr {$middle_top - 0.085}] $s0 [expr {$middle_top + 0.085}] $s1] {
        rect nsubdiffcont [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $e}]
    }

    # Emitter with its contacts up to metal1
    rect pdiff [expr {$x + $e0}] [expr {$y + $e0}] [expr {$x + $e1}] [expr {$y + $e1}]
    rect locali [expr {$x + $e0}] [expr {$y + $e0}] [expr {$x + $e1}] [expr {$y + $e1}]
    rect pdiffc [expr {$x + $e0 + 0.12}] [expr {$y + $e0 + 0.12}] [expr {$x + $e1 - 0.12}] [expr {$y + $e1 - 0.12}]
    rect metal1 [expr {$x + $e0}] [expr {$y + $e0}] [expr {$x + $e1}] [expr {$y + $e1}]
    rect viali [expr {$x + $e0 + 0.2}] [expr {$y + $e0 + 0.2}] [expr {$x + $e1 - 0.2}] [expr {$y + $e1 - 0.2}]

    # Base tied to the collector taps on all four sides
    set c0 [expr {$pitch / 2.0 - 0.35}]
    set c1 [expr {$pitch / 2.0 + 0.35}]
    set out [expr {$tap_half - 0.135}]
    set in [expr {$base_outer + 0.055}]
    foreach {a b c e} [list \
            $c0 $out $c1 $in \
            $c0 [expr {$pitch - $in}] $c1 [expr {$pitch - $out}] \
            $out $c0 $in $c1 \
            [expr {$pitch - $in}] $c0 [expr {$pitch - $out}] $c1] {
        rect locali [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $e}]
    }

    # A dummy's emitter is tied to its base
    if {$dummy} {
        rect locali [expr {$x + $c0}] [expr {$y + $base_inner - 0.05}] [expr {$x + $c1}] [expr {$y + $e0 + 0.05}]
    }
}

proc tamematch::draw_pnp_array {d} {
    variable pnp
    variable bus
    set pitch [dict get $pnp pitch]
    set half [dict get $pnp tap_half]
    lassign [grid_size $d] columns rows
    set width [expr {$columns * $pitch}]
    set height [expr {$rows * $pitch}]
    set units [placement $d $pitch $pitch]

    foreach unit $units {
        lassign $unit letter column row x y
        draw_pnp_unit $x $y [expr {$letter eq "D"}]
    }

    # Collector taps between units, joined to the ring
    for {set i 1} {$i < $columns} {incr i} {
        set x [expr {$i * $pitch}]
        draw_tap_strip p [expr {$x - $half}] $half [expr {$x + $half}] [expr {$height - $half}]
    }
    for {set i 1} {$i < $rows} {incr i} {
        set y [expr {$i * $pitch}]
        draw_tap_strip p $half [expr {$y - $half}] [expr {$width - $half}] [expr {$y + $half}]
    }
    draw_ring p $half $half [expr {$width - $half}] [expr {$height - $half}] [expr {2 * $half}]

    # EMITTER ROUTING
    # Every column with an active unit carries one metal2 track per group across the emitter
    # pads, and each track rises to its group's metal3 bus above the ring.
    set groups [pattern_groups [dict get $d pattern]]
    set count [llength $groups]
    lassign [dict get $pnp emitter] e0 e1
    set span [expr {($e1 - $e0) / $count}]
    set track_half [expr {min(0.4, $span / 2.0 - 0.2)}]

    set active_columns {}
    set lowest $rows
    foreach unit $units {
        lassign $unit letter column row
        if {$letter ne "D"} {
            if {$column ni $active_columns} {
                lappend active_columns $column
            }
            set lowest [expr {min($lowest, $row)}]
        }
    }
    set bottom [expr {$lowest * $pitch + $e0}]
    set bus_base [expr {$height + $half + [dict get $bus gap]}]

    set k 0
    foreach g $groups {
        set bus_y0 [expr {$bus_base + $k * [dict get $bus pitch]}]
        set bus_y1 [expr {$bus_y0 + [dict get $bus height]}]
        rect metal3 0 $bus_y0 $width $bus_y1
        port_label [port_of $g] metal3 0 $bus_y0 $width $bus_y1 [expr {$k + 1}] signal

        set offset [expr {$e0 + ($k + 0.5) * $span}]
        foreach column $active_columns {
            set xc [expr {$column * $pitch + $offset}]
            rect metal2 [expr {$xc - $track_half}] $bottom [expr {$xc + $track_half}] $bus_y1
            rect via2 [expr {$xc - $track_half + 0.1}] [expr {$bus_y0 + 0.2}] \
                [expr {$xc + $track_half - 0.1}] [expr {$bus_y1 - 0.2}]
        }
        foreach unit $units {
            lassign $unit letter column row x y
            if {$letter eq $g} {
                set xc [expr {$x + $offset}]
                rect via1 [expr {$xc - $track_half + 0.1}] [expr {$y + $e0 + 0.4}] \
                    [expr {$xc + $track_half - 0.1}] [expr {$y + $e1 - 0.4}]
            }
        }
        incr k
    }

    port_label vss metal1 [expr {-$half}] [expr {-$half}] [expr {$width + $half}] $half [expr {$count + 1}] ground
}

proc tamematch::draw_ring_cell {d} {
    set opening [dict get $d opening]
    set w [dict get $opening w]
    set h [dict get $opening h]
    set width 1.27

    # An N+ ring is the thick-oxide tap of a 5 V PMOS cell, in its own N-well
    if {[dict get $d ring] eq "n"} {
        draw_ring mvn 0 0 $w $h $width
        rect nwell [expr {-$width - 0.4}] [expr {-$width - 0.4}] [expr {$w + $width + 0.4}] [expr {$h + $width + 0.4}]
    } else {
        draw_ring p 0 0 $w $h $width
    }
    set rail [rail_of [dict get $d ring]]
    port_label $rail metal1 [expr {-$width}] [expr {-$width}] [expr {$w + $width}] 0 1 \
        [expr {$rail eq "vdd" ? "power" : "ground"}]
}

proc tamematch::draw_cell {d} {
    variable devices
    if {[option $d primitive {}] eq "trim_tree"} {
        draw_trim_tree $d
        return
    }
    if {![dict exists $d device]} {
        draw_ring_cell $d
        return
    }
    set device [dict get $d device]
    switch [dict get $devices $device kind] {
        pnp {
            draw_pnp_array $d
        }
        mos {
            draw_mos_array $d
        }
        res {
            draw_res_string $d
        }
        cap {
            draw_cap_array $d
        }
        default {
            return -code error -errorcode {TAMEMATCH build} "device $device: no generator is built for it yet"
        }
    }
}
