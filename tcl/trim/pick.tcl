# Trim code from the untrimmed output at code 32 and each bit's own shift from it, after the
# thesis (chapter 6, procedure to program the efuses): each code's output is predicted as code 32
# plus the shifts of the bits it flips, and the code whose prediction lies nearest the target wins.

namespace eval trim {}

# flips holds the output with bit k of code 32 inverted, bit 0 first
proc trim::predict {v32 flips code} {
    set value $v32
    for {set bit 0} {$bit < 6} {incr bit} {
        if {(($code ^ 32) >> $bit) & 1} {
            set value [expr {$value + [lindex $flips $bit] - $v32}]
        }
    }
    return $value
}

proc trim::pick {v32 flips target} {
    numbers [list $v32] 1 "untrimmed output"
    numbers $flips 6 "outputs with one bit flipped"
    numbers [list $target] 1 "target"
    set best 32
    set best_error Inf
    for {set code 0} {$code < 64} {incr code} {
        set error [expr {abs([predict $v32 $flips $code] - $target)}]
        if {$error < $best_error} {
            set best $code
            set best_error $error
        }
    }
    return $best
}

# Code and follow-on points of the trim procedure from the start op and the transient through
# codes 32, 0, 63 and each bit flipped. Each bit's shift is taken within the transient and added
# to the start op. The untrimmed output at 3.0 and 3.6 V is read with the trimmed one, where each
# op's trim inputs follow its supply.
proc trim::pick_points {values target} {
    numbers $values 10 "start op and outputs at codes 32, 0, 63 and each bit flipped"
    set v32 [lindex $values 0]
    set c32 [lindex $values 1]
    set flips [lmap flip [lrange $values 4 end] {expr {$v32 + $flip - $c32}}]
    set code [pick $v32 $flips $target]
    return [list $code [list [list t3v0 3.0 $code] [list t3v6 3.6 $code] {u32_3v0 3.0 32} {u32_3v6 3.6 32}]]
}

# Largest error of a bit's own shift against its binary weight, in LSB of the 64-code span, with the bit
proc trim::shift_error {v0 v63 v32 flips} {
    numbers [list $v0 $v63 $v32] 3 "outputs at codes 0, 63 and 32"
    numbers $flips 6 "outputs with one bit flipped"
    set span [expr {$v63 - $v0}]
    if {$span <= 0} {
        error "output at each code: code 63 is not above code 0"
    }
    set lsb [expr {$span / 63.0}]
    set worst 0.0
    set at 0
    for {set bit 0} {$bit < 6} {incr bit} {
        set code [expr {32 ^ (1 << $bit)}]
        set error [expr {abs(([lindex $flips $bit] - $v32) / $lsb - ($code - 32))}]
        if {$error > $worst} {
            set worst $error
            set at $bit
        }
    }
    return [list $worst $at]
}

# Of the trimmed errors at the two supplies, the one of larger size, with its sign
proc trim::larger_error {low high} {
    numbers [list $low $high] 2 "trimmed errors"
    return [expr {abs($high) > abs($low) ? $high : $low}]
}
