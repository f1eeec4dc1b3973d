# The trim procedure inside one sample, in one ngspice session. A transient at 3.3 V through code
# 32, codes 0 and 63 and each bit flipped gives the untrimmed output as its start op and each
# bit's own shift. The routine then picks the code, and the session goes on to the trimmed output
# and the untrimmed one at 3.0 and 3.6 V.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {figures pick run} {
    source [file join $root tcl trim $part.tcl]
}
set folder $env(SIGNOFF_DIR)

if {[catch {
    set codes {32 0 63}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend codes [expr {32 ^ (1 << $bit)}]
    }
    set follow [list tclsh [file join $root benches trim_follow.tcl]]
    set values [trim::step_and_follow $folder trim 3.3 $codes $follow {code t3v0 t3v6 u32_3v0 u32_3v6}]
    set stepped [lrange $values 0 9]
    lassign [lrange $values 10 end] code t3v0 t3v6 v32_3v0 v32_3v6
    set code [expr {int(round($code))}]
    lassign $stepped v32 c32 v0 v63
    set stepped_flips [lrange $stepped 4 end]
    lassign [trim::shift_error $v0 $v63 $c32 $stepped_flips] weight
} message]} {
    puts stderr "trim: $message"
    exit 1
}

puts "untrimmed_mv = [format %.4f $v32]"
puts "untrimmed_3v0_mv = [format %.4f $v32_3v0]"
puts "untrimmed_3v6_mv = [format %.4f $v32_3v6]"
puts "code = $code"
puts "error_mv = [format %.4f [trim::larger_error [expr {$t3v0 - 300.0}] [expr {$t3v6 - 300.0}]]]"
puts "weight_err_lsb = [format %.4f $weight]"

# Each bit's own shift from code 32 within the transient, for the independent bench to compare
set bit 0
foreach flip $stepped_flips {
    puts "shift${bit}_mv = [format %.5f [expr {$flip - $c32}]]"
    incr bit
}
