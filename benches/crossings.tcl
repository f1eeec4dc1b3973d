# The crossings table, an rst list-table on stdout, from the runs that `make crossings` leaves in
# a folder: CORNER/dc and CORNER/startup from signoff sim, and their printed output in
# CORNER.dc.txt and CORNER.startup.txt

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl mc report.tcl]
source [file join $root tcl crosscheck crossings.tcl]
source [file join $root tcl views ports.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh benches/crossings.tcl FOLDER CORNERS"
    exit 1
}
lassign $argv folder corners

set columns {
    {dc_vref dc "vref, mV" %.2f}
    {dc_core_current dc "core, uA" %.3f}
    {supply_current_worst dc "Idd, uA" %.2f}
    {line_regulation dc "line, mV" %.3f}
    {startup_settle startup "settle, us" %.1f}
    {startup_not_stuck startup "final, mV" %.2f}
    {untrimmed_accuracy dc "untrimmed, mV" %.2f}
    {trimmed_error_corners dc "trimmed error, mV" %.3f}
}

if {[catch {
    set stretch [crosscheck::stretch_rows [list [views::read_file signoff/bgr300.limits.toml] [views::read_file signoff/bgr300.toml]]]
    set lines [list ".. list-table::" "   :header-rows: 1" "" "   * - Crossing" "     - Supply, V"]
    foreach column $columns {
        lappend lines "     - [lindex $column 2]"
    }
    lappend lines "     - Rows missed"
    foreach corner $corners {
        set rows [dict create \
            dc [mc::read_values [file join $folder $corner dc spec values.csv]] \
            startup [mc::read_values [file join $folder $corner startup spec values.csv]]]
        set missed [lsort -unique [concat \
            [crosscheck::missed_rows [views::read_file [file join $folder $corner.dc.txt]] $stretch] \
            [crosscheck::missed_rows [views::read_file [file join $folder $corner.startup.txt]] $stretch]]]
        foreach vdd {3.0 3.6} {
            lappend lines "   * - $corner" "     - $vdd"
            foreach column $columns {
                lassign $column name bench - format
                set where [expr {$bench eq "startup" ? "$corner ramp=1u vdd=$vdd" : "$corner vdd=$vdd"}]
                lappend lines "     - [format $format [crosscheck::value_at [dict get $rows $bench] $name $where]]"
            }
            lappend lines "     - [expr {[llength $missed] ? [join $missed {, }] : {none}}]"
        }
    }
} message]} {
    puts stderr "crossings: $message"
    exit 1
}
puts [join $lines \n]
