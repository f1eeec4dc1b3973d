# All 64 codes at 3.3 V in one run, and the smallest and largest step less one LSB of the span

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {figures run} {
    source [file join $root tcl trim $part.tcl]
}

if {[catch {
    lassign [trim::dnl [trim::sweep_codes $env(SIGNOFF_DIR) codes 3.3]] low high
} message]} {
    puts stderr "trimdnl: $message"
    exit 1
}
puts "min_lsb = [format %.4f $low]"
puts "max_lsb = [format %.4f $high]"
