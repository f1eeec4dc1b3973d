# Each bit's own shift at 3.3 V from code 32 and the six single flips, one op from scratch a code,
# written apart from the trim bench

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {run figures} {
    source [file join $root tcl crosscheck $part.tcl]
}

if {[catch {
    set celsius $env(SIGNOFF_TEMP)
    set points [list [list code32 3.3 32 $celsius]]
    for {set bit 0} {$bit < 6} {incr bit} {
        set code [expr {32 ^ (1 << $bit)}]
        lappend points [list code$code 3.3 $code $celsius]
    }
    set values [crosscheck::points $env(SIGNOFF_DIR) codes $points]
    set v32 [lindex $values 0]
    set flips [lrange $values 1 end]
    set shifts [crosscheck::shifts $v32 $flips]
} message]} {
    puts stderr "trimx: $message"
    exit 1
}

puts "code32_mv = [format %.5f $v32]"
set bit 0
foreach shift $shifts {
    puts "shift${bit}_mv = [format %.5f $shift]"
    incr bit
}
