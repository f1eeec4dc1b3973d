set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench settle.tcl]

if {[catch {
    set ramp_end [settle::seconds $env(SIGNOFF_RAMP)]
    set wave [settle::read_wave [file join $env(SIGNOFF_DIR) startup.txt]]
    lassign [settle::figures $wave $ramp_end] settle final
} message]} {
    puts stderr "startup: $message"
    exit 1
}
puts "settle_us = [format %.4f [expr {$settle * 1e6}]]"
puts "final_mv = [format %.4f [expr {$final * 1e3}]]"
