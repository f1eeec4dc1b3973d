# Called by the trim bench's deck inside its ngspice session with the values file and the path of
# the control script to write

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {figures pick run} {
    source [file join $root tcl trim $part.tcl]
}

if {[catch {
    if {[llength $argv] != 2} {
        error "usage: tclsh benches/trim_follow.tcl VALUES SCRIPT"
    }
    lassign $argv values script
    set stepped [trim::read_values $values {start p0 p1 p2 p3 p4 p5 p6 p7 p8}]
    lassign [trim::pick_points $stepped 300.0] code points
    trim::write_follow $script code $code $points
} message]} {
    puts stderr "trim_follow: $message"
    exit 1
}
