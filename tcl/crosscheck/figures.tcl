# Figures of the independent benches from their operating points

namespace eval crosscheck {}

# Each bit's own shift from code 32 in mV, bit 0 first, positive where the flip raises vref
proc crosscheck::shifts {v32 flips} {
    if {[llength $flips] != 6} {
        error "[llength $flips] flipped codes, not 6"
    }
    return [lmap flip $flips {expr {$flip - $v32}}]
}

# Spread of vref over its mean and the temperature span, in ppm/C
proc crosscheck::box_ppm {temperatures volts} {
    if {[llength $temperatures] < 2 || [llength $temperatures] != [llength $volts]} {
        error "[llength $temperatures] temperatures and [llength $volts] outputs"
    }
    set previous -Inf
    foreach celsius $temperatures {
        if {$celsius <= $previous} {
            error "the temperatures do not rise: $temperatures"
        }
        set previous $celsius
    }
    set span [expr {[lindex $temperatures end] - [lindex $temperatures 0]}]
    set mean [expr {[tcl::mathop::+ {*}$volts] / double([llength $volts])}]
    set spread [expr {[tcl::mathfunc::max {*}$volts] - [tcl::mathfunc::min {*}$volts]}]
    return [expr {$spread / $mean / $span * 1e6}]
}
