# Agreement of the independent benches with the trim and tc benches of a signoff run. signoff's
# values.csv and the benches' printed lines are read by the readers of tcl/mc/report.tcl.

namespace eval crosscheck {}

# Corner and supply of the largest tc_box value among signoff's rows, with the value; the first
# one wins a tie
proc crosscheck::worst_tc {rows} {
    set worst {}
    foreach row $rows {
        if {[dict get $row row] ne "tc_box"} {
            continue
        }
        set value [mc::value $row]
        if {![regexp {^(\S+) vdd=(\S+)$} [dict get $row where] -> corner vdd]} {
            error "tc_box at '[dict get $row where]' is not CORNER vdd=VOLTS"
        }
        if {$worst eq "" || $value > [lindex $worst 2]} {
            set worst [list $corner $vdd $value]
        }
    }
    if {$worst eq ""} {
        error "no tc_box row"
    }
    return $worst
}

proc crosscheck::tc_at {rows corner vdd} {
    set found {}
    foreach row $rows {
        if {[dict get $row row] eq "tc_box" && [dict get $row where] eq "$corner vdd=$vdd"} {
            lappend found [mc::value $row]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] tc_box rows at $corner vdd=$vdd, not 1"
    }
    return [lindex $found 0]
}

# The six bit shifts that a bench printed as shift0_mv to shift5_mv
proc crosscheck::logged_shifts {path} {
    set figures [mc::bench_figures $path]
    set shifts {}
    for {set bit 0} {$bit < 6} {incr bit} {
        if {![dict exists $figures shift${bit}_mv]} {
            error "$path: no shift${bit}_mv"
        }
        lappend shifts [dict get $figures shift${bit}_mv]
    }
    return $shifts
}

proc crosscheck::logged_figure {path name} {
    set figures [mc::bench_figures $path]
    if {![dict exists $figures $name]} {
        error "$path: no $name"
    }
    return [dict get $figures $name]
}

# Each bit's shift against the trim bench's, within a share of the trim bench's shift. One
# result a bit: {bit reference independent share_off agrees}
proc crosscheck::compare_shifts {reference independent {share 0.02}} {
    if {[llength $reference] != 6 || [llength $independent] != 6} {
        error "[llength $reference] and [llength $independent] shifts, not 6 and 6"
    }
    set results {}
    set bit 0
    foreach r $reference x $independent {
        if {$r == 0} {
            error "bit $bit: the trim bench's shift is 0"
        }
        set off [expr {abs($x - $r) / abs($r)}]
        lappend results [list $bit $r $x $off [expr {$off <= $share}]]
        incr bit
    }
    return $results
}

# Box TC against the tc bench's, within a number of ppm/C: {reference independent off agrees}
proc crosscheck::compare_tc {reference independent {tolerance 2.0}} {
    set off [expr {abs($independent - $reference)}]
    return [list $reference $independent $off [expr {$off <= $tolerance}]]
}
