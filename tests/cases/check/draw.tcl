# Run in Magic's batch mode with CASES_OUT set: draws each case cell of this folder, saves it and extracts it.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require tamematch
source [file join $root tcl tamematch draw.tcl]
source [file join $root tcl tamematch draw_mos.tcl]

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
