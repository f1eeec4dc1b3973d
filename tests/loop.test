# LOOP GAIN FIGURES
source tcl/bench/loop.tcl

# Loop gain tables made from a formula or from gain and phase at each point
proc two_pole {gain low high} {
    set table {}
    for {set step -20} {$step <= 160} {incr step} {
        set frequency [expr {10.0 ** ($step / 20.0)}]
        set a [expr {$frequency / $low}]
        set b [expr {$frequency / $high}]
        # gain / ((1 + j a) (1 + j b))
        set real [expr {1.0 - $a * $b}]
        set imaginary [expr {$a + $b}]
        set size [expr {$real * $real + $imaginary * $imaginary}]
        lappend table [list $frequency [expr {$gain * $real / $size}] [expr {-$gain * $imaginary / $size}]]
    }
    return $table
}
proc polar {points} {
    set table {}
    foreach {frequency gain_db phase_deg} $points {
        set size [expr {10.0 ** ($gain_db / 20.0)}]
        set angle [expr {$phase_deg * 3.14159265358979 / 180.0}]
        lappend table [list $frequency [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]]
    }
    return $table
}
proc negated {table} {
    lmap row $table {list [lindex $row 0] [expr {-[lindex $row 1]}] [expr {-[lindex $row 2]}]}
}
proc margin_rounded {table} {
    lassign [loop::margin $table] margin unity crossings
    list [format %.2f $margin] [format %.1f $unity] $crossings
}

# 1e4 with poles at 10 Hz and 100 kHz: (1 + (f/10)^2)(1 + (f/1e5)^2) = 1e8, a quadratic in f^2,
# gives 78.615 kHz, and 180 - atan(7861.5) - atan(0.78615) = 51.83 degrees. Twice the gain gives
# 124.962 kHz and 38.67 degrees.
test loop.two_pole {
    lassign [loop::margin [two_pole 1e4 10 1e5]] margin unity crossings
    list [near $margin 51.83 0.05] [near $unity 78615 80] $crossings
} {1 1 1}
test loop.two_pole.doubled {
    lassign [loop::margin [two_pole 2e4 10 1e5]] margin unity crossings
    list [near $margin 38.67 0.05] [near $unity 124962 125] $crossings
} {1 1 1}
test loop.two_pole.positive {loop::margin [negated [two_pole 1e4 10 1e5]]} {*loop is not negative there} error

# Crossing just past and just before the point at 10 kHz, between -80, -120 and -150 degrees:
# 0.1 / 20.1 of the decade past it at -120.15 degrees, 20 / 20.1 of the decade before it at -119.80
test loop.crossing.past {margin_rounded [polar {1e3 20 -80 1e4 0.1 -120 1e5 -20 -150}]} {59.85 10115.2 1}
test loop.crossing.before {margin_rounded [polar {1e3 20 -80 1e4 -0.1 -120 1e5 -20 -150}]} {60.20 9886.1 1}

# Three crossings at 3.16, 31.6 and 316 kHz; the least margin counts, first or last
test loop.worst.first {margin_rounded [polar {100 10 -10 1e3 10 -140 1e4 -10 -160 1e5 10 -100 1e6 -10 -100}]} {30.00 3162.3 3}
test loop.worst.last {margin_rounded [polar {100 10 -10 1e3 10 -100 1e4 -10 -100 1e5 10 -140 1e6 -10 -160}]} {30.00 316227.8 3}

# The first point must lie within 90 degrees of a positive gain
test loop.first.inside {margin_rounded [polar {1 20 -89.9 10 -20 -89.9}]} {90.10 3.2 1}
test loop.first.past {loop::margin [polar {1 20 -90.1 10 -20 -90.1}]} {*phase of -90.1 degrees at 1 Hz*} error

# A phase that climbs from 0 rather than falling, as behind a right-half-plane pole, is refused
# past 90 degrees. Just inside, the crossing lies a third of the decade past 10 Hz, at 21.5 Hz and
# 86.6 degrees.
test loop.climbs.inside {margin_rounded [polar {1 20 0 10 10 89.9 100 -20 80}]} {266.60 21.5 1}
test loop.climbs.past {loop::margin [polar {1 20 0 10 10 90.1 100 -20 80}]} {*phase climbs to 90.1 degrees at 10 Hz*} error

test loop.never.below {loop::margin [two_pole 0.5 10 1e5]} {*never crosses unity between 0.1 and 1e+08 Hz} error
test loop.never.above {loop::margin [lrange [two_pole 1e4 10 1e5] 0 60]} {*never crosses unity*} error
test loop.zero {loop::margin {{1 10 0} {10 0 0}}} {*loop gain is zero at 10 Hz} error
test loop.frequency_back {loop::margin {{10 10 0} {1 0.1 0}}} {*frequency does not rise at 1 Hz} error

test loop.read {loop::read_table [case loop/table.txt]} {{1.00000000e-01 9.99998989e+03 -1.00540916e+01} {1.12201845e-01 9.99998728e+03 -1.12808734e+01}}
test loop.read.missing {loop::read_table [case loop/none.txt]} {*cannot read the loop gain table} error
test loop.read.garbled {loop::read_table [case loop/garbled.txt]} {*garbled.txt:2: garbled line*} error
test loop.read.short_line {loop::read_table [case loop/short_line.txt]} {*short_line.txt:2: garbled line*} error

# LOOP BREAK
proc broken {name} {
    set handle [open [case loop/$name.spice] r]
    set text [read $handle]
    close $handle
    split [loop::break_netlist $text bgr300 cs_n x x_break] \n
}
test loop.break.hierarchical {
    set lines [broken hierarchical]
    lmap pattern {{.subckt bgr300*} XMA1* XS* XO* XCC*} {lsearch -inline -glob $lines $pattern}
} {{.subckt bgr300 vdd vss vref trim5 trim4 trim3 trim2 trim1 trim0 x x_break} {XMA1 da g sa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5} {XS x_break vss gate vss cs_n} {XO y vss x vss cs_n} {XCC gate x vss mim_comp}}
test loop.break.flat {
    set lines [broken flat]
    lmap pattern {X0* X1* X2* M3* C4* X5*} {lsearch -inline -glob $lines $pattern}
} {{X0 gate x_break vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=5 pd=21 as=5 ps=21 w=10 l=5} {X1 gate x_break vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5} {X2 x load vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20} {M3 load x2 vss vss nfet_model w=10 l=20} {C4 x vss 1.2f} {X5 x gate vss mim_comp}}
test loop.break.no_net {broken no_net} {net x is missing from bgr300} error
test loop.break.no_gate {broken no_gate} {no instance of cs_n and no MOS gate on net x in bgr300*} error
test loop.break.no_subcircuit {loop::break_netlist "* nothing\n" bgr300 cs_n x x_break} {*holds 0 subcircuits bgr300, not one} error

# WHOLE BENCH ON A STAND-IN
# tests/cases/spice/standin_loop.sp gives 782.0 kHz, 51.83 degrees and 120 dB by hand
proc loop_bench {standin {argument {}}} {
    bench_figures benches/loop.tcl $argument [file join build tests loop $standin$argument] [case spice/$standin.sp] \
        [case spice/standin_header.sp] 3.3 {pm_deg ugf_khz crossings gain_db}
}
if {[catch {loop_bench standin_loop} values]} {
    test loop.bench.runs [list error $values] {}
} else {
    lassign $values margin unity crossings gain
    test loop.bench.pm_deg [list near $margin 51.83 0.05] 1
    test loop.bench.ugf_khz [list near $unity 782.0 0.8] 1
    test loop.bench.crossings [list set crossings] 1
    test loop.bench.gain_db [list near $gain 120.0 0.01] 1
}
test loop.bench.no_net {loop_bench standin_no_x} {loop: net x is missing from bgr300} error

# With start held, tests/cases/spice/standin_loop_held.sp doubles the first stage's gain, so the
# loop gain is 2e4 with both poles: 126.02 dB, 1243 kHz and 38.67 degrees by hand. Without the
# hold the same stand-in gives the figures of the first.
if {[catch {loop_bench standin_loop_held held} values]} {
    test loop.held.runs [list error $values] {}
} else {
    lassign $values margin unity crossings gain
    test loop.held.pm_deg [list near $margin 38.67 0.05] 1
    test loop.held.ugf_khz [list near $unity 1243.0 1.3] 1
    test loop.held.gain_db [list near $gain 126.02 0.01] 1
}
test loop.held.released {near [lindex [loop_bench standin_loop_held] 0] 51.83 0.05} 1
test loop.held.argument {loop_bench standin_loop hold} {loop: the argument is 'hold', not held or nothing} error
