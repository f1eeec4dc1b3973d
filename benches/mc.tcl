set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl mc report.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh benches/mc.tcl SPEC_FOLDER SAMPLES RUN OUT_FOLDER"
    exit 1
}
lassign $argv spec samples run out
if {[catch {
    set logs [file join $spec trim]
    set text [mc::report [file join $spec values.csv] $logs $samples $run]
    set table [mc::untrimmed_table $logs $samples]
} message]} {
    puts stderr "mc: $message"
    exit 1
}

file mkdir $out
foreach {name content} [list report.txt $text untrimmed.csv $table] {
    set handle [open [file join $out $name] w]
    puts -nonewline $handle $content
    close $handle
}
puts -nonewline $text
