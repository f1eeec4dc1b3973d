# Box temperature coefficient at code 32 at 3.0 and 3.6 V from eight operating points a supply,
# one deck a supply and one op from scratch a point, written apart from the tc bench. The two
# supplies of the tc_box row are read in one run, so the bench takes no supply from its call.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {run figures} {
    source [file join $root tcl crosscheck $part.tcl]
}

set temperatures {-40 -15 0 27 55 85 110 125}
set lines {}
if {[catch {
    foreach vdd {3.0 3.6} {
        set tag [string map {. v} $vdd]
        set points [lmap celsius $temperatures {list t${tag}_[string map {- m} $celsius] $vdd 32 $celsius}]
        set volts [crosscheck::points $env(SIGNOFF_DIR) t$tag $points]
        foreach celsius $temperatures value $volts {
            lappend lines "vref_${tag}_[string map {- m} $celsius]_mv = [format %.5f $value]"
        }
        lappend lines "box_${tag}_ppm = [format %.4f [crosscheck::box_ppm $temperatures $volts]]"
    }
} message]} {
    puts stderr "tcx: $message"
    exit 1
}
puts [join $lines \n]
