# Each bit's own shift at 3.3 V from code 32 and the six single flips, one deck and one op from
# scratch a code, written apart from the trim bench

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {run figures} {
    source [file join $root tcl crosscheck $part.tcl]
}

if {[catch {
    set celsius $env(SIGNOFF_TEMP)
    set v32 [crosscheck::point $env(SIGNOFF_DIR) code32 3.3 32 $celsius]
    set flips {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set code [expr {32 ^ (1 << $bit)}]
        lappend flips [crosscheck::point $env(SIGNOFF_DIR) code$code 3.3 $code $celsius]
    }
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
