# MONTE CARLO REPORT
source tcl/mc/report.tcl

# tests/cases/mc/values.csv holds four samples written by hand: errors 0.4225, -1.0001 (just past
# the limit), 1.0 (on it) and -0.446, and a corner row of -1.2492 that is no sample
set rows [mc::read_values [case mc/values.csv]]
test mc.sigma.3v0 {mc::sigma $rows untrimmed_sigma_3v0 4} 6.1226355980628595
test mc.sigma.3v6 {mc::sigma $rows untrimmed_sigma_3v6 4} 6.199126282522926
test mc.samples {mc::samples $rows trimmed_error 4} {0.4225 -1.0001 1.0 -0.446}
# tests/cases/mc/logs holds the trim bench's output for the same four samples. The untrimmed
# outputs at 3.0 V, 293.5, 300.2, 301.9 and 308.4 mV, have the sample deviation of the 3.0 V row.
set logs [case mc/logs]
test mc.report.hand {mc::report [case mc/values.csv] $logs 4 "make mc RUNS=4 at commit test"} [join {
    {Trim bench at tt_27 on 4 mismatch samples of the schematic, from signoff sim}
    {Run: make mc RUNS=4 at commit test}
    {}
    {figure                                              value  unit}
    {sigma of trim.untrimmed_3v0_mv                     6.1226  mV}
    {sigma of trim.untrimmed_3v6_mv                     6.1991  mV}
    {mean of trim.untrimmed_mv                        301.0500  mV}
    {sigma of trim.untrimmed_mv                         6.1226  mV}
    {worst trim.error_mv (sample 2)                    -1.0001  mV}
    {samples with trim.error_mv outside +/-1 mV              1  of 4}
    {}
    {Missed samples, trim.error_mv outside +/-1 mV:}
    {  sample 2: -1.0001 mV}
} \n]\n
# tests/cases/mc/inside.csv is values.csv with sample 2 at -0.9999 mV, just inside the limit
test mc.report.none {lrange [split [mc::report [case mc/inside.csv] $logs 4 x] \n] end-2 end} \
    {{Missed samples, trim.error_mv outside +/-1 mV:} {  none} {}}
test mc.report.layout {lindex [split [mc::report [case mc/layout.csv] $logs 4 x] \n] 0} \
    {Trim bench at tt_27 on 4 mismatch samples of the extracted netlist, from signoff sim}
test mc.untrimmed_table {mc::untrimmed_table $logs 4} \
    "sample,untrimmed_mv\n1,293.5500\n2,300.2500\n3,301.9500\n4,308.4500\n"

# Mean and deviation by hand: 1, 2 and 6 have mean 3 and squares 4, 1 and 9 over 2
test mc.mean.hand {mc::mean {1 2 6}} 3.0
test mc.deviation.hand {mc::deviation {1 2 6}} [expr {sqrt(7.0)}]

# Worst and count
test mc.worst.negative_first {mc::worst {-0.7 0.5}} {-0.7 1}
test mc.worst.negative_last {mc::worst {0.5 -0.7}} {-0.7 2}
test mc.worst.positive_last {mc::worst {-0.5 0.7}} {0.7 2}
test mc.outside.edges {mc::outside {1.0 -1.0 1.0001 -1.0001 0.0} -1.0 1.0} 2

# Fields
test mc.fields.quoted {mc::fields {a,"b, c",d}} {a {b, c} d}
test mc.fields.doubled {mc::fields {a,"say ""x""",b}} {a {say "x"} b}

# Missing or garbled input
test mc.bad.garbled_value {mc::report [case mc/garbled_value.csv] $logs 4 x} {*sample 3: 'nan' is not a number} error
test mc.bad.missing_sample {mc::report [case mc/missing_sample.csv] $logs 4 x} {row trimmed_error has no sample 3} error
test mc.bad.more_samples {mc::report [case mc/values.csv] $logs 3 x} {row untrimmed_sigma_3v0 is 'tt_27, sigma of 4 samples', not a sigma of 3 samples} error
test mc.bad.fewer_samples {mc::report [case mc/values.csv] $logs 5 x} {*not a sigma of 5 samples} error
test mc.bad.sigma_count {mc::report [case mc/sigma_count.csv] $logs 4 x} {*sigma of 3 samples', not a sigma of 4 samples} error
test mc.bad.missing_sigma {mc::report [case mc/missing_sigma.csv] $logs 4 x} {0 rows untrimmed_sigma_3v6, not 1} error
test mc.bad.sample_twice {mc::report [case mc/sample_twice.csv] $logs 4 x} {row trimmed_error has sample 2 twice} error
test mc.bad.header {mc::report [case mc/header.csv] $logs 4 x} {*the first line is not row,where,value,unit,netlist} error
test mc.bad.unclosed {mc::report [case mc/unclosed.csv] $logs 4 x} {unclosed quote in *} error
test mc.bad.empty {mc::report [case mc/empty.csv] $logs 4 x} {*the first line is not*} error
test mc.bad.no_file {mc::report [case mc/none.csv] $logs 4 x} {*cannot read the values} error
test mc.bad.runs {mc::report [case mc/values.csv] $logs x x} {RUNS is 'x', not a whole number of 2 or more} error
test mc.bad.mixed_netlists {mc::report [case mc/mixed.csv] $logs 4 x} {the rows come from the netlists layout, schematic, not from one} error

# Sample logs missing or garbled
test mc.logs.garbled {mc::report [case mc/values.csv] [case mc/logs_garbled] 4 x} {*sample_3/command.log: untrimmed_mv is 'nan', not a number} error
test mc.logs.twice {mc::report [case mc/values.csv] [case mc/logs_twice] 4 x} {*sample_2/command.log: untrimmed_mv printed twice} error
test mc.logs.stray {mc::report [case mc/values.csv] [case mc/logs_stray] 4 x} {*sample_4/command.log: 'ngspice stopped' is not NAME = VALUE} error
test mc.logs.missing {mc::report [case mc/values.csv] [case mc/logs_missing] 4 x} {*sample_4/command.log: cannot read the bench's output} error
test mc.logs.no_figure {mc::untrimmed_table [case mc/logs_no_figure] 4} {*sample_1/command.log: no untrimmed_mv} error
test mc.logs.other_run {mc::report [case mc/values.csv] [case mc/logs_other_run] 4 x} {the sample logs give a sigma of 5.7216 mV at 3.0 V, and signoff's row 6.1226 mV} error

# The logs' sigma at 3.0 V against signoff's row: 0.092 % above passes, 0.105 % above and below fail
test mc.logs.near {lindex [split [mc::report [case mc/values.csv] [case mc/logs_near] 4 x] \n] 4} \
    {sigma of trim.untrimmed_3v0_mv                     6.1226  mV}
test mc.logs.past_high {mc::report [case mc/values.csv] [case mc/logs_past] 4 x} {*sigma of 6.1291 mV at 3.0 V*} error
test mc.logs.past_low {mc::report [case mc/values.csv] [case mc/logs_past_low] 4 x} {*sigma of 6.1162 mV at 3.0 V*} error

# HISTOGRAM
proc histogram {name} {
    global env
    set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "/usr/bin/python3"}]
    file mkdir build/tests/mc
    set picture build/tests/mc/$name.png
    file delete $picture
    set output [exec $python benches/histogram.py [case mc/$name.csv] $picture "test run" 2>@1]
    set handle [open $picture rb]
    set magic [read $handle 8]
    close $handle
    return [list $output [expr {$magic eq "\x89PNG\r\n\x1a\n"}]]
}

# 293.55, 300.25, 301.95, 308.45 and 301.0, the last on the lower edge of its bin
test mc.histogram.hand {lindex [histogram untrimmed] 1} 1
test mc.histogram.counts {
    lmap line [split [lindex [histogram untrimmed] 0] \n] {
        expr {[string match {*: 0} $line] ? [continue] : $line}
    }
} {{293.0 to 294.0 mV: 1} {300.0 to 301.0 mV: 1} {301.0 to 302.0 mV: 2} {308.0 to 309.0 mV: 1}}
test mc.histogram.bins {llength [split [lindex [histogram untrimmed] 0] \n]} 16
test mc.histogram.inf {histogram untrimmed_inf} {*sample 3: 'inf' is not a number*} error
test mc.histogram.garbled {histogram untrimmed_garbled} {*sample 3: '30x.1' is not a number*} error
test mc.histogram.order {histogram untrimmed_order} {*line 3 is sample '3', not 2*} error
test mc.histogram.header {histogram untrimmed_header} {*the first line is not sample,untrimmed_mv*} error
test mc.histogram.one {histogram untrimmed_one} {*1 samples, fewer than 2*} error
test mc.histogram.fields {histogram untrimmed_fields} {*line 3 has 3 fields, not 2*} error
test mc.histogram.no_file {histogram none} {*No such file*} error
