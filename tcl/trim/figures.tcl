# Trim figures from the output voltage at each code. The LSB is always the 64-code span, so a
# shorted segment gives a failing figure instead of a division by zero.

namespace eval trim {
    # A finite number as ngspice prints it; nan and inf are refused
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc trim::numbers {values count what} {
    variable number
    if {[llength $values] != $count} {
        error "$what: [llength $values] values, not $count"
    }
    foreach v $values {
        if {![regexp $number $v]} {
            error "$what: '$v' is not a number"
        }
    }
}

proc trim::lsb {volts} {
    numbers $volts 64 "output at each code"
    set span [expr {[lindex $volts 63] - [lindex $volts 0]}]
    if {$span <= 0} {
        error "output at each code: code 63 is not above code 0"
    }
    return [expr {$span / 63.0}]
}

# Largest distance of a code's output from the straight line through codes 0 and 63, in LSB
proc trim::line_error {volts} {
    set lsb [lsb $volts]
    set worst 0.0
    set at 0
    for {set code 0} {$code < 64} {incr code} {
        set error [expr {abs([lindex $volts $code] - [lindex $volts 0] - $code * $lsb) / $lsb}]
        if {$error > $worst} {
            set worst $error
            set at $code
        }
    }
    return [list $worst $at]
}

# Own shift of each bit from code 32, in LSB, bit 0 first
proc trim::bit_shifts {volts} {
    set lsb [lsb $volts]
    set shifts {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set code [expr {32 ^ (1 << $bit)}]
        lappend shifts [expr {([lindex $volts $code] - [lindex $volts 32]) / $lsb}]
    }
    return $shifts
}

# Largest error of a bit's own shift against its binary weight, in LSB, with the bit
proc trim::weight_error {volts} {
    set worst 0.0
    set at 0
    set bit 0
    foreach shift [bit_shifts $volts] {
        set code [expr {32 ^ (1 << $bit)}]
        set error [expr {abs($shift - ($code - 32))}]
        if {$error > $worst} {
            set worst $error
            set at $bit
        }
        incr bit
    }
    return [list $worst $at]
}

# Smallest and largest step between neighbouring codes, less one LSB, in LSB
proc trim::dnl {volts} {
    set lsb [lsb $volts]
    set low Inf
    set high -Inf
    for {set code 1} {$code < 64} {incr code} {
        set step [expr {([lindex $volts $code] - [lindex $volts [expr {$code - 1}]]) / $lsb - 1.0}]
        set low [expr {min($low, $step)}]
        set high [expr {max($high, $step)}]
    }
    return [list $low $high]
}

# Values printed by ngspice as 'name = number', in the order asked; a missing or garbled one fails
proc trim::read_values {path names} {
    variable number
    if {![file readable $path]} {
        error "$path: cannot read the simulator output"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    foreach name $names {
        set pattern "(?n)^[string map {( \\( ) \\) [ \\[ ] \\]} $name]\\s*=\\s*(\\S+)\\s*$"
        if {![regexp $pattern $text -> value]} {
            error "$path: no value for $name"
        }
        if {![regexp $number $value]} {
            error "$path: $name = '$value' is not a number"
        }
        lappend values $value
    }
    return $values
}
