# The independent benches at tt_27 and at the worst TC corner of a signoff run, each bit shift
# within 2 % of the trim bench's and each box TC within 2 ppm/C of the tc bench's

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl mc report.tcl]
source [file join $root tcl crosscheck run.tcl]
source [file join $root tcl crosscheck compare.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/crosscheck.tcl SIGNOFF_FOLDER OUT_FOLDER JOBS"
    exit 1
}
lassign $argv run out jobs

if {[catch {
    set rows [mc::read_values [file join $run spec values.csv]]
    lassign [crosscheck::worst_tc $rows] worst_corner worst_vdd worst_value
    set corners [lsort -unique [list tt_27 $worst_corner]]
    file delete -force $out
    file mkdir $out
    set lines [list "Independent benches against signoff run $run, worst TC [format %.3f $worst_value] ppm/C at $worst_corner vdd=$worst_vdd" ""]
    lappend lines [format "%-8s %-8s %-12s %12s %12s %9s  %s" corner vdd figure signoff independent off agrees]
    set failed 0

    foreach corner $corners {
        # RUNS
        set sim [file join $out $corner]
        set log [file join $out $corner.txt]
        if {[catch {exec signoff sim signoff/bgr300.toml trimx tcx --corner $corner -j $jobs --out $sim \
                > $log 2>@1} message]} {
            error "signoff sim at $corner failed (log in $log): $message"
        }

        # BIT SHIFTS
        set reference [crosscheck::logged_shifts [file join $run spec trim $corner command.log]]
        set independent [crosscheck::logged_shifts [file join $sim spec trimx $corner command.log]]
        foreach result [crosscheck::compare_shifts $reference $independent] {
            lassign $result bit r x off agrees
            lappend lines [format "%-8s %-8s %-12s %12.5f %12.5f %8.3f%%  %s" $corner 3.3 shift${bit}_mv \
                $r $x [expr {100 * $off}] [expr {$agrees ? "yes" : "NO"}]]
            incr failed [expr {!$agrees}]
        }

        # BOX TC
        foreach vdd {3.0 3.6} {
            set independent [crosscheck::logged_figure [file join $sim spec tcx $corner command.log] \
                box_[string map {. v} $vdd]_ppm]
            lassign [crosscheck::compare_tc [crosscheck::tc_at $rows $corner $vdd] $independent] r x off agrees
            lappend lines [format "%-8s %-8s %-12s %12.4f %12.4f %9.4f  %s" $corner $vdd box_ppm $r $x $off \
                [expr {$agrees ? "yes" : "NO"}]]
            incr failed [expr {!$agrees}]
        }
    }
} message]} {
    puts stderr "crosscheck: $message"
    exit 1
}

lappend lines "" "$failed disagreements, bit shifts within 2 % and box TC within 2 ppm/C"
set handle [open [file join $out report.txt] w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
exit [expr {$failed > 0}]
