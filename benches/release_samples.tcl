set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench samples.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh benches/release_samples.tcl RELEASE_LOGS SAMPLES RUN OUT_FOLDER"
    exit 1
}
lassign $argv logs count run out
if {[catch {
    lassign [samples::report $logs {tt_m40 ss_m40} {3.0 3.6} $count 50 90 $run] text missed
} message]} {
    puts stderr "release_samples: $message"
    exit 1
}

file mkdir $out
set handle [open [file join $out report.txt] w]
puts -nonewline $handle $text
close $handle
puts -nonewline $text
exit [expr {$missed > 0}]
