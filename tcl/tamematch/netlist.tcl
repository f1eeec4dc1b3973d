# Reads one flat subcircuit as Magic or our SPICE writer gives it. Any line it does not know is an error.
proc tamematch::read_netlist {path} {
    if {![file readable $path]} {
        return -code error -errorcode {TAMEMATCH netlist} "$path: cannot read the netlist"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set name {}
    set ports {}
    set instances {}
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set where "$path:$number"
        if {![string is list $line]} {
            return -code error -errorcode {TAMEMATCH netlist} "$where: unparsed line '$line'"
        }
        set words [split [regsub -all {\s+} $line " "] " "]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$name ne "" || [llength $words] < 2} {
                return -code error -errorcode {TAMEMATCH netlist} "$where: unexpected .subckt"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
        } elseif {$first eq ".ends"} {
            if {$name eq "" || $ended} {
                return -code error -errorcode {TAMEMATCH netlist} "$where: unexpected .ends"
            }
            set ended 1
        } elseif {[string match x* $first] && $name ne "" && !$ended} {
            set nodes {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } elseif {[dict size $params] > 0} {
                    return -code error -errorcode {TAMEMATCH netlist} "$where: node after a parameter in '$line'"
                } else {
                    lappend nodes $word
                }
            }
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            if {$model eq "" || [llength $nodes] == 0} {
                return -code error -errorcode {TAMEMATCH netlist} "$where: instance with no nodes or model"
            }
            lappend instances [list [lindex $words 0] $nodes $model $params]
        } elseif {[regexp {^[cr]} $first] && $name ne "" && !$ended && [llength $words] == 4} {
            continue
        } else {
            return -code error -errorcode {TAMEMATCH netlist} "$where: unparsed line '$line'"
        }
    }
    if {$name eq "" || !$ended} {
        return -code error -errorcode {TAMEMATCH netlist} "$path: no complete .subckt"
    }
    return [dict create name $name ports $ports instances $instances]
}

# Sorts the PNP instances of a netlist into active units by emitter net, tied-off dummies and faults
proc tamematch::pnp_census {netlist model rail} {
    set active {}
    set dummies 0
    set faults {}
    set others 0
    foreach instance [dict get $netlist instances] {
        lassign $instance name nodes kind
        if {$kind ne $model} {
            incr others
            continue
        }
        if {[llength $nodes] != 3} {
            lappend faults "$name has [llength $nodes] terminals"
            continue
        }
        lassign $nodes collector base emitter
        if {$collector ne $rail || $base ne $rail} {
            lappend faults "$name has collector $collector and base $base, not $rail"
        } elseif {$emitter eq $rail} {
            incr dummies
        } else {
            dict incr active $emitter
        }
    }
    return [dict create active $active dummies $dummies faults $faults others $others]
}

# Differences between a census and the units a cell should hold, empty when it holds them
proc tamematch::census_misses {census active dummies} {
    set misses {}
    set found [dict get $census active]
    foreach net [lsort -unique [concat [dict keys $active] [dict keys $found]]] {
        set want [expr {[dict exists $active $net] ? [dict get $active $net] : 0}]
        set have [expr {[dict exists $found $net] ? [dict get $found $net] : 0}]
        if {$want != $have} {
            lappend misses "$have active units on $net, not $want"
        }
    }
    if {[dict get $census dummies] != $dummies} {
        lappend misses "[dict get $census dummies] tied-off dummies, not $dummies"
    }
    foreach fault [dict get $census faults] {
        lappend misses $fault
    }
    if {[dict get $census others] != 0} {
        lappend misses "[dict get $census others] instances of another model"
    }
    return $misses
}

# Gate area in um2 for each group of MOS devices, a group being the ports other than the rail that a
# device's terminals reach. Tied-off dummies reach no such port and are left out.
proc tamematch::gate_areas {netlist rail} {
    set ports [dict get $netlist ports]
    set areas {}
    foreach instance [dict get $netlist instances] {
        lassign $instance name nodes model params
        if {![string match *fet* $model]} continue
        foreach key {w l} {
            if {![dict exists $params $key] || ![string is double -strict [dict get $params $key]]} {
                return -code error -errorcode {TAMEMATCH netlist} "$name: no number for $key"
            }
        }
        set group [lsort -unique [lmap n $nodes {expr {$n in $ports && $n ne $rail ? $n : [continue]}}]]
        if {[llength $group] == 0} continue
        set key [join $group ,]
        set area [expr {[dict get $params w] * [dict get $params l]}]
        dict set areas $key [expr {([dict exists $areas $key] ? [dict get $areas $key] : 0) + $area}]
    }
    return [lsort -stride 2 -index 0 $areas]
}
