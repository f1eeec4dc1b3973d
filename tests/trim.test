source tcl/trim/run.tcl

# TRIM FIGURES

# An ideal 64-code line from 270 mV in steps of 0.9 mV, and copies with one code moved
proc line {{moved {}}} {
    set volts {}
    for {set code 0} {$code < 64} {incr code} {
        lappend volts [expr {0.270 + $code * 0.0009}]
    }
    foreach {code shift} $moved {
        lset volts $code [expr {[lindex $volts $code] + $shift * 0.0009}]
    }
    return $volts
}
proc rounded {values} {
    lmap v $values {format %.3f $v}
}

test trim.lsb.line {format %.6f [trim::lsb [line]]} 0.000900
test trim.lsb.short {trim::lsb [lrepeat 64 0.3]} {*code 63 is not above code 0} error
test trim.lsb.count {trim::lsb [lrange [line] 0 62]} {*63 values, not 64} error
test trim.lsb.garbled {trim::lsb [lreplace [line] 5 5 nan?]} {*'nan?' is not a number} error

test trim.line.ideal {expr {[lindex [trim::line_error [line]] 0] < 1e-9}} 1
test trim.line.low {rounded [trim::line_error [line {10 -0.11 20 0.05}]]} {0.110 10.000}
test trim.line.high {rounded [trim::line_error [line {10 0.05 20 0.11}]]} {0.110 20.000}

test trim.shifts.ideal {rounded [trim::bit_shifts [line]]} {1.000 2.000 4.000 8.000 16.000 -32.000}
test trim.weight.ideal {expr {[lindex [trim::weight_error [line]] 0] < 1e-9}} 1
test trim.weight.bit0_past {rounded [trim::weight_error [line {33 0.51}]]} {0.510 0.000}
test trim.weight.worst_first {rounded [trim::weight_error [line {33 0.3 40 0.2}]]} {0.300 0.000}
test trim.weight.worst_last {rounded [trim::weight_error [line {33 0.2 40 0.3}]]} {0.300 3.000}

# A tap short merges codes 32 and 33: bit 0 then shifts by nothing, an error of 1 LSB
test trim.weight.tap_short {rounded [trim::weight_error [line {33 -1}]]} {1.000 0.000}

test trim.dnl.ideal {lmap v [trim::dnl [line]] {expr {abs($v) < 1e-9}}} {1 1}
test trim.dnl.step {rounded [trim::dnl [line {40 0.6}]]} {-0.600 0.600}
test trim.dnl.order {rounded [trim::dnl [line {20 -0.3 40 0.6}]]} {-0.600 0.600}

test trim.read.values {trim::read_values [case spice/values.txt] {lsb v(out)}} {0.0009 0.301}
test trim.read.missing {trim::read_values [case spice/values.txt] {v(t64)}} {*no value for v(t64)} error
test trim.read.garbled {trim::read_values [case spice/values.txt] {bad}} {*bad = 'nan' is not a number} error
test trim.read.no_file {trim::read_values [case spice/none.txt] {lsb}} {*cannot read the simulator output} error

# TRIM ROUTINE
# Outputs of the ideal line at code 32 and with each bit of code 32 flipped
proc flips_of {volts} {
    lmap bit {0 1 2 3 4 5} {lindex $volts [expr {32 ^ (1 << $bit)}]}
}
set ideal [line]
set v32 [lindex $ideal 32]
test trim.pick.exact {trim::pick $v32 [flips_of $ideal] [lindex $ideal 45]} 45
test trim.pick.low_end {trim::pick $v32 [flips_of $ideal] 0.1} 0
test trim.pick.high_end {trim::pick $v32 [flips_of $ideal] 0.5} 63
test trim.pick.half_below {trim::pick $v32 [flips_of $ideal] [expr {[lindex $ideal 20] + 0.0004}]} 20
test trim.pick.half_above {trim::pick $v32 [flips_of $ideal] [expr {[lindex $ideal 20] + 0.0005}]} 21
test trim.pick.garbled {trim::pick $v32 {a b c d e f} 0.3} {*'a' is not a number} error
test trim.pick.short_list {trim::pick $v32 {1 2 3} 0.3} {*3 values, not 6} error

# The start op at 301 mV and a transient whose code 32 reads 0.5 mV lower, with binary shifts of
# 1 mV. Code 31 flips every bit for -1 mV. With code 32 of the transient at 301 mV instead, the
# shifts read 0.5 mV less each and code 32 stays nearest.
set stepped {301.0 300.5 268.5 331.5 301.5 302.5 304.5 308.5 316.5 268.5}
test trim.points.code {lindex [trim::pick_points $stepped 300.0] 0} 31
test trim.points.list {lindex [trim::pick_points $stepped 300.0] 1} \
    {{t3v0 3.0 31} {t3v6 3.6 31} {u32_3v0 3.0 32} {u32_3v6 3.6 32}}
test trim.points.offset_used {lindex [trim::pick_points [lreplace $stepped 1 1 301.0] 300.0] 0} 32
test trim.points.short {trim::pick_points [lrange $stepped 0 8] 300.0} {*9 values, not 10} error
test trim.points.garbled {trim::pick_points [lreplace $stepped 3 3 nan] 300.0} {*'nan' is not a number} error
test trim.op_lines.code_64 {trim::op_lines {{u64 3.3 64}}} {point u64: code 64 is not one of 0 to 63} error

# Weights from codes 0, 63, 32 and the flips, as the trim bench measures them
test trim.shift.ideal {expr {[lindex [trim::shift_error [lindex $ideal 0] [lindex $ideal 63] $v32 [flips_of $ideal]] 0] < 1e-9}} 1
test trim.shift.bit3_past {
    set moved [line {40 0.51}]
    rounded [trim::shift_error [lindex $moved 0] [lindex $moved 63] [lindex $moved 32] [flips_of $moved]]
} {0.510 3.000}
test trim.shift.zero_span {trim::shift_error 0.3 0.3 0.3 {0.3 0.3 0.3 0.3 0.3 0.3}} {*code 63 is not above code 0} error

test trim.larger.low_first {trim::larger_error -0.8 0.5} -0.8
test trim.larger.high_first {trim::larger_error 0.5 -0.8} -0.8
test trim.larger.garbled {trim::larger_error x 0.5} {*'x' is not a number} error
