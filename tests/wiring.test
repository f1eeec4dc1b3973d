# WIRING REPORT
source tcl/wiring/report.tcl

# tests/cases/wiring/hand.spice, totals by hand in fF: gate 2 + 3 + 1 + 0.5 + 1.5 = 8 with x at
# 2 + 1.5 = 3.5 over vdd's 3, x 2 + 1.5 + 4 + 0.25 = 7.75, vref 1.2 + 0.3 = 1.5, a 1 + 2 + 3 + 4
# + 0.5 = 10.5 with its partners written smallest first, b 4 + 3 + 2 + 0.5 + 0.5 = 10 with its
# partners written largest first. a less b is 0.5 of a mean of 10.25, 4.878 %.
test wiring.hand.table {wiring::table [wiring::figures [case wiring/hand.spice]]} [join {
    {Wiring capacitance from tests/cases/wiring/hand.spice}
    {}
    {net     wiring fF  largest partners in fF}
    {gate        8.000  x 3.500, vdd 3.000, vss 1.000}
    {x           7.750  vss 4.000, gate 3.500, load 0.250}
    {vref        1.500  vss 1.200, trim0 0.300}
    {a          10.500  p4 4.000, p3 3.000, p2 2.000}
    {b          10.000  q1 4.000, q2 3.000, q3 2.000}
    {}
    {figure                                          value  unit}
    {vref wiring plus the 5 pF load               5001.500  fF}
    {vref settle budget, total under             17000.000  fF}
    {vref margin                                 11998.500  fF}
    {vref settle budget                                met}
    {a less b, of the mean of a and b                4.878  %}
} \n]\n
test wiring.hand.devices_skipped {llength [wiring::read_caps [case wiring/hand.spice]]} 18

# Largest partners in both orders, on a tie and past three
test wiring.partners.rising {wiring::partners {n {p 1.0 q 2.0}} n 3} {{q 2.0} {p 1.0}}
test wiring.partners.falling {wiring::partners {n {q 2.0 p 1.0}} n 3} {{q 2.0} {p 1.0}}
test wiring.partners.tie {wiring::partners {n {m 1.0 k 1.0 z 0.5}} n 2} {{k 1.0} {m 1.0}}
test wiring.partners.three {wiring::partners {n {a 1.0 b 4.0 c 3.0 d 2.0}} n 3} {{b 4.0} {c 3.0} {d 2.0}}
test wiring.couplings.both_orders {wiring::couplings {{C0 n p 1.0} {C1 p n 2.0}}} {n {p 3.0} p {n 3.0}}

# Settle budget 1 fF either side of 17 pF, through the script's exit status
proc wiring_run {name} {
    set folder [file join build tests wiring]
    file mkdir $folder
    set report [file join $folder $name.txt]
    file delete $report
    set code [catch {exec [info nameofexecutable] benches/wiring.tcl [case wiring/$name.spice] $report 2> [file join $folder $name.err]}]
    set status [expr {$code ? [lindex $::errorCode 2] : 0}]
    set handle [open [file join $folder $name.err] r]
    set message [string trim [read $handle]]
    close $handle
    set lines {}
    if {[file exists $report]} {
        set handle [open $report r]
        set lines [lmap line [split [read $handle] \n] {
            expr {[regexp {^vref } $line] ? [regsub -all {\s+} $line { }] : [continue]}
        }]
        close $handle
    }
    return [list $status $message $lines]
}
test wiring.budget.under {wiring_run budget_under} {0 {} {{vref 11999.000 vss 11999.000} {vref wiring plus the 5 pF load 16999.000 fF} {vref settle budget, total under 17000.000 fF} {vref margin 1.000 fF} {vref settle budget met}}}
test wiring.budget.over {wiring_run budget_over} {1 {wiring: vref carries 17001.000 fF with its load, which misses the settle budget of 17000 fF} {{vref 12001.000 vss 12001.000} {vref wiring plus the 5 pF load 17001.000 fF} {vref settle budget, total under 17000.000 fF} {vref margin -1.000 fF} {vref settle budget missed}}}

# Missing or garbled input, which writes no report and exits 2
test wiring.bad.garbled {wiring_run garbled} {2 {wiring: tests/cases/wiring/garbled.spice line 4: cannot parse capacitor 'Cw2 vref vss'} {}}
test wiring.bad.value {wiring_run bad_value} {2 {wiring: tests/cases/wiring/bad_value.spice line 3: capacitor Cw1 has '4.1729e-16x', not a capacitance in farads} {}}
test wiring.bad.missing_net {wiring_run missing_net} {2 {wiring: tests/cases/wiring/missing_net.spice: net b has no capacitor} {}}
test wiring.bad.no_file {wiring_run none} {2 {wiring: tests/cases/wiring/none.spice: cannot read the netlist} {}}
test wiring.bad.negative {wiring::figures [case wiring/negative.spice]} {*capacitor Cw1 has '-1e-15', not a capacitance in farads} error
test wiring.bad.continued {wiring::figures [case wiring/continued.spice]} {*line 4: a capacitor continues on a second line*} error
test wiring.bad.resistor {wiring::figures [case wiring/resistor.spice]} {*line 4: 'R0' is neither a device nor a capacitor} error
test wiring.bad.self {wiring::figures [case wiring/self.spice]} {*capacitor Cw1 joins net a to itself} error
test wiring.bad.folder {wiring::figures [case wiring]} {*: cannot read the netlist} error
