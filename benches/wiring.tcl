set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl wiring report.tcl]

# Like signoff, a missed budget exits 1 and an input that cannot be read exits 2. The report is
# written before the budget is judged.
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh benches/wiring.tcl EXTRACTED_SPICE REPORT"
    exit 2
}
lassign $argv netlist report
if {[catch {
    set figures [wiring::figures $netlist]
    set text [wiring::table $figures]
} message]} {
    puts stderr "wiring: $message"
    exit 2
}
file mkdir [file dirname $report]
set handle [open $report w]
puts -nonewline $handle $text
close $handle
puts -nonewline $text

if {![dict get $figures met]} {
    puts stderr [format "wiring: vref carries %.3f fF with its load, which misses the settle budget of %.0f fF" \
        [dict get $figures vref_loaded] $wiring::budget_ff]
    exit 1
}
