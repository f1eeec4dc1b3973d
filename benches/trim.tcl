# The trim procedure inside one sample: a first run gives the untrimmed output and each bit's own
# shift, the routine picks the code, and a second run reads the trimmed output, the untrimmed one
# at 3.0 and 3.6 V, and repeats the untrimmed point, which must agree to 1 uV so the sample's
# mismatch was the same in both.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {figures pick run} {
    source [file join $root tcl trim $part.tcl]
}
set folder $env(SIGNOFF_DIR)

if {[catch {
    # FIRST RUN
    # The untrimmed output is an op. The codes at 3.3 V, which leave the core where it is, come
    # from one transient after it through code 32, codes 0 and 63 and each bit flipped.
    set codes {32 0 63}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend codes [expr {32 ^ (1 << $bit)}]
    }
    set first [trim::solve_and_step $folder first {{u32 3.3 32}} 3.3 $codes]
    lassign $first v32 c32 v0 v63
    set stepped_flips [lrange $first 4 end]

    # Each bit's shift is taken within the transient and added to the untrimmed op
    set flips [lmap flip $stepped_flips {expr {$v32 + $flip - $c32}}]

    # PICK AND SECOND RUN
    set code [trim::pick $v32 $flips 300.0]
    # The untrimmed output at 3.0 and 3.6 V is read here, where each op's trim inputs follow its
    # supply
    set second [trim::solve $folder second [list [list t3v0 3.0 $code] [list t3v6 3.6 $code] {u32 3.3 32} \
        {u32_3v0 3.0 32} {u32_3v6 3.6 32}]]
    lassign $second t3v0 t3v6 repeat v32_3v0 v32_3v6
    if {abs($repeat - $v32) > 0.001} {
        error "the second run's untrimmed output $repeat mV differs from the first run's $v32 mV by more than 1 uV"
    }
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
