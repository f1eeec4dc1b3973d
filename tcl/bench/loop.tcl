source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval loop {
    variable pi 3.14159265358979
}

# NETLIST BREAK
proc loop::join_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Nodes of one element line, its words after the name up to the model or value
proc loop::nodes {words} {
    set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
    if {[string match -nocase m* [lindex $words 0]]} {
        return [lrange $plain 0 3]
    }
    return [lrange $plain 0 end-1]
}

proc loop::is_mos {words} {
    set kind [string tolower [string index [lindex $words 0] 0]]
    if {$kind eq "m"} {
        return 1
    }
    if {$kind ne "x"} {
        return 0
    }
    set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
    return [expr {[llength $plain] == 5 && [regexp -nocase {(^|_)(nfet|pfet|nmos|pmos)} [lindex $plain end]]}]
}

# The netlist with the loop open at the input of the second stage. In subcircuit top, the
# instance of stage whose first port is net moves that port to the new net, and so does every
# MOS gate on net, which is how the input looks in a flat extracted netlist. top gains net and
# the new net as its last two ports, so the bench reaches both sides of the break.
proc loop::break_netlist {text top stage net new} {
    set out {}
    set inside 0
    set found 0
    set seen 0
    set moved 0
    foreach line [join_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $top} {
            set inside 1
            incr found
            set at [lsearch -glob $words *=*]
            set params [lsearch -nocase $words params:]
            if {$params >= 0 && ($at < 0 || $params < $at)} {
                set at $params
            }
            if {$at < 0} {
                set at [llength $words]
            }
            lappend out [join [linsert $words $at $net $new] " "]
            continue
        }
        if {$inside && $first eq ".ends"} {
            set inside 0
        }
        if {!$inside || $first eq "" || [string match {[*.]*} $first]} {
            lappend out $line
            continue
        }

        set nodes [nodes $words]
        set lower [lmap node $nodes {string tolower $node}]
        if {$new in $lower} {
            error "net $new is already in $top"
        }
        if {$net in $lower} {
            incr seen
        }
        set model [string tolower [lindex [lsearch -all -inline -not -glob $words *=*] end]]
        if {[string index $first 0] eq "x" && [lindex $lower 0] eq $net && $model eq $stage} {
            lset words 1 $new
            incr moved
        } elseif {[is_mos $words] && [lindex $lower 1] eq $net} {
            lset words 2 $new
            incr moved
        }
        lappend out [join $words " "]
    }
    if {$found != 1} {
        error "the netlist holds $found subcircuits $top, not one"
    }
    if {$seen == 0} {
        error "net $net is missing from $top"
    }
    if {$moved == 0} {
        error "no instance of $stage and no MOS gate on net $net in $top, so the loop cannot be broken"
    }
    return [join $out \n]
}

# A copy of a netlist file with the break made, headed by a line that names what made it
proc loop::write_break {source target note stage net new} {
    set handle [open $source r]
    set text [read $handle]
    close $handle
    set broken [loop::break_netlist $text bgr300 $stage $net $new]
    set handle [open $target w]
    puts $handle "* $source $note"
    puts $handle $broken
    close $handle
}

# LOOP GAIN TABLE
# Frequency, real and imaginary part of the loop gain, as ngspice's wrdata writes them with one
# scale; a line of other shape fails
proc loop::read_table {path} {
    return [table::read_rows $path 3 2 {loop gain table}]
}

# PHASE MARGIN
# Every unity crossing of the loop gain, up or down, with the phase unwrapped from the first point.
# The margin is 180 degrees plus the phase there, and where the gain crosses more than once the
# least margin counts. Returns the margin, its unity frequency in Hz and the number of crossings.
proc loop::margin {table} {
    variable pi
    set points {}
    set previous_frequency 0.0
    set previous_phase {}
    foreach row $table {
        lassign $row frequency real imaginary
        if {$frequency <= $previous_frequency} {
            error "frequency does not rise at [format %g $frequency] Hz"
        }
        set previous_frequency $frequency
        set size [expr {hypot($real, $imaginary)}]
        if {$size == 0} {
            error "the loop gain is zero at [format %g $frequency] Hz"
        }
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        if {$previous_phase eq ""} {
            if {abs($phase) >= 90.0} {
                error "the loop gain has a phase of [format %.1f $phase] degrees at [format %g $frequency] Hz, so the loop is not negative there"
            }
        } else {
            set phase [expr {$phase - 360.0 * round(($phase - $previous_phase) / 360.0)}]
            # A phase that climbs past 90 degrees comes from a right-half-plane pole of the broken
            # loop, where 180 degrees plus the phase is no margin
            if {$phase > 90.0} {
                error "the loop gain's phase climbs to [format %.1f $phase] degrees at [format %g $frequency] Hz, so the broken loop has a right-half-plane pole and no phase margin is read"
            }
        }
        set previous_phase $phase
        lappend points [list [expr {log10($frequency)}] [expr {20.0 * log10($size)}] $phase]
    }

    set crossings {}
    foreach here [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $here log_low gain_low phase_low
        lassign $next log_high gain_high phase_high
        if {($gain_low >= 0) == ($gain_high >= 0)} continue
        set part [expr {$gain_low / ($gain_low - $gain_high)}]
        set log_frequency [expr {$log_low + $part * ($log_high - $log_low)}]
        set phase [expr {$phase_low + $part * ($phase_high - $phase_low)}]
        lappend crossings [list [expr {180.0 + $phase}] [expr {10.0 ** $log_frequency}]]
    }
    if {[llength $crossings] == 0} {
        set low [format %g [lindex $table 0 0]]
        set high [format %g [lindex $table end 0]]
        error "the loop gain never crosses unity between $low and $high Hz"
    }
    set worst [lindex [lsort -real -index 0 $crossings] 0]
    return [list {*}$worst [llength $crossings]]
}
