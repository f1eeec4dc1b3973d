# CODE SWEEP AS ONE TRANSIENT
# trim::sweep_codes on tests/cases/spice/sweep_bgr300.sp at tt, 27 C and 3.3 V, against one op per
# code on the same stand-in. The stand-in adds no load of its own. Its vref sees the deck's 5 pF
# through about 600 kOhm of string below the tap.
source tcl/trim/run.tcl

set sweep_folder [file join build tests sweep]
file delete -force $sweep_folder
file mkdir $sweep_folder

# Header with the kit's path
set handle [open [case spice/sweep_header.sp] r]
set sweep_header [string map [list PDK_ROOT $env(PDK_ROOT)] [read $handle]]
close $handle
set handle [open [file join $sweep_folder header.spice] w]
puts -nonewline $handle $sweep_header
close $handle

# Runs trim::sweep_codes with signoff's two paths set to the stand-in header and the netlist given
proc sweep_run {netlist tag args} {
    global env sweep_folder
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_HEADER [file join $sweep_folder header.spice] SIGNOFF_NETLIST $netlist]
    set code [catch {trim::sweep_codes $sweep_folder $tag 3.3 {*}$args} result]
    array unset env SIGNOFF_*
    array set env $saved
    if {$code} {
        error $result
    }
    return $result
}

# The reference deck is written here and not by trim::run_deck, so that it shares nothing with
# the code under test but the stand-in
proc sweep_reference {netlist} {
    global sweep_folder
    set lines [list "* bgr300 stand-in, one op per code" \
        ".include [file join $sweep_folder header.spice]" ".include $netlist" \
        "X1 vdd 0 vref trim5 trim4 trim3 trim2 trim1 trim0 bgr300" "VDD vdd 0 3.3"]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "VTRIM$bit trim$bit 0 0"
    }
    lappend lines .control
    set names {}
    for {set code 0} {$code < 64} {incr code} {
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend lines "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? 3.3 : 0}]"
        }
        lappend lines op "let dc$code = v(vref) * 1000" "print dc$code"
        lappend names dc$code
    }
    lappend lines .endc .end

    set deck [file join $sweep_folder reference.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set output [file join $sweep_folder reference.out]
    if {[catch {exec ngspice -b $deck > $output 2> [file join $sweep_folder reference.err]} message]} {
        error "ngspice on $deck failed: $message"
    }
    return [trim::read_values $output $names]
}

# Largest distance between two lists of 64 values in mV, in uV, with its code
proc sweep_apart {values reference} {
    trim::numbers $values 64 "transient values"
    trim::numbers $reference 64 "op values"
    set worst 0.0
    set at 0
    for {set code 0} {$code < 64} {incr code} {
        set apart [expr {abs([lindex $values $code] - [lindex $reference $code]) * 1000}]
        if {$apart > $worst} {
            set worst $apart
            set at $code
        }
    }
    return [list $worst $at]
}

proc sweep_values_verdict {values reference} {
    set limit 2.0
    lassign [sweep_apart $values $reference] worst at
    set figures [format "%.2f uV at code %d against a limit of %g uV" $worst $at $limit]
    if {$worst <= $limit} {
        return "values agree, $figures"
    }
    return "values apart, $figures"
}

proc sweep_dnl_verdict {values reference} {
    set limit 0.005
    lassign [trim::dnl $values] low high
    lassign [trim::dnl $reference] reference_low reference_high
    set apart [expr {max(abs($low - $reference_low), abs($high - $reference_high))}]
    set figures [format "%.4f / %.4f LSB against %.4f / %.4f, %.4f LSB apart against a limit of %g" \
        $low $high $reference_low $reference_high $apart $limit]
    if {$apart <= $limit} {
        return "DNL agrees, $figures"
    }
    return "DNL apart, $figures"
}

# Each run's error is kept, so that every test that needs the run fails with it
proc sweep_result {name} {
    global sweep_runs
    lassign $sweep_runs($name) code result
    if {$code} {
        error $result
    }
    return $result
}

# RUNS
set sweep_netlist [case spice/sweep_bgr300.sp]
set sweep_runs(reference) [list [catch {sweep_reference $sweep_netlist} result] $result]
set sweep_runs(settled) [list [catch {sweep_run $sweep_netlist settled} result] $result]
set sweep_runs(short) [list [catch {sweep_run $sweep_netlist short 0.5e-6} result] $result]

# SETTLED HOLD
# The default hold of 40 us leaves the worst code about 1.3 uV apart, and a hold of 80 us left it
# 1.2 uV apart, so what is left is the transient's tolerance and not its settling
test sweep.settled.values {sweep_values_verdict [sweep_result settled] [sweep_result reference]} {values agree*} glob
test sweep.settled.dnl {sweep_dnl_verdict [sweep_result settled] [sweep_result reference]} {DNL agrees*} glob

# SHORT HOLD
# A hold of 0.5 us is a sixth of vref's time constant, so the comparison must fail
test sweep.short.values {sweep_values_verdict [sweep_result short] [sweep_result reference]} {values apart*} glob
test sweep.short.dnl {sweep_dnl_verdict [sweep_result short] [sweep_result reference]} {DNL apart*} glob

# MISSING NETLIST
test sweep.missing_netlist {sweep_run [file join $sweep_folder none.spice] missing} {ngspice on *missing.sp failed*} error

foreach name {settled short} {
    if {![catch {list [sweep_values_verdict [sweep_result $name] [sweep_result reference]] \
            [sweep_dnl_verdict [sweep_result $name] [sweep_result reference]]} verdicts]} {
        puts "sweep $name: [join $verdicts {; }]"
    }
}

# OPS AND STEPS IN ONE DECK
# The start op of trim::step_and_follow must repeat an op from scratch at code 32, as the trim
# bench reads the untrimmed output there, and its stepped codes must match one op per code within
# the 2 uV of the sweep. The follow-on of the trim bench, run in the same session, must repeat ops
# from scratch at the points it picked to 1 uV. The ops come from a deck written here, like the
# reference sweep's.
proc sweep_with_paths {script} {
    global env sweep_folder sweep_netlist
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_HEADER [file join $sweep_folder header.spice] SIGNOFF_NETLIST $sweep_netlist]
    set code [catch {uplevel #0 $script} result]
    array unset env SIGNOFF_*
    array set env $saved
    if {$code} {
        error $result
    }
    return $result
}

# Ops from scratch at a list of points {name vdd code}, each trim input at the point's supply or 0
proc sweep_ops {tag points} {
    global sweep_folder sweep_netlist
    set lines [list "* bgr300 stand-in, one op a point" \
        ".include [file join $sweep_folder header.spice]" ".include $sweep_netlist" \
        "X1 vdd 0 vref trim5 trim4 trim3 trim2 trim1 trim0 bgr300" "VDD vdd 0 3.3" "CLOAD vref 0 5p"]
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
    lappend lines .endc .end
    set deck [file join $sweep_folder $tag.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set output [file join $sweep_folder $tag.out]
    if {[catch {exec ngspice -b $deck > $output 2> [file join $sweep_folder $tag.err]} message]} {
        error "ngspice on $deck failed: $message"
    }
    return [trim::read_values $output [lmap point $points {lindex $point 0}]]
}

set sweep_codes_stepped {32 0 63 33 48}
set sweep_codes_bench {32 0 63 33 34 36 40 48 0}
set sweep_follow [list tclsh [file join [pwd] benches trim_follow.tcl]]
set sweep_follow_names {code t3v0 t3v6 u32_3v0 u32_3v6}
set sweep_runs(stepped) [list [catch {sweep_with_paths {trim::step_and_follow $sweep_folder stepped 3.3 $sweep_codes_stepped}} result] $result]
set sweep_runs(follow) [list [catch {sweep_with_paths {trim::step_and_follow $sweep_folder follow 3.3 \
    $sweep_codes_bench $sweep_follow $sweep_follow_names}} result] $result]

# One deck of ops from scratch: code 32 at 3.3 V, then the points that the follow-on picked
set sweep_points {{u32 3.3 32}}
if {[lindex $sweep_runs(follow) 0] == 0} {
    lappend sweep_points {*}[lindex [trim::pick_points [lrange [lindex $sweep_runs(follow) 1] 0 9] 300.0] 1]
}
set sweep_runs(ops) [list [catch {sweep_ops ops $sweep_points} result] $result]
if {[lindex $sweep_runs(ops) 0] == 0} {
    set sweep_runs(solve) [list 0 [lrange [lindex $sweep_runs(ops) 1] 0 0]]
    set sweep_runs(picked) [list 0 [lrange [lindex $sweep_runs(ops) 1] 1 end]]
} else {
    set sweep_runs(solve) $sweep_runs(ops)
    set sweep_runs(picked) $sweep_runs(ops)
}
if {[lindex $sweep_runs(follow) 0] != 0} {
    set sweep_runs(picked) $sweep_runs(follow)
}

proc sweep_ops_apart {} {
    set solved [sweep_result solve]
    set stepped [lrange [sweep_result stepped] 0 0]
    trim::numbers $solved 1 "op from scratch"
    trim::numbers $stepped 1 "start of trim::step_and_follow"
    set worst 0.0
    foreach a $solved b $stepped {
        set worst [expr {max($worst, abs($a - $b) * 1000)}]
    }
    return [expr {$worst <= 1.0 ? "ops agree" : "ops apart by [format %.3f $worst] uV"}]
}

proc sweep_steps_apart {} {
    set stepped [lrange [sweep_result stepped] 1 end]
    set reference [sweep_result reference]
    set worst 0.0
    foreach value $stepped code $::sweep_codes_stepped {
        set worst [expr {max($worst, abs($value - [lindex $reference $code]) * 1000)}]
    }
    return [expr {$worst <= 2.0 ? "steps agree" : "steps apart by [format %.3f $worst] uV"}]
}

proc sweep_follow_apart {} {
    set followed [lrange [sweep_result follow] 11 end]
    set solved [sweep_result picked]
    trim::numbers $followed 4 "follow-on ops"
    trim::numbers $solved 4 "ops from scratch"
    set worst 0.0
    foreach a $followed b $solved {
        set worst [expr {max($worst, abs($a - $b) * 1000)}]
    }
    return [expr {$worst <= 1.0 ? "follow-on agrees" : "follow-on apart by [format %.3f $worst] uV"}]
}

test sweep.stepped.ops {sweep_ops_apart} {ops agree}
test sweep.stepped.codes {sweep_steps_apart} {steps agree}
test sweep.follow.ops {sweep_follow_apart} {follow-on agrees}
test sweep.follow.code {
    expr {[lindex [sweep_result follow] 10] == [lindex [trim::pick_points [lrange [sweep_result follow] 0 9] 300.0] 0]}
} 1
test sweep.follow.failed {
    sweep_with_paths {trim::step_and_follow $sweep_folder failed 3.3 {32 0} {tclsh none.tcl} {code}}
} {ngspice on *failed.sp failed*} error
test sweep.stepped.no_code {trim::code_steps 3.3 {} 40e-6 1e-7} {no code to solve} error
test sweep.stepped.code_64 {trim::code_steps 3.3 {32 64} 40e-6 1e-7} {code 64 is not one of 0 to 63} error
