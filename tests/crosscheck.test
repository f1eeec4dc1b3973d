# INDEPENDENT BENCHES
source tcl/mc/report.tcl
source tcl/crosscheck/run.tcl
source tcl/crosscheck/figures.tcl
source tcl/crosscheck/compare.tcl

# Bit shifts by hand: code 32 at 300 mV and each flip a power of two away, bit 5 downwards
test crosscheck.shifts.hand {crosscheck::shifts 300.0 {300.5 301.0 302.0 304.0 308.0 284.0}} \
    {0.5 1.0 2.0 4.0 8.0 -16.0}
test crosscheck.shifts.count {crosscheck::shifts 300.0 {300.5 301.0}} {2 flipped codes, not 6} error

# Box TC by hand: 299.0 to 301.0 mV about a mean of 300.0 mV over 165 C is 40.404 ppm/C
test crosscheck.box.hand {format %.4f [crosscheck::box_ppm {-40 0 55 125} {299.0 300.5 301.0 299.5}]} 40.4040
test crosscheck.box.falling {crosscheck::box_ppm {-40 27 0 125} {1 2 3 4}} {the temperatures do not rise*} error
test crosscheck.box.lengths {crosscheck::box_ppm {-40 125} {1 2 3}} {2 temperatures and 3 outputs} error

# ngspice's printed value
test crosscheck.printed.hand {crosscheck::printed [case crosscheck/point.out] vref_mv} 3.015916000e+02
test crosscheck.printed.nan {crosscheck::printed [case crosscheck/point_nan.out] vref_mv} {*vref_mv is 'nan', not a number} error
test crosscheck.printed.twice {crosscheck::printed [case crosscheck/point_twice.out] vref_mv} {*2 lines of vref_mv, not 1} error
test crosscheck.printed.none {crosscheck::printed [case crosscheck/point_none.out] vref_mv} {*0 lines of vref_mv, not 1} error
test crosscheck.printed.no_file {crosscheck::printed [case crosscheck/none.out] vref_mv} {*cannot read the output} error

# The trim bench's shifts
test crosscheck.logged.hand {crosscheck::logged_shifts [case crosscheck/trim.log]} \
    {0.90350 1.81080 3.62000 7.24100 14.48020 -28.97050}
test crosscheck.logged.missing {crosscheck::logged_shifts [case crosscheck/trim_no_shift.log]} {*no shift4_mv} error
test crosscheck.logged.garbled {crosscheck::logged_shifts [case crosscheck/trim_garbled.log]} {*shift2_mv is '3.62.000', not a number} error

# Shifts within 2 %: 1.9 % passes, 2.1 % above and below fails, and a swapped sign fails
proc agreement {results} {
    return [lmap result $results {lindex $result 4}]
}
set reference {1.0 2.0 4.0 8.0 16.0 -32.0}
test crosscheck.shifts.within {agreement [crosscheck::compare_shifts $reference {1.019 2.0 4.0 8.0 16.0 -32.0}]} {1 1 1 1 1 1}
test crosscheck.shifts.above {agreement [crosscheck::compare_shifts $reference {1.0 2.042 4.0 8.0 16.0 -32.0}]} {1 0 1 1 1 1}
test crosscheck.shifts.below {agreement [crosscheck::compare_shifts $reference {1.0 2.0 4.0 8.0 16.0 -31.32}]} {1 1 1 1 1 0}
test crosscheck.shifts.order {agreement [crosscheck::compare_shifts {1.0 2.042 4.0 8.0 16.0 -32.0} $reference]} {1 0 1 1 1 1}
test crosscheck.shifts.sign {agreement [crosscheck::compare_shifts $reference {1.0 2.0 4.0 8.0 16.0 32.0}]} {1 1 1 1 1 0}
test crosscheck.shifts.double {agreement [crosscheck::compare_shifts $reference {2.0 4.0 8.0 16.0 32.0 -64.0}]} {0 0 0 0 0 0}
test crosscheck.shifts.zero {crosscheck::compare_shifts {0 2 4 8 16 -32} $reference} {bit 0: the trim bench's shift is 0} error
test crosscheck.shifts.short {crosscheck::compare_shifts $reference {1.0 2.0}} {6 and 2 shifts, not 6 and 6} error

# Box TC within 2 ppm/C, in both orders
test crosscheck.tc.within {lindex [crosscheck::compare_tc 47.0 48.9] 3} 1
test crosscheck.tc.above {lindex [crosscheck::compare_tc 47.0 49.1] 3} 0
test crosscheck.tc.below {lindex [crosscheck::compare_tc 47.0 44.9] 3} 0
test crosscheck.tc.order {lindex [crosscheck::compare_tc 49.1 47.0] 3} 0

# The worst TC corner, with the largest value first and last
proc tc_row {where value} {
    return [dict create row tc_box where $where value $value unit ppm/C netlist layout]
}
set other [dict create row line_regulation where {ff_125 vdd=3.0} value 99 unit mV netlist layout]
test crosscheck.worst.first {crosscheck::worst_tc [list [tc_row {ff_27 vdd=3.0} 48.66] [tc_row {tt_27 vdd=3.6} 47.8] $other]} \
    {ff_27 3.0 48.66}
test crosscheck.worst.last {crosscheck::worst_tc [list $other [tc_row {tt_27 vdd=3.6} 47.8] [tc_row {fs_27 vdd=3.6} 48.9]]} \
    {fs_27 3.6 48.9}
test crosscheck.worst.tie {crosscheck::worst_tc [list [tc_row {ss_27 vdd=3.0} 48.0] [tc_row {sf_27 vdd=3.6} 48.0]]} \
    {ss_27 3.0 48.0}
test crosscheck.worst.none {crosscheck::worst_tc [list $other]} {no tc_box row} error
test crosscheck.worst.garbled {crosscheck::worst_tc [list [tc_row {ff_27 at 3.0} 48.0]]} {*is not CORNER vdd=VOLTS} error
test crosscheck.worst.nan {crosscheck::worst_tc [list [tc_row {ff_27 vdd=3.0} nan]]} {*'nan' is not a number} error
test crosscheck.tc_at.hand {crosscheck::tc_at [list [tc_row {tt_27 vdd=3.0} 47.7] [tc_row {tt_27 vdd=3.6} 47.8]] tt_27 3.6} 47.8
test crosscheck.tc_at.missing {crosscheck::tc_at [list [tc_row {tt_27 vdd=3.0} 47.7]] ff_27 3.0} {0 tc_box rows at ff_27 vdd=3.0, not 1} error
test crosscheck.points.code {crosscheck::points build x {{code32 3.3 32 27} {code64 3.3 64 27}}} {code 64 is not one of 0 to 63} error

# CROSSINGS
source tcl/crosscheck/crossings.tcl
set config {[[spec]]
name = "psrr_1k"
figure = "dc.psrr_db_1k"
stretch = true

[[spec]]
name = "line_regulation"
figure = "dc.line_mv"

[[bench]]
name = "dc"
}
test crosscheck.stretch.hand {crosscheck::stretch_rows [list $config {[[spec]]
name = "loop_gain"
stretch = true
}]} {psrr_1k loop_gain}
test crosscheck.stretch.nameless {crosscheck::stretch_rows [list "\[\[spec\]\]\nfigure = \"dc.x\"\n"]} {a \[\[spec\]\] block has no name} error
test crosscheck.missed.hand {crosscheck::missed_rows "row psrr_1k, missed: 37 dB\nrow dc_vref, met: 300 mV\nrow startup_settle, missed: 53 us\n" {psrr_1k}} \
    {startup_settle}
test crosscheck.value_at.hand {crosscheck::value_at [list [tc_row {ss_m40 vdd=3.0} 47.1] [tc_row {ss_m40 vdd=3.6} 47.2]] tc_box {ss_m40 vdd=3.6}} 47.2
test crosscheck.value_at.missing {crosscheck::value_at [list [tc_row {ss_m40 vdd=3.0} 47.1]] tc_box {ss_m40 vdd=3.6}} \
    {0 values of tc_box at 'ss_m40 vdd=3.6', not 1} error
test crosscheck.value_at.twice {crosscheck::value_at [list [tc_row {ss_m40 vdd=3.0} 47.1] [tc_row {ss_m40 vdd=3.0} 47.1]] tc_box {ss_m40 vdd=3.0}} \
    {2 values of tc_box at 'ss_m40 vdd=3.0', not 1} error
