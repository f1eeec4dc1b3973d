# The subcircuit is written from the dict alone, never from the layout, so LVS compares two views.

proc tamematch::port_of {letter} {
    return e[string tolower $letter]
}

proc tamematch::ports {d} {
    variable devices
    if {![dict exists $d device]} {
        return [list [rail_of [dict get $d ring]]]
    }
    set groups [lmap g [pattern_groups [dict get $d pattern]] {string tolower $g}]
    set rail [rail_of [dict get $d ring]]
    switch [dict get $devices [dict get $d device] kind] {
        pnp {
            set ports [lmap g $groups {string cat e $g}]
        }
        mos {
            if {[dict get $d primitive] eq "diffpair_cc"} {
                set ports [concat [lmap g $groups {string cat d $g}] [lmap g $groups {string cat g $g}] s]
            } else {
                set ports g
                if {[option $d cascode none] ne "none"} {
                    lappend ports cg
                }
                set diode [string tolower [option $d diode none]]
                lappend ports {*}[lmap g $groups {string cat s $g}]
                lappend ports {*}[lmap g [lsearch -all -inline -not -exact $groups $diode] {string cat d $g}]
            }
        }
        default {
            set ports {}
        }
    }
    lappend ports $rail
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
            mos {
                lappend lines {*}[mos_instances $d $model]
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

# Kit pin order d g s b
proc tamematch::mos_instances {d model} {
    set rail [rail_of [dict get $d ring]]
    set mirror [expr {[dict get $d primitive] eq "mirror_row"}]
    set cascode [option $d cascode none]
    set diode [option $d diode none]
    set size [dict get $d unit]
    set lines {}
    set count {}
    foreach unit [placement $d 1 1] {
        set letter [lindex $unit 0]
        set x [string tolower $letter]
        set rows [list [list $letter $size]]
        if {$mirror && $cascode ne "none"} {
            lappend rows [list ${letter}C $cascode]
        }
        foreach row $rows {
            lassign $row tag unit_size
            dict incr count $tag
            set name "XM$tag[dict get $count $tag]"
            set w [dict get $unit_size w]
            set l [dict get $unit_size l]
            if {$letter eq "D"} {
                set nets [list $rail $rail $rail]
            } elseif {!$mirror} {
                set nets [list d$x g$x s]
            } else {
                set out [expr {$letter eq $diode ? "g" : "d$x"}]
                if {$cascode eq "none"} {
                    set nets [list $out g s$x]
                } elseif {$tag eq $letter} {
                    set nets [list m$x g s$x]
                } else {
                    set nets [list $out cg m$x]
                }
            }
            lappend lines "$name [join $nets { }] $rail $model w=$w l=$l"
        }
    }
    return $lines
}
