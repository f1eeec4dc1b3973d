# The subcircuit is written from the dict alone, never from the layout, so LVS compares two views.

proc tamematch::port_of {letter} {
    return e[string tolower $letter]
}

proc tamematch::ports {d} {
    if {![dict exists $d device]} {
        return [list [rail_of [dict get $d ring]]]
    }
    set ports [lmap g [pattern_groups [dict get $d pattern]] {port_of $g}]
    lappend ports vss
    return $ports
}

proc tamematch::rail_of {ring} {
    return [dict get {p vss n vdd} $ring]
}

proc tamematch::spice_text {d source} {
    variable devices
    set name [dict get $d name]
    set lines [list "* $name, written by tcl/tamematch from $source" \
        ".subckt $name [join [ports $d] { }]"]

    if {[dict exists $d device]} {
        set device [dict get $d device]
        set model [dict get $devices $device model]
        switch [dict get $devices $device kind] {
            pnp {
                set count {}
                foreach unit [placement $d 1 1] {
                    set letter [lindex $unit 0]
                    dict incr count $letter
                    set emitter [expr {$letter eq "D" ? "vss" : [port_of $letter]}]
                    lappend lines "XQ$letter[dict get $count $letter] vss vss $emitter $model"
                }
            }
            default {
                return -code error -errorcode {TAMEMATCH build} \
                    "$source: device $device: no generator is built for it yet"
            }
        }
    }

    lappend lines ".ends $name" ""
    return [join $lines \n]
}

proc tamematch::write_spice {d source path} {
    set text [spice_text $d $source]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
