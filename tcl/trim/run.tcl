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

# Output at every code at one supply from one transient that steps the code every hold. Under
# signoff ngspice runs in HSPICE compatibility mode, where a dc sweep solves each point from
# scratch, and 64 such solves of the extracted block took 4 CPU minutes. In the transient each
# code starts from the one before. A hold of 40 us is 12 time constants of vref, the string
# below its tap with the tree's on-resistance against the 5 pF load, and each code is read at
# the end of its hold.
proc trim::sweep_codes {folder tag vdd {hold 40e-6} {edge 1e-7}} {
    global env
    set lines [list "* bgr300 at all 64 codes" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        "X1 vdd 0 vref trim5 trim4 trim3 trim2 trim1 trim0 bgr300" \
        "VDD vdd 0 $vdd" "CLOAD vref 0 5p"]
    for {set bit 0} {$bit < 6} {incr bit} {
        set level 0
        set wave [list 0 0]
        for {set code 1} {$code < 64} {incr code} {
            set next [expr {($code >> $bit) & 1 ? $vdd : 0}]
            if {$next != $level} {
                set start [expr {$code * $hold}]
                lappend wave $start $level [expr {$start + $edge}] $next
                set level $next
            }
        }
        lappend lines "VTRIM$bit trim$bit 0 PWL($wave)"
    }
    lappend lines ".options reltol=1e-4" .control "tran [expr {$hold / 20}] [expr {64 * $hold}] 0 [expr {$hold / 20}]"
    set names {}
    for {set code 0} {$code < 64} {incr code} {
        lappend lines "meas tran at$code find v(vref) at=[expr {($code + 1) * $hold - $edge}]" \
            "let c$code = at$code * 1000" "print c$code"
        lappend names c$code
    }
    return [run_deck $folder $tag $lines $names]
}
