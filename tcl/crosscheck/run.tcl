# Operating points of bgr300 for the independent benches, each solved from scratch. Nothing here
# comes from tcl/trim or from the tc bench.

namespace eval crosscheck {
    # A finite number as ngspice prints it; nan and inf are refused
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# vref in mV at a list of points {name vdd code celsius}, in one deck whose ops each solve from
# scratch. The trim inputs of a set bit sit at the supply, and the temperature is set in the
# control block, after the header's own .temp.
proc crosscheck::points {folder tag points} {
    global env
    foreach point $points {
        set code [lindex $point 2]
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "code $code is not one of 0 to 63"
        }
    }
    set lines [list "* bgr300 at [llength $points] points" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        "X1 vdd 0 vref trim5 trim4 trim3 trim2 trim1 trim0 bgr300" "VDD vdd 0 0" "CLOAD vref 0 5p"]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "VTRIM$bit trim$bit 0 0"
    }
    lappend lines .control
    set names {}
    foreach point $points {
        lassign $point name vdd code celsius
        lappend lines "alter vdd dc = $vdd"
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend lines "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend lines "option temp = $celsius" op "let $name = v(vref) * 1000" "print $name"
        lappend names $name
    }
    lappend lines .endc .end
    set deck [file join $folder $tag.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set output [file join $folder $tag.out]
    if {[catch {exec ngspice -b $deck > $output 2> [file join $folder $tag.err]} message]} {
        error "ngspice on $deck failed: $message"
    }
    return [lmap name $names {printed $output $name}]
}

# The one value that ngspice printed as NAME = VALUE in an output file
proc crosscheck::printed {path name} {
    variable number
    if {![file readable $path]} {
        error "$path: cannot read the output"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $values] != 2} {
        error "$path: [expr {[llength $values] / 2}] lines of $name, not 1"
    }
    set value [lindex $values 1]
    if {![regexp $number $value]} {
        error "$path: $name is '$value', not a number"
    }
    return $value
}
