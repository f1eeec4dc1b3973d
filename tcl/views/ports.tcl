# Port lists of bgr300's views, compared name for name

namespace eval views {}

proc views::read_file {path} {
    if {![file readable $path]} {
        error "$path: cannot read it"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# SPICE lines with their + continuations joined, comments dropped
proc views::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {![string match {\**} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc views::subckt_ports {path name} {
    set found {}
    foreach line [spice_lines [read_file $path]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            lappend found [lrange $words 2 end]
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] subcircuits $name, not 1"
    }
    return [lindex $found 0]
}

# Nets of an instance's call in a netlist that xschem wrote, the cell name last; a bus bit
# trim[5] is the schematic's trim5
proc views::call_ports {path instance cell} {
    set found {}
    foreach line [spice_lines [read_file $path]] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $instance} {
            lappend found $words
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] calls of $instance, not 1"
    }
    set words [lindex $found 0]
    if {[lindex $words end] ne $cell} {
        error "$path: $instance calls [lindex $words end], not $cell"
    }
    return [lmap net [lrange $words 1 end-1] {regsub {^(\w+)\[(\d+)\]$} $net {\1\2}}]
}

# Positions where two port lists name different nets, as {position first second}
proc views::differences {first second} {
    set differences {}
    set count [expr {max([llength $first], [llength $second])}]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $first $index] ne [lindex $second $index]} {
            lappend differences [list $index [lindex $first $index] [lindex $second $index]]
        }
    }
    return $differences
}
