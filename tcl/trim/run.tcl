namespace eval trim {}

# Control lines that set the supply and the trim inputs of each point and print its op
proc trim::op_lines {points} {
    set lines {}
    foreach point $points {
        lassign $point name vdd code
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "point $name: code $code is not one of 0 to 63"
        }
        lappend lines "alter vdd dc = $vdd"
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend lines "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend lines op "let $name = v(vref) * 1000" "print $name"
    }
    return $lines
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

# Output at a list of codes at one supply from one transient that steps the code every hold, in
# mV in the order of the list. Under signoff ngspice runs in HSPICE compatibility mode, where a dc
# sweep or an op solves each point from scratch, and 64 such solves of the extracted block took 4
# CPU minutes. In the transient each code starts from the one before. A hold of 40 us is 12 time
# constants of vref, the string below its tap with the tree's on-resistance against the 5 pF
# load, and each code is read at the end of its hold.
proc trim::solve_codes {folder tag vdd codes {hold 40e-6} {edge 1e-7}} {
    global env
    lassign [code_steps $vdd $codes $hold $edge] sources commands names
    set lines [list "* bgr300 at [llength $codes] codes" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        "X1 vdd 0 vref trim5 trim4 trim3 trim2 trim1 trim0 bgr300" \
        "VDD vdd 0 $vdd" "CLOAD vref 0 5p" {*}$sources ".options reltol=1e-4" .control {*}$commands]
    return [run_deck $folder $tag $lines $names]
}

# The transient through a list of codes at one supply, in mV, after the op it starts from, named
# start. With a follow-on command, ngspice then runs it with a file of those values and the path
# of a control script to write, and sources that script in the same session. The follow-on ops
# thus see the same mismatch draw without a second parse of the netlist. The deck keeps ngspice's
# default tolerances, since its start must repeat an op from scratch with dc trim sources to 1 uV,
# and at t = 0 its trim sources stand where those dc sources would.
proc trim::step_and_follow {folder tag vdd codes {follow {}} {follow_names {}} {hold 40e-6} {edge 1e-7}} {
    global env
    lassign [code_steps $vdd $codes $hold $edge] sources commands names
    set lines [list "* bgr300 at [llength $codes] codes" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        "X1 vdd 0 vref trim5 trim4 trim3 trim2 trim1 trim0 bgr300" \
        "VDD vdd 0 $vdd" "CLOAD vref 0 5p" {*}$sources .control {*}$commands \
        "let start = v(vref)\[0\] * 1000" "print start"]
    set names [linsert $names 0 start]
    if {[llength $follow] > 0} {
        set values [file join $folder $tag.values]
        set script [file join $folder $tag.follow]
        file delete $values $script
        set redirect >
        foreach name $names {
            lappend lines "print $name $redirect $values"
            set redirect >>
        }
        lappend lines "shell [join $follow] $values $script" "source $script"
    }
    return [run_deck $folder $tag $lines [concat $names $follow_names]]
}

# Control script of ops for trim::step_and_follow to source, with a value printed first
proc trim::write_follow {path value_name value points} {
    set lines [list *ng_script .control "let $value_name = $value" "print $value_name" {*}[op_lines $points] .endc]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Trim sources that step through the codes every hold, and the transient that reads each one. A
# dc source in series with a wave of the steps would let an op see dc trim sources at any supply, but under signoff's compatibility mode the transient then stops at the first step with
# too small a time step, so each input is one wave from 0 to vdd.
proc trim::code_steps {vdd codes hold edge} {
    if {[llength $codes] == 0} {
        error "no code to solve"
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "code $code is not one of 0 to 63"
        }
    }
    set sources {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {([lindex $codes 0] >> $bit) & 1 ? $vdd : 0}]
        set wave [list 0 $level]
        for {set k 1} {$k < [llength $codes]} {incr k} {
            set next [expr {([lindex $codes $k] >> $bit) & 1 ? $vdd : 0}]
            if {$next != $level} {
                set start [expr {$k * $hold}]
                lappend wave $start $level [expr {$start + $edge}] $next
                set level $next
            }
        }
        lappend sources "VTRIM$bit trim$bit 0 PWL($wave)"
    }
    set count [llength $codes]
    set commands [list "tran [expr {$hold / 20}] [expr {$count * $hold}] 0 [expr {$hold / 20}]"]
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        lappend commands "meas tran at$k find v(vref) at=[expr {($k + 1) * $hold - $edge}]" \
            "let p$k = at$k * 1000" "print p$k"
        lappend names p$k
    }
    return [list $sources $commands $names]
}

proc trim::sweep_codes {folder tag vdd {hold 40e-6} {edge 1e-7}} {
    set codes {}
    for {set code 0} {$code < 64} {incr code} {
        lappend codes $code
    }
    return [solve_codes $folder $tag $vdd $codes $hold $edge]
}
