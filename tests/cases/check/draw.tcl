# Run in Magic's batch mode with CASES_OUT set: draws each case cell of this folder, saves it and extracts it.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require tamematch
source [file join $root tcl tamematch layout.tcl]

set pitch 6.7

# One PNP unit whose emitter pad carries a net label, or a tied-off dummy when net is empty
proc unit {x y net} {
    tamematch::draw_pnp_unit $x $y [expr {$net eq ""}]
    if {$net ne ""} {
        box [format %.3fum [expr {$x + 3.0}]] [format %.3fum [expr {$y + 3.0}]] \
            [format %.3fum [expr {$x + 3.7}]] [format %.3fum [expr {$y + 3.7}]]
        label $net FreeSans 0.4um 0 0 0 c metal1
    }
}

proc rail_label {net x0 y0 x1 y1 {layer metal1}} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $net FreeSans 0.4um 0 0 0 c $layer
}

# Collector taps between the units of a columns x rows grid and the P+ ring around it, as in pnp8_cc
proc frame {columns rows} {
    global pitch
    set half 0.635
    set width [expr {$columns * $pitch}]
    set height [expr {$rows * $pitch}]
    for {set i 1} {$i < $columns} {incr i} {
        set x [expr {$i * $pitch}]
        tamematch::draw_tap_strip p [expr {$x - $half}] $half [expr {$x + $half}] [expr {$height - $half}]
    }
    for {set i 1} {$i < $rows} {incr i} {
        set y [expr {$i * $pitch}]
        tamematch::draw_tap_strip p $half [expr {$y - $half}] [expr {$width - $half}] [expr {$y + $half}]
    }
    tamematch::draw_ring p $half $half [expr {$width - $half}] [expr {$height - $half}] [expr {2 * $half}]
    rail_label vss [expr {-$half}] [expr {-$half}] [expr {$width + $half}] $half
}

# Resistor unit i of a row, with its heads, at a 1.29 um pitch inside a P+ ring
proc resistor {i} {
    set x [expr {1.0 + $i * 1.29}]
    tamematch::draw_res_head $x 1.0 0.69
    rect xhrpoly $x 3.16 [expr {$x + 0.69}] 5.7
    tamematch::draw_res_head $x 5.7 0.69
}

proc rect {layer x0 y0 x1 y1} {
    tamematch::rect $layer $x0 $y0 $x1 $y1
}

# Metal2 joint between the top heads of units i and j, on one of two levels over the heads between
proc joint {i j level} {
    set y [expr {5.9 + $level * 0.9}]
    foreach k [list $i $j] {
        set x [expr {1.0 + $k * 1.29}]
        rect via1 [expr {$x + 0.2}] [expr {$y + 0.1}] [expr {$x + 0.49}] [expr {$y + 0.5}]
    }
    rect metal2 [expr {1.0 + $i * 1.29 + 0.1}] $y [expr {1.0 + $j * 1.29 + 0.59}] [expr {$y + 0.6}]
}

# Net label on the bottom head of unit i
proc end_label {net i} {
    set x [expr {1.0 + $i * 1.29}]
    box [format %.3fum [expr {$x + 0.2}]] 1.5um [format %.3fum [expr {$x + 0.49}]] 2.5um
    label $net FreeSans 0.4um 0 0 0 c metal1
}

proc resistor_frame {units} {
    tamematch::draw_ring p 0 0 [expr {2.0 + $units * 1.29 - 0.6}] 8.86 1.27
    rail_label vss -1.27 -1.27 [expr {3.27 + $units * 1.29 - 0.6}] 0
}

drc off
snap internal
foreach file [lsort [glob -directory $here *.case]] {
    set name [file rootname [file tail $file]]
    load $name
    source $file
    select top cell
    set folder [file join $env(CASES_OUT) $name]
    file mkdir $folder
    set back [pwd]
    cd $folder
    save $name
    extract all
    cd $back
}
quit -noprompt
