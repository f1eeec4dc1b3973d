namespace eval views {}

proc views::number {path what text} {
    # Tcl reads nan and inf as doubles, and expr refuses a nan
    if {![string is double -strict $text] || [catch {expr {abs($text) < 1e300}} finite] || !$finite} {
        error "$path: $what reads '$text', not a number"
    }
    return $text
}

# A figure that ngspice's print wrote once as "name = value"
proc views::printed_value {path name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" [read_file $path]]
    if {[llength $found] != 2} {
        error "$path: [expr {[llength $found] / 2}] lines of $name, not 1"
    }
    return [number $path $name [lindex $found 1]]
}

# A row's figure in what signoff sim printed, as "row NAME, met on the schematic: VALUE UNIT ..."
proc views::signoff_row {path row} {
    set found [regexp -all -inline -line "^row $row, \\w+ on the \\w+: (\\S+) \\S+" [read_file $path]]
    if {[llength $found] != 2} {
        error "$path: [expr {[llength $found] / 2}] rows $row, not 1"
    }
    return [number $path "row $row" [lindex $found 1]]
}
