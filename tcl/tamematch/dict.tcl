namespace eval tamematch {
    variable grid 0.005

    # DEVICES
    # Each device names its kind, the kit model it extracts as, and its size bounds in um. The
    # kit bins the 5 V MOS models up to l = 20.2 um, and a longer device finds no model. Our MOS
    # unit needs 0.7 um of width for its source and drain contacts, above the kit's 0.42 um.
    variable devices {
        pnp_05v5 {
            kind pnp model sky130_fd_pr__pnp_05v5_W3p40L3p40 sizes {{w 3.4 l 3.4}}
        }
        nfet_g5v0d10v5 {
            kind mos model sky130_fd_pr__nfet_g5v0d10v5 wmin 0.7 lmin 0.5 wmax 100.0 lmax 20.0
        }
        pfet_g5v0d10v5 {
            kind mos model sky130_fd_pr__pfet_g5v0d10v5 wmin 0.7 lmin 0.5 wmax 100.0 lmax 20.0
        }
        res_high_po {
            kind res model sky130_fd_pr__res_high_po widths {0.35 0.69 1.41 2.85 5.73} lmin 0.5
        }
        cap_mim_m3_1 {
            kind cap model sky130_fd_pr__cap_mim_m3_1 wmin 2.0 lmin 2.0 wmax 30.0 lmax 30.0
        }
    }

    # Keys each kind of cell needs, and those it may take
    variable kinds {
        pnp {needed {device unit pattern dummies ring name} optional {}}
        mos {needed {device unit pattern dummies ring name primitive} optional {diode cascode parallel}}
        res {needed {device unit units taps dummies ring name} optional {rows pitch}}
        cap {needed {device unit pattern dummies ring name} optional {}}
        array {needed {device unit pattern dummies ring name} optional {}}
        ring {needed {ring opening name} optional {}}
        tree {needed {primitive levels unit punit ring name} optional {}}
    }
    variable primitives {diffpair_cc mirror_row stack}
    variable rings {p n none}
}

proc tamematch::fail {where key message} {
    return -code error -errorcode [list TAMEMATCH $key] "$where: key $key: $message"
}

proc tamematch::read_dict {path} {
    if {![file readable $path]} {
        return -code error -errorcode {TAMEMATCH file} "$path: cannot read the dict file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Comment lines
    set body {}
    foreach line [split $text \n] {
        if {[string match {#*} [string trimleft $line]]} continue
        append body $line \n
    }

    if {![string is list $body] || [llength $body] % 2 != 0} {
        return -code error -errorcode {TAMEMATCH file} \
            "$path: not a dict of key and value pairs; accepted is a Tcl list of keys and values, with # comment lines"
    }
    set seen {}
    foreach {key value} $body {
        if {[dict exists $seen $key]} {
            fail $path $key "given twice; accepted is one value for each key"
        }
        dict set seen $key $value
    }
    check_dict $seen $path
    return $seen
}

proc tamematch::check_dict {d {where dict}} {
    variable kinds
    variable devices
    variable rings

    set known {}
    dict for {kind keys} $kinds {
        lappend known {*}[dict get $keys needed] {*}[dict get $keys optional]
    }
    set known [lsort -unique $known]
    foreach key [dict keys $d] {
        if {$key ni $known} {
            fail $where $key "unknown key; accepted keys are [join $known {, }]"
        }
    }

    # Kind of cell: a device names its own, a cell with no device is a ring or the trim tree
    if {[dict exists $d device]} {
        set device [dict get $d device]
        set kind array
        if {[dict exists $devices $device]} {
            set kind [dict get $devices $device kind]
        }
    } elseif {[dict exists $d primitive]} {
        set kind tree
    } else {
        set kind ring
    }
    set needed [dict get $kinds $kind needed]
    set optional [dict get $kinds $kind optional]
    if {$kind eq "mos"} {
        set optional [expr {[option $d primitive {}] eq "mirror_row" ? {diode cascode} : {}}]
        if {[option $d primitive {}] eq "stack"} {
            lappend needed parallel
        }
    }
    foreach key $needed {
        if {![dict exists $d $key]} {
            fail $where $key "missing; a cell of kind $kind needs [join $needed {, }]"
        }
    }
    foreach key [dict keys $d] {
        if {$key ni $needed && $key ni $optional} {
            fail $where $key "not accepted in a cell of kind $kind, which takes [join [concat $needed $optional] {, }]"
        }
    }

    set name [dict get $d name]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail $where name "'$name' is not a cell name; accepted are lower-case letters, digits and _, starting with a letter"
    }
    set ring [dict get $d ring]
    if {$ring ni $rings} {
        fail $where ring "'$ring' is not a ring type; accepted values are [join $rings {, }]"
    }

    switch $kind {
        ring {
            if {$ring eq "none"} {
                fail $where ring "'none' is not accepted for a ring cell; accepted values are p, n"
            }
            check_size $where opening [dict get $d opening] {w h} 1.0
            return $kind
        }
        tree {
            check_tree $where $d
            return $kind
        }
    }

    set device [dict get $d device]
    if {![dict exists $devices $device]} {
        fail $where device "'$device' is not accepted; accepted values are [join [dict keys $devices] {, }]"
    }
    check_unit $where $device [dict get $d unit]

    set dummies [dict get $d dummies]
    if {![string is integer -strict $dummies] || $dummies < 0 || $dummies > 4} {
        fail $where dummies "'$dummies' is not accepted; accepted values are whole numbers 0 to 4"
    }
    if {$kind in {pnp res cap} && $ring ne "p"} {
        fail $where ring "'$ring' is not accepted for $device, which sits over the substrate; accepted value is p"
    }

    if {$kind eq "res"} {
        set units [dict get $d units]
        if {![string is integer -strict $units] || $units < 1 || $units > 1000} {
            fail $where units "'$units' is not accepted; accepted values are whole numbers 1 to 1000"
        }
        set taps [dict get $d taps]
        if {$taps ni {all none}} {
            foreach joint $taps {
                if {![string is integer -strict $joint] || $joint < 1 || $joint >= $units} {
                    fail $where taps "'$taps' is not accepted; accepted values are all, none or a list of joints 1 to [expr {$units - 1}]"
                }
            }
        }
        check_pitch $where $d
        check_rows $where $d
        return $kind
    }

    if {$kind ne "mos" || [dict get $d primitive] ne "stack"} {
        check_pattern $where [dict get $d pattern]
    }
    if {$kind eq "cap"} {
        if {[pattern_groups [dict get $d pattern]] ne "A" || [string first D [dict get $d pattern]] >= 0 || $dummies != 0} {
            fail $where pattern "'[dict get $d pattern]' with $dummies dummies is not accepted for $device, whose units all lie in parallel; accepted are patterns of A alone with dummies 0"
        }
    }
    if {$kind eq "mos"} {
        check_mos $where $d
    }
    return $kind
}

# A wider pitch than the least lets a string's taps line up with the inputs of another cell
proc tamematch::check_pitch {where d} {
    if {![dict exists $d pitch]} {
        return
    }
    set pitch [dict get $d pitch]
    set least [expr {[dict get $d unit w] + [dict get $tamematch::res gap]}]
    if {![string is double -strict $pitch] || ![on_grid $pitch] || $pitch < $least - 1e-9} {
        fail $where pitch "'$pitch' is not accepted; accepted values are multiples of 0.005 um from [format %.3f $least], the unit's w and 0.6 um"
    }
}

# A string folds into rows of one odd number of unit places, and every row must hold a unit
proc tamematch::check_rows {where d} {
    set rows [option $d rows 1]
    set units [dict get $d units]
    if {![regexp {^[1-9][0-9]*$} $rows]} {
        fail $where rows "'$rows' is not accepted; accepted values for $units units are [res_rows_accepted $units]"
    }
    if {$rows > $units} {
        fail $where rows "'$rows' is not accepted for $units units, since every row needs a unit; accepted values are [res_rows_accepted $units]"
    }
    set places [res_places $units $rows]
    set filled [expr {($units + $places - 1) / $places}]
    if {$filled < $rows} {
        fail $where rows "'$rows' is not accepted for $units units, which fill $filled rows of $places unit places and leave [expr {$rows - $filled}] with no unit; accepted values are [res_rows_accepted $units]"
    }

    set clash [res_pin_clash [res_pins $d]]
    if {[llength $clash] > 0} {
        lassign $clash a b
        fail $where rows "'$rows' is not accepted with taps '[dict get $d taps]', since the pins of joints [dict get $a joint] and [dict get $b joint] would share a metal2 column; accepted are rows and taps that give each pin a column of its own"
    }
}

proc tamematch::check_mos {where d} {
    variable primitives
    set device [dict get $d device]
    set primitive [dict get $d primitive]
    if {$primitive ni $primitives} {
        fail $where primitive "'$primitive' is not accepted for $device; accepted values are [join $primitives {, }]"
    }
    set body [expr {[string match pfet* $device] ? "n" : "p"}]
    if {[dict get $d ring] ne $body} {
        fail $where ring "'[dict get $d ring]' is not accepted for $device, whose body needs an [string toupper $body]+ tap ring; accepted value is $body"
    }
    if {$primitive eq "stack"} {
        check_stack $where $d
        return
    }
    set groups [pattern_groups [dict get $d pattern]]
    if {$primitive eq "diffpair_cc"} {
        if {$groups ne {A B}} {
            fail $where pattern "'[dict get $d pattern]' holds groups [join $groups {, }]; a diffpair_cc takes exactly A and B"
        }
        return
    }

    if {[dict exists $d diode]} {
        set diode [dict get $d diode]
        if {$diode ne "none" && $diode ni $groups} {
            fail $where diode "'$diode' is not accepted; accepted values are none, [join $groups {, }]"
        }
    }
    if {[dict exists $d cascode] && [dict get $d cascode] ne "none"} {
        if {[catch {check_unit $where $device [dict get $d cascode]} message]} {
            return -code error -errorcode {TAMEMATCH cascode} [string map {"key unit:" "key cascode:"} $message]
        }
    }
}

# Each row of a stack's pattern is one chain of devices in series, from its source end
proc tamematch::check_stack {where d} {
    set pattern [dict get $d pattern]
    if {![regexp {^[A-Z]+(/[A-Z]+)*$} $pattern]} {
        fail $where pattern "'$pattern' is not a stack pattern; accepted are chains of capital device letters split by /, each from its source end"
    }
    if {[string first D $pattern] >= 0} {
        fail $where pattern "'$pattern' holds D, which names a dummy; a stack takes none, so accepted are letters other than D"
    }
    set seen {}
    foreach letter [split [string map {/ {}} $pattern] {}] {
        if {$letter in $seen} {
            fail $where pattern "'$pattern' names device $letter twice; accepted is each letter once"
        }
        lappend seen $letter
    }

    set dummies [dict get $d dummies]
    if {$dummies != 0} {
        fail $where dummies "'$dummies' is not accepted for a stack, whose devices are not matched; accepted value is 0"
    }
    set parallel [dict get $d parallel]
    if {![regexp {^[1-4]$} $parallel]} {
        fail $where parallel "'$parallel' is not accepted; accepted values are whole numbers 1 to 4"
    }

    # A chain's strips have taps only above and below them
    set span [format %g [expr {$parallel * [dict get $d unit w]}]]
    if {$span > 28.0} {
        fail $where parallel "'$parallel' strips of w [dict get $d unit w] span $span um, which leaves diffusion more than 15 um from a tap; accepted is parallel times w up to 28 um"
    }
}

# Value of an optional key, or its default
proc tamematch::option {d key default} {
    if {[dict exists $d $key]} {
        return [dict get $d $key]
    }
    return $default
}

proc tamematch::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# A size dict holding exactly the given keys, each a number on the grid and at least minimum
proc tamematch::check_size {where key value names minimum} {
    if {![string is list $value] || [llength $value] % 2 != 0
            || [lsort [dict keys $value]] ne [lsort $names]} {
        fail $where $key "'$value' is not a size; accepted form is {[join [lmap n $names {string cat $n { NUMBER}}] { }]} in um"
    }
    foreach n $names {
        set v [dict get $value $n]
        if {![string is double -strict $v]} {
            fail $where $key "$n '$v' is not a number in um"
        }
        if {![on_grid $v]} {
            fail $where $key "$n $v is off the 0.005 um grid; accepted values are multiples of 0.005 um"
        }
        if {$v < $minimum} {
            fail $where $key "$n $v is under the minimum; accepted values are $minimum um or more"
        }
    }
}

proc tamematch::check_unit {where device unit} {
    variable devices
    set rule [dict get $devices $device]
    check_size $where unit $unit {w l} 0.0

    set w [dict get $unit w]
    set l [dict get $unit l]
    switch [dict get $rule kind] {
        pnp {
            set ok 0
            foreach size [dict get $rule sizes] {
                if {abs($w - [dict get $size w]) < 1e-9 && abs($l - [dict get $size l]) < 1e-9} {
                    set ok 1
                }
            }
            if {!$ok} {
                fail $where unit "{w $w l $l} is not a size of $device; accepted values are [join [lmap s [dict get $rule sizes] {string cat \{ $s \}}] {, }]"
            }
        }
        res {
            if {[lsearch -real [dict get $rule widths] $w] < 0} {
                fail $where unit "w $w is not a width of $device; accepted values are [join [dict get $rule widths] {, }]"
            }
            if {$l < [dict get $rule lmin]} {
                fail $where unit "l $l is under the minimum for $device; accepted values are [dict get $rule lmin] um or more"
            }
        }
        default {
            if {$w < [dict get $rule wmin]} {
                fail $where unit "w $w is under the minimum for $device; accepted values are [dict get $rule wmin] um or more"
            }
            if {$l < [dict get $rule lmin]} {
                fail $where unit "l $l is under the minimum for $device; accepted values are [dict get $rule lmin] um or more"
            }
            if {[dict exists $rule wmax] && ($w > [dict get $rule wmax] || $l > [dict get $rule lmax])} {
                fail $where unit "{w $w l $l} is over the maximum for $device; accepted values are up to w [dict get $rule wmax] and l [dict get $rule lmax] um"
            }
        }
    }
}

proc tamematch::check_pattern {where pattern} {
    if {![regexp {^[A-Z]+(/[A-Z]+)*$} $pattern]} {
        fail $where pattern "'$pattern' is not a pattern; accepted are rows of capital group letters split by /, with D for a dummy"
    }
    set rows [split $pattern /]
    set width [string length [lindex $rows 0]]
    foreach row $rows {
        if {[string length $row] != $width} {
            fail $where pattern "rows of '$pattern' differ in length; every row must hold $width units"
        }
    }

    set groups [pattern_groups $pattern]
    if {[llength $groups] == 0} {
        fail $where pattern "'$pattern' has no group; accepted patterns hold at least one letter other than D"
    }

    # Exact centroid comparison in whole pitch steps, so no rounding can pass a near miss
    set sums [pattern_sums $pattern]
    lassign [dict get $sums [lindex $groups 0]] n0 x0 y0
    foreach g [lrange $groups 1 end] {
        lassign [dict get $sums $g] n x y
        if {$x * $n0 != $x0 * $n || $y * $n0 != $y0 * $n} {
            set first [lindex $groups 0]
            fail $where pattern "the centroids of groups $first and $g in '$pattern' differ\
                ([format %.3f [expr {double($x0) / $n0}]],[format %.3f [expr {double($y0) / $n0}]] against\
                [format %.3f [expr {double($x) / $n}]],[format %.3f [expr {double($y) / $n}]] pitches); accepted patterns\
                give every group one centroid"
        }
    }
}

# Group letters of a pattern in order, dummies left out
proc tamematch::pattern_groups {pattern} {
    set groups {}
    foreach c [split [string map {/ {}} $pattern] {}] {
        if {$c ne "D" && $c ni $groups} {
            lappend groups $c
        }
    }
    return [lsort $groups]
}

# Per group: unit count and the sums of column and row indices, row 0 at the top
proc tamematch::pattern_sums {pattern} {
    set sums {}
    set r 0
    foreach row [split $pattern /] {
        set c 0
        foreach letter [split $row {}] {
            if {$letter ne "D"} {
                if {![dict exists $sums $letter]} {
                    dict set sums $letter {0 0 0}
                }
                lassign [dict get $sums $letter] n x y
                dict set sums $letter [list [incr n] [incr x $c] [incr y $r]]
            }
            incr c
        }
        incr r
    }
    return $sums
}

proc tamematch::check_tree {where d} {
    if {[dict get $d primitive] ne "trim_tree"} {
        fail $where primitive "'[dict get $d primitive]' is not accepted in a cell with no device; accepted value is trim_tree"
    }
    set levels [dict get $d levels]
    if {![string is integer -strict $levels] || $levels < 1 || $levels > 6} {
        fail $where levels "'$levels' is not accepted; accepted values are whole numbers 1 to 6"
    }
    if {[dict get $d ring] ne "p"} {
        fail $where ring "'[dict get $d ring]' is not accepted for the trim tree; accepted value is p"
    }
    check_unit $where nfet_g5v0d10v5 [dict get $d unit]
    if {[catch {check_unit $where pfet_g5v0d10v5 [dict get $d punit]} message]} {
        return -code error -errorcode {TAMEMATCH punit} [string map {"key unit:" "key punit:"} $message]
    }

    # Each nfet and its pfet share one column of the tree
    if {abs([dict get $d unit l] - [dict get $d punit l]) > 1e-9} {
        fail $where punit "l [dict get $d punit l] differs from the nfet's l [dict get $d unit l]; accepted is the same l for both"
    }
}
