# Box temperature coefficient at code 32 from eight operating points, one deck and one op from
# scratch a temperature, written apart from the tc bench

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {run figures} {
    source [file join $root tcl crosscheck $part.tcl]
}

set temperatures {-40 -15 0 27 55 85 110 125}
if {[catch {
    set volts {}
    foreach celsius $temperatures {
        lappend volts [crosscheck::point $env(SIGNOFF_DIR) t$celsius $env(SIGNOFF_VDD) 32 $celsius]
    }
    set box [crosscheck::box_ppm $temperatures $volts]
} message]} {
    puts stderr "tcx: $message"
    exit 1
}

foreach celsius $temperatures value $volts {
    puts "vref_[string map {- m} $celsius]_mv = [format %.5f $value]"
}
puts "box_ppm = [format %.4f $box]"
