# RELEASE FIGURES
source tcl/bench/release.tcl
source tcl/trim/run.tcl

# A table from the rows of the sweep down and of the sweep up, each {start current}. The gate falls
# 0.1 V a row from 3.0 V and rises again after the last row of the sweep down.
proc release_table {down up} {
    set table {}
    set gate 3.0
    set time 0
    foreach row $down {
        lappend table [list $time $gate {*}$row]
        set gate [expr {$gate - 0.1}]
        incr time
    }
    set gate [expr {$gate + 0.2}]
    foreach row $up {
        lappend table [list $time $gate {*}$row]
        set gate [expr {$gate + 0.1}]
        incr time
    }
    return $table
}
proc release_rounded {table running} {
    lmap value [release::figures $table 1.5 $running] {format %.4f $value}
}
set release_up {{0.2 1.0} {1.7 0.2}}

# tests/cases/release/table.txt at 1.5 V with 0.6 uA running: start falls from 1.6 to 1.2 V a
# quarter of the way from 0.4 to 0.6 uA, 0.45 uA or 75 %, and rises from 0.4 to 1.8 V 1.1 / 1.4
# of the way from 0.62 to 0.38 uA, 0.431429 uA or 71.9048 %
test release.table {release_rounded [release::read_table [case release/table.txt]] 0.6} {75.0000 71.9048}

# Crossing just past and just before the point at 1.501 or 1.499 V: 0.001 / 0.501 of the way from
# 0.5 to 0.6 uA, or 0.2 / 0.201 of the way from 0.4 to 0.5 uA. On the sweep up start rises 1.3 /
# 1.5 of the way from 1.0 to 0.2 uA, 0.306667 uA. A point at exactly 1.5 V counts as high.
test release.crossing.past {release_rounded [release_table {{1.7 0.4} {1.501 0.5} {1.0 0.6} {0.1 2.0}} $release_up] 1.0} {50.0200 30.6667}
test release.crossing.before {release_rounded [release_table {{1.7 0.4} {1.499 0.5} {1.0 0.6} {0.1 2.0}} $release_up] 1.0} {49.9502 30.6667}
test release.crossing.on {release_rounded [release_table {{1.7 0.4} {1.5 0.5} {1.0 0.6} {0.1 2.0}} $release_up] 1.0} {50.0000 30.6667}

# The turn early and late in the table. Early: start falls 0.2 / 1.6 of the way from 0 to 2.0 uA,
# 0.25 uA, and rises 1.1 / 1.3 of the way from 0.6 to 0.2 uA, 0.261538 uA. Late: it falls half way
# from 0.4 to 0.6 uA and rises 1.4 / 1.6 of the way from 2.0 to 0.2 uA, 0.425 uA.
test release.turn.early {release_rounded [release_table {{1.7 0.0} {0.1 2.0}} {{0.2 1.0} {0.3 0.8} {0.4 0.6} {1.7 0.2} {1.7 0.0}}] 1.0} {25.0000 26.1538}
test release.turn.late {release_rounded [release_table {{1.7 0.0} {1.7 0.2} {1.7 0.4} {1.3 0.6} {0.1 2.0}} {{1.7 0.2}}] 1.0} {50.0000 42.5000}

test release.never_falls {release::figures [release_table {{1.7 0.4} {1.7 0.5} {1.6 0.6} {1.6 2.0}} $release_up] 1.5 1.0} {start never crosses 1.500 V on the sweep down, where it stays within 1.600 to 1.700 V} error
test release.falls_twice {release::figures [release_table {{1.7 0.4} {1.2 0.5} {1.7 0.6} {1.2 2.0}} $release_up] 1.5 1.0} {start crosses 1.500 V 3 times on the sweep down} error
test release.rises_down {release::figures [release_table {{0.2 0.4} {0.2 0.5} {1.7 0.6} {1.7 2.0}} $release_up] 1.5 1.0} {start rises through 1.500 V on the sweep down, where it should fall} error
test release.never_rises {release::figures [release_table {{1.7 0.4} {1.2 0.5} {0.2 2.0}} {{0.2 1.0} {0.3 0.2}}] 1.5 1.0} {start never crosses 1.500 V on the sweep up*} error

# The sweep must turn past the running current
test release.depth.past {release_rounded [release_table {{1.7 0.4} {1.3 0.6} {0.1 1.0001}} $release_up] 1.0} {50.0000 30.6667}
test release.depth.short {release::figures [release_table {{1.7 0.4} {1.3 0.6} {0.1 0.9999}} $release_up] 1.5 1.0} {the sweep turns at 0.9999 uA of Q1 current, short of the running 1 uA} error
test release.running.zero {release::figures [release::read_table [case release/table.txt]] 1.5 0} {the running Q1 current is 0 uA, not positive} error

test release.gate.no_turn {release::figures [release_table {{1.7 0.4} {1.3 0.6} {0.1 1.0}} {}] 1.5 0.5} {the gate does not fall and then rise again} error
test release.gate.falls_again {
    set table [release_table {{1.7 0.4} {1.3 0.6} {0.1 1.0}} $release_up]
    lappend table [list 9 2.0 1.7 0.0]
    release::figures $table 1.5 0.5
} {the gate falls again at row 6 after it turned} error

test release.read.missing {release::read_table [case release/none.txt]} {*cannot read the sweep table} error
test release.read.garbled {release::read_table [case release/garbled.txt]} {*garbled.txt:2: garbled line*} error
test release.read.short_line {release::read_table [case release/short_line.txt]} {*short_line.txt:2: garbled line*} error
test release.read.two_points {release::read_table [case release/two_points.txt]} {*two_points.txt: fewer than three points} error

# WHOLE BENCH
proc release_bench {folder netlist header} {
    bench_figures benches/release.tcl {} $folder $netlist $header 3.0 {release_pct engage_pct running_ua running_start_v}
}

# tests/cases/spice/standin_release.sp: the mirror gives 1 uA/V beyond 0.5 V of gate drive, the
# amplifier holds the gate 2.5 V below vdd, so each branch carries 2 uA and Q1, a third of branch
# A, 0.6667 uA. start falls at 0.5 uA of Q1 while the gate falls and rises at 0.4 uA while it
# rises, 75 % and 60 %. Node a sits at 2 uA into 412.8 kOhm, 0.8256 V, and start at a quarter of it.
if {[catch {release_bench build/tests/release/standin [case spice/standin_release.sp] [case spice/standin_header.sp]} values]} {
    test release.standin.runs [list error $values] {}
} else {
    lassign $values release engage running start
    test release.standin.start_v [list near $start 0.2064 0.0001] 1
    test release.standin.release_pct [list near $release 75.0 0.05] 1
    test release.standin.engage_pct [list near $engage 60.0 0.05] 1
    test release.standin.running_ua [list near $running 0.6667 0.0001] 1
}
test release.standin.no_start {release_bench build/tests/release/no_start [case spice/standin_release_no_start.sp] [case spice/standin_header.sp]} {release: ngspice on running: Error*x1.startb*} error

# SECOND ROUTE
# At tt, -40 C and 3.0 V the bench's transient ramp on its copy of the netlist against a dc sweep
# of the mirror gate in the unmodified netlist, driven from the top level. Run from the project's
# root, ngspice is not in HSPICE compatibility mode, so the dc sweep follows each branch of the
# hysteresis. The two releases differ by about 1.5 points, so the tolerance of 0.3 points catches a
# swapped edge.
proc release_kit {} {
    global env
    set folder [file join build tests release kit]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp -40"
    close $handle
    set cells [lsort [glob build/spice/*.spice]]
    if {[llength $cells] == 0} {
        error "no cells in build/spice, run make first"
    }
    set netlist [file join $folder cells.spice]
    set handle [open $netlist w]
    foreach path [concat $cells bgr/bgr300.spice] {
        set source [open $path r]
        puts $handle [read $source]
        close $source
    }
    close $handle

    lassign [release_bench [file join $folder bench] $netlist $header] release engage running
    lassign [trim::read_values [file join $folder bench running.out] running_gate] gate

    set bottom [expr {$gate - 0.2}]
    set span [expr {3.0 - $bottom}]
    set table [file join $folder sweep.txt]
    set lines [list "* bgr300 with the mirror gate swept down and up by a dc sweep" \
        ".include $header" ".include $netlist" \
        "X1 vdd 0 vref trim5 trim4 trim3 trim2 trim1 trim0 bgr300" "VDD vdd 0 3.0" "CLOAD vref 0 5p" \
        "VTRIM5 trim5 0 3.0" "VTRIM4 trim4 0 0" "VTRIM3 trim3 0 0" "VTRIM2 trim2 0 0" "VTRIM1 trim1 0 0" \
        "VTRIM0 trim0 0 0" "VTRAVEL travel 0 0" "BGATE x1.gate 0 V = $bottom + abs(v(travel) - $span)" \
        .control "dc vtravel 0 [expr {2.0 * $span}] 1m" \
        "let q1_ua = (v(x1.b) / 619.2e3 + (v(x1.b) - v(x1.qb)) / 59.4e3 - v(x1.a) / 619.2e3) * 1e6" \
        "let asserted = 3.0 - v(x1.startb)" "set wr_singlescale" "wrdata $table v(x1.gate) asserted q1_ua" \
        "let points = length(q1_ua)" "print points"]
    file delete $table
    trim::run_deck $folder sweep $lines points
    lassign [release::figures [release::read_table $table] 1.5 $running] dc_release dc_engage
    return [list $release $engage $dc_release $dc_engage]
}
if {[catch {release_kit} values]} {
    test release.kit.runs [list error $values] {}
} else {
    lassign $values release engage dc_release dc_engage
    test release.kit.release_pct [list near $release $dc_release 0.3] 1
    test release.kit.engage_pct [list near $engage $dc_engage 0.3] 1
    # The comparator reads branch B, which the injection does not reach, so the dc sweep shows no
    # hysteresis. The comparator that read R1a showed 2.9 points of it, and this case held that.
    test release.kit.no_hysteresis [list expr {abs($dc_release - $dc_engage) < 1.0}] 1
}

# SAMPLES
# tests/cases/release_samples/inside holds two samples at each corner and supply, written by hand,
# with ss_m40 at 3.0 V on both limits, 50 and 90 %. The other folders change one sample of it.
source tcl/bench/samples.tcl
proc samples_report {name} {
    samples::report [case release_samples/$name] {tt_m40 ss_m40} {3.0 3.6} 2 50 90 test
}
test release.samples.hand {samples_report inside} [list [join {
    {Release bench on 2 mismatch samples at each corner and supply, from signoff sim}
    {Run: test}
    {}
    {corner    vdd     least  greatest     mean    sigma  start max  outside}
    {            V         %         %        %   points          V     of 2}
    {tt_m40    3.0   62.50/1   77.25/2    69.88    10.43    0.085/2        0}
    {tt_m40    3.6   66.00/2   70.00/1    68.00     2.83    0.565/2        0}
    {ss_m40    3.0   50.00/1   90.00/2    70.00    28.28    0.110/2        0}
    {ss_m40    3.6   59.00/2   81.00/1    70.00    15.56    0.150/1        0}
    {}
    {Each least, greatest and start max is followed by its sample.}
    {}
    {Samples that release outside 50 to 90 %:}
    {  none}
} \n]\n 0]
test release.samples.past_low {lindex [samples_report past_low] 1} 1
test release.samples.past_low_line {lindex [split [lindex [samples_report past_low] 0] \n] end-1} {  ss_m40 3.0 V sample 1: 49.99 %}
test release.samples.past_high {lindex [samples_report past_high] 1} 1
test release.samples.past_high_line {lindex [split [lindex [samples_report past_high] 0] \n] end-1} {  ss_m40 3.0 V sample 2: 90.01 %}

test release.samples.extremes.rising {samples::extremes {1.5 2.5}} {1.5 1 2.5 2}
test release.samples.extremes.falling {samples::extremes {2.5 1.5}} {1.5 2 2.5 1}
test release.samples.extremes.tie {samples::extremes {2.0 1.0 2.0 1.0}} {1.0 2 2.0 1}
test release.samples.extremes.empty {samples::extremes {}} {no values} error

test release.samples.missing {samples_report missing} {*tt_m40_vdd_3.6_sample_2/command.log: cannot read the bench's output} error
test release.samples.garbled {samples_report garbled} {*ss_m40_vdd_3.6_sample_1/command.log: release_pct is 'nan', not a number} error
test release.samples.no_figure {samples_report no_figure} {*tt_m40_vdd_3.0_sample_2/command.log: no release_pct} error
test release.samples.no_folder {samples_report none} {*cannot read the bench's output} error
test release.samples.count {samples::report [case release_samples/inside] {tt_m40} {3.0} 1 50 90 test} {the sample count is '1', not a whole number of 2 or more} error
