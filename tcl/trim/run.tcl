# Solves bgr300 at a list of points in one ngspice run: each point is {name vdd code}, and the
# output at each is printed in mV under its name. The header and netlist are signoff's.

namespace eval trim {}

proc trim::solve {folder tag points} {
    global env
    set lines [list "* bgr300 at [llength $points] points" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        "X1 vdd 0 vref trim5 trim4 trim3 trim2 trim1 trim0 bgr300" \
        "VDD vdd 0 3.3" "CLOAD vref 0 5p"]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "VTRIM$bit trim$bit 0 0"
    }
    lappend lines .control
    foreach point $points {
        lassign $point name vdd code
        lappend lines "alter vdd dc = $vdd"
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend lines "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend lines op "let $name = v(vref) * 1000" "print $name"
    }
    return [run_deck $folder $tag $lines [lmap point $points {lindex $point 0}]]
}

# ngspice's notes go to stderr, apart, so they cannot split a printed value
proc trim::run_deck {folder tag lines names} {
    lappend lines .endc .end
    set deck [file join $folder $tag.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set output [file join $folder $tag.out]
    if {[catch {exec ngspice -b $deck > $output 2> [file join $folder $tag.err]} message]} {
        error "ngspice on $deck failed: $message"
    }
    return [read_values $output $names]
}

# Output at every code at one supply by a dc sweep of one source, whose value sets the six trim
# inputs through behavioural sources in the bench, so each code starts from the one before.
proc trim::sweep_codes {folder tag vdd} {
    global env
    set lines [list "* bgr300 at all 64 codes" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        "X1 vdd 0 vref trim5 trim4 trim3 trim2 trim1 trim0 bgr300" \
        "VDD vdd 0 $vdd" "VCODE code 0 0" "CLOAD vref 0 5p"]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "BTRIM$bit trim$bit 0 V = $vdd * (floor(v(code) / [expr {1 << $bit}] + 0.01) - 2 * floor(v(code) / [expr {2 << $bit}] + 0.01))"
    }
    lappend lines .control "dc vcode 0 63 1"
    for {set code 0} {$code < 64} {incr code} {
        lappend lines "let c$code = v(vref)\[$code\] * 1000"
        lappend lines "print c$code"
    }
    set names {}
    for {set code 0} {$code < 64} {incr code} {
        lappend names c$code
    }
    return [run_deck $folder $tag $lines $names]
}
