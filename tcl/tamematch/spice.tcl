# The subcircuit is written from the dict alone, never from the layout, so LVS compares two views.

proc tamematch::port_of {letter} {
    return e[string tolower $letter]
}

proc tamematch::ports {d} {
    variable devices
    if {[dict exists $d primitive] && [dict get $d primitive] eq "trim_tree"} {
        set inputs [expr {1 << [dict get $d levels]}]
        return [concat [lmap i [range 0 [expr {$inputs - 1}]] {string cat t $i}] \
            [lmap k [range 0 [expr {[dict get $d levels] - 1}]] {string cat trim $k}] out vdd vss]
    }
    if {![dict exists $d device]} {
        return [list [rail_of [dict get $d ring]]]
    }
    set groups {}
    if {[dict exists $d pattern]} {
        set groups [lmap g [pattern_groups [dict get $d pattern]] {string tolower $g}]
    }
    set rail [rail_of [dict get $d ring]]
    switch [dict get $devices [dict get $d device] kind] {
        pnp {
            set ports [lmap g $groups {string cat e $g}]
        }
        res {
            set count [dict get $d units]
            if {[dict get $d taps] eq "all"} {
                set ports [lmap i [range 0 $count] {string cat t $i}]
            } else {
                set ports [list a b {*}[lmap j [lsearch -all -inline -not [dict get $d taps] none] {string cat t $j}]]
            }
        }
        cap {
            set ports [concat [lmap g $groups {string cat p $g}] [lmap g $groups {string cat n $g}]]
        }
        mos {
            if {[dict get $d primitive] eq "diffpair_cc"} {
                set ports [concat [lmap g $groups {string cat d $g}] [lmap g $groups {string cat g $g}] s]
            } elseif {[dict get $d primitive] eq "stack"} {
                set ports g
                foreach chain [stack_chains $d] {
                    lappend ports [stack_node $chain 0] [stack_node $chain [llength $chain]]
                }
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

    if {[dict exists $d primitive] && [dict get $d primitive] eq "trim_tree"} {
        lappend lines {*}[tree_instances $d]
    } elseif {[dict exists $d device]} {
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
            res {
                lappend lines {*}[res_instances $d]
            }
            cap {
                set count {}
                foreach unit [placement $d 1 1] {
                    set letter [lindex $unit 0]
                    set x [string tolower $letter]
                    dict incr count $letter
                    set nets [expr {$letter eq "D" ? {vss vss} : [list p$x n$x]}]
                    lappend lines "XC$letter[dict get $count $letter] [join $nets { }] $model\
                        w=[dict get $d unit w] l=[dict get $d unit l]"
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

# Kit pin order d g s b
proc tamematch::mos_instances {d model} {
    set rail [rail_of [dict get $d ring]]
    if {[dict get $d primitive] eq "stack"} {
        return [stack_instances $d $model $rail]
    }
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

# Chains of a stack, each a list of device letters from its source end
proc tamematch::stack_chains {d} {
    return [lmap row [split [dict get $d pattern] /] {split $row {}}]
}

# Net of node k of a chain, counted from its source end: the ends are ports, and the node between
# devices X and Y is nxy
proc tamematch::stack_node {chain k} {
    if {$k == 0} {
        return s[string tolower [lindex $chain 0]]
    }
    if {$k == [llength $chain]} {
        return d[string tolower [lindex $chain end]]
    }
    return n[string tolower [lindex $chain [expr {$k - 1}]][lindex $chain $k]]
}

# Every device is its parallel units side by side, and the devices of a chain run in series
proc tamematch::stack_instances {d model rail} {
    set w [dict get $d unit w]
    set l [dict get $d unit l]
    set lines {}
    foreach chain [stack_chains $d] {
        set k 0
        foreach letter $chain {
            set source [stack_node $chain $k]
            set drain [stack_node $chain [incr k]]
            for {set i 1} {$i <= [dict get $d parallel]} {incr i} {
                lappend lines "XM$letter$i $drain g $source $rail $model w=$w l=$l"
            }
        }
    }
    return $lines
}

proc tamematch::range {from to} {
    set values {}
    for {set i $from} {$i <= $to} {incr i} {
        lappend values $i
    }
    return $values
}

# Kit pin order r0 r1 sub. Units run left to right, dummies first and last.
proc tamematch::res_instances {d} {
    set w [dict get $d unit w]
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set l [dict get $d unit l]
    set count [dict get $d units]
    set lines {}
    set dummy 0
    for {set i 0} {$i < [dict get $d dummies]} {incr i} {
        lappend lines "XRD[incr dummy] vss vss vss $model l=$l"
    }
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "XR$i [res_net $d [expr {$i - 1}]] [res_net $d $i] vss $model l=$l"
    }
    for {set i 0} {$i < [dict get $d dummies]} {incr i} {
        lappend lines "XRD[incr dummy] vss vss vss $model l=$l"
    }
    return $lines
}

# Level k passes input 0 while trim k is low and input 1 while it is high; each input has a
# transmission gate of one nfet and one pfet. Kit pin order d g s b.
proc tamematch::tree_instances {d} {
    set levels [dict get $d levels]
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    set n "w=[dict get $d unit w] l=[dict get $d unit l]"
    set p "w=[dict get $d punit w] l=[dict get $d punit l]"
    set lines {}
    for {set k 0} {$k < $levels} {incr k} {
        lappend lines "XIN$k trimb$k trim$k vss vss $nfet $n"
        lappend lines "XIP$k trimb$k trim$k vdd vdd $pfet $p"
    }
    for {set k 0} {$k < $levels} {incr k} {
        set muxes [expr {1 << ($levels - 1 - $k)}]
        for {set j 0} {$j < $muxes} {incr j} {
            set out [expr {$k == $levels - 1 ? "out" : "l[expr {$k + 1}]_$j"}]
            foreach side {0 1} {
                set input [expr {2 * $j + $side}]
                set in [expr {$k == 0 ? "t$input" : "l${k}_$input"}]
                set on [expr {$side ? "trim$k" : "trimb$k"}]
                set off [expr {$side ? "trimb$k" : "trim$k"}]
                lappend lines "XTN${k}_${input} $out $on $in vss $nfet $n"
                lappend lines "XTP${k}_${input} $out $off $in vdd $pfet $p"
            }
        }
    }
    return $lines
}

# Net of joint j of a resistor string: every joint a pin t<j> with taps all, else the ends a and b,
# the listed joints t<j> and the others j<j>
proc tamematch::res_net {d joint} {
    set taps [dict get $d taps]
    if {$taps eq "all" || $joint in $taps} {
        return t$joint
    }
    if {$joint == 0} {
        return a
    }
    if {$joint == [dict get $d units]} {
        return b
    }
    return j$joint
}
