# Invariants of a flattened primitive, judged on the rectangles of its saved .mag and the device
# records of its .ext. The generator's dict is never read.

namespace eval check {
    variable step 0.005

    # Conducting classes; a contact type belongs to both layers it joins
    variable classes {
        ptap {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
        ntap {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
        li {locali psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont pdiffc ndiffc
            mvpdiffc mvndiffc polycont viali}
        m1 {metal1 viali via1}
        m2 {metal2 via1 via2}
        m3 {metal3 via2 via3}
        m4 {metal4 via3 via4}
        m5 {metal5 via4}
    }
    variable label_class {locali li metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5}
    variable device_types {nbase pnp nmos pmos mvnmos mvpmos mvnfet mvpfet nfet pfet xhrpoly ppolyres
        xpolyres mimcap}
    variable ring_rail {ptap vss ntap vdd}
    variable ext_keys {timestamp version tech style scale resistclasses parameters port substrate node
        attr equiv merge device fet cap subcap use killnode resist distance abstract}
}

proc check::fail_input {path message} {
    return -code error -errorcode {CHECK input} "$path: $message"
}

proc check::read_lines {path} {
    if {![file readable $path]} {
        fail_input $path "cannot read the file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        fail_input $path "the file is empty"
    }
    return [split $text \n]
}

# READ .MAG
proc check::read_mag {path} {
    set tiles {}
    set labels {}
    set section {}
    set number 0
    set ended 0
    set lines [read_lines $path]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        fail_input $path "line 1 is not 'magic'"
    }
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$ended} {
            fail_input $path "line $number: text after << end >>"
        }
        if {![string is list $line]} {
            fail_input $path "line $number: garbled line '$line'"
        }
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
            }
            continue
        }
        switch -- $first {
            magic - tech - magscale - timestamp - string - port {
                continue
            }
            rect {
                if {[llength $words] != 5 || ![all_integers [lrange $words 1 4]] || $section in {{} labels properties}} {
                    fail_input $path "line $number: garbled line '$line'"
                }
                lassign [lrange $words 1 4] x0 y0 x1 y1
                if {$x1 <= $x0 || $y1 <= $y0} {
                    fail_input $path "line $number: empty rectangle '$line'"
                }
                dict lappend tiles $section [list $x0 $y0 $x1 $y1]
            }
            flabel - rlabel {
                set layer [lindex $words 1]
                set at [expr {$first eq "flabel" && [lindex $words 2] eq "s" ? 3 : 2}]
                set box [lrange $words $at [expr {$at + 3}]]
                if {[llength $words] < $at + 6 || ![all_integers $box]} {
                    fail_input $path "line $number: garbled label '$line'"
                }
                lappend labels [list $layer {*}$box [lindex $words end]]
            }
            use {
                fail_input $path "line $number: the cell holds a subcell, and the check wants a flattened cell"
            }
            default {
                fail_input $path "line $number: garbled line '$line'"
            }
        }
    }
    if {!$ended} {
        fail_input $path "no << end >> line"
    }
    return [dict create tiles $tiles labels $labels]
}

proc check::all_integers {values} {
    foreach v $values {
        if {![string is integer -strict $v]} {
            return 0
        }
    }
    return 1
}

# READ .EXT
proc check::read_ext {path} {
    variable ext_keys
    set devices {}
    set has_tech 0
    set number 0
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set first [lindex [regexp -inline {^\S+} $line] 0]
        if {$first ni $ext_keys} {
            fail_input $path "line $number: garbled line '$line'"
        }
        if {$first eq "tech"} {
            set has_tech 1
        }
        if {$first ne "device"} continue

        set words [regexp -all -inline {\S+} $line]
        lassign $words - kind model x0 y0 x1 y1
        if {![all_integers [list $x0 $y0 $x1 $y1]]} {
            fail_input $path "line $number: garbled device '$line'"
        }
        set names [lmap name [regexp -all -inline {"[^"]*"} $line] {string trim $name \"}]

        # A resistor's second name is its body, which is no terminal
        if {$kind eq "rsubckt"} {
            set names [lreplace $names 1 1]
        }
        set terminals [lsearch -all -inline -not -exact $names None]
        if {[llength $terminals] == 0} {
            fail_input $path "line $number: device with no terminal '$line'"
        }
        lappend devices [dict create model $model x $x0 y $y0 terminals $terminals]
    }
    if {!$has_tech} {
        fail_input $path "no tech line"
    }
    return $devices
}

# GEOMETRY
proc check::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set ox [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set oy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}]
}

proc check::classes_of {type} {
    variable classes
    set found {}
    dict for {class types} $classes {
        if {$type in $types} {
            lappend found $class
        }
    }
    return $found
}

# Tiles as a flat list of {type box} with a spatial index of 1000 units (5 um) a bin
proc check::index_tiles {mag} {
    set flat {}
    set bins {}
    set i 0
    dict for {type boxes} [dict get $mag tiles] {
        foreach box $boxes {
            lappend flat [list $type $box]
            lassign $box x0 y0 x1 y1
            for {set bx [expr {$x0 / 1000}]} {$bx <= $x1 / 1000} {incr bx} {
                for {set by [expr {$y0 / 1000}]} {$by <= $y1 / 1000} {incr by} {
                    dict lappend bins "$bx,$by" $i
                }
            }
            incr i
        }
    }
    return [list $flat $bins]
}

proc check::neighbours {flat bins box} {
    lassign $box x0 y0 x1 y1
    set found {}
    for {set bx [expr {$x0 / 1000}]} {$bx <= $x1 / 1000} {incr bx} {
        for {set by [expr {$y0 / 1000}]} {$by <= $y1 / 1000} {incr by} {
            if {[dict exists $bins "$bx,$by"]} {
                lappend found {*}[dict get $bins "$bx,$by"]
            }
        }
    }
    return [lsort -unique -integer $found]
}

# Tiles reached from the start tiles, through the classes each tile belongs to, or only within one class
proc check::connected {flat bins start {only {}}} {
    set seen {}
    foreach i $start {
        dict set seen $i 1
    }
    set queue $start
    while {[llength $queue] > 0} {
        set i [lindex $queue end]
        set queue [lrange $queue 0 end-1]
        lassign [lindex $flat $i] type box
        set mine [classes_of $type]
        if {$only ne ""} {
            set mine [lsearch -all -inline -exact $mine $only]
        }
        foreach j [neighbours $flat $bins $box] {
            if {[dict exists $seen $j]} continue
            lassign [lindex $flat $j] other obox
            set shared 0
            foreach c [classes_of $other] {
                if {$c in $mine} {
                    set shared 1
                }
            }
            if {$shared && [touch $box $obox]} {
                dict set seen $j 1
                lappend queue $j
            }
        }
    }
    return [dict keys $seen]
}

# Connected pieces of one class
proc check::components {flat bins class} {
    set members {}
    set i 0
    foreach tile $flat {
        if {$class in [classes_of [lindex $tile 0]]} {
            lappend members $i
        }
        incr i
    }
    set done {}
    set pieces {}
    foreach i $members {
        if {[dict exists $done $i]} continue
        set piece [connected $flat $bins [list $i] $class]
        foreach j $piece {
            dict set done $j 1
        }
        lappend pieces $piece
    }
    return $pieces
}

# Points enclosed by the boxes: a flood from outside over a grid compressed to the box edges.
# Returns, for each point, 1 where the flood cannot reach it.
proc check::enclosed {boxes points} {
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    array set covered {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set i0 [lsearch -sorted -integer $xs $x0]
        set i1 [lsearch -sorted -integer $xs $x1]
        set j0 [lsearch -sorted -integer $ys $y0]
        set j1 [lsearch -sorted -integer $ys $y1]
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {
                set covered($i,$j) 1
            }
        }
    }

    array set reached {0,0 1}
    set stack {{0 0}}
    while {[llength $stack] > 0} {
        lassign [lindex $stack end] i j
        set stack [lrange $stack 0 end-1]
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
            if {[info exists reached($a,$b)] || [info exists covered($a,$b)]} continue
            set reached($a,$b) 1
            lappend stack [list $a $b]
        }
    }

    set holes 0
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {![info exists covered($i,$j)] && ![info exists reached($i,$j)]} {
                set holes 1
                break
            }
        }
        if {$holes} break
    }

    set result {}
    foreach point $points {
        lassign $point x y
        set i [lsearch -bisect -integer $xs $x]
        set j [lsearch -bisect -integer $ys $y]
        if {$i < 0 || $j < 0 || $i >= $nx || $j >= $ny} {
            lappend result 0
        } else {
            lappend result [expr {![info exists reached($i,$j)]}]
        }
    }
    return [list $holes $result]
}

# DEVICES
# The centre of each device is the centre of its body tiles around the reference point of its record.
proc check::place_devices {mag devices} {
    variable device_types
    variable step
    set bodies {}
    dict for {type boxes} [dict get $mag tiles] {
        if {$type in $device_types} {
            foreach box $boxes {
                lappend bodies [list $type $box]
            }
        }
    }
    set placed {}
    foreach device $devices {
        set point [list [dict get $device x] [dict get $device y] [expr {[dict get $device x] + 1}] [expr {[dict get $device y] + 1}]]
        set body {}
        foreach tile $bodies {
            lassign $tile type box
            lassign $box x0 y0 x1 y1
            if {$x0 <= [dict get $device x] && [dict get $device x] < $x1 && $y0 <= [dict get $device y] && [dict get $device y] < $y1} {
                set body [list $type $box]
                break
            }
        }
        if {$body eq ""} {
            fail_input device "the record of [dict get $device model] at [dict get $device x] [dict get $device y] lies on no device tile"
        }

        # Grow the body over touching tiles of its type
        lassign $body type box
        set boxes [list $box]
        set grown 1
        while {$grown} {
            set grown 0
            foreach tile $bodies {
                lassign $tile t b
                if {$t ne $type || $b in $boxes} continue
                foreach have $boxes {
                    if {[touch $have $b]} {
                        lappend boxes $b
                        set grown 1
                        break
                    }
                }
            }
        }
        lassign [bbox $boxes] x0 y0 x1 y1
        dict set device cx [expr {($x0 + $x1) / 2.0}]
        dict set device cy [expr {($y0 + $y1) / 2.0}]
        set w [expr {($x1 - $x0) * $step}]
        set l [expr {($y1 - $y0) * $step}]

        # The kit models a res_high_po of length l on a body drawn 0.16 um shorter, which is the
        # length that Magic extracts, so the printed length puts the 0.16 um back
        if {[string match *res_high_po* [dict get $device model]]} {
            set l [expr {$l + 0.16}]
        }
        dict set device array [format "%s %gx%g" [dict get $device model] $w $l]
        lappend placed $device
    }
    return $placed
}

proc check::bbox {boxes} {
    lassign [lindex $boxes 0] x0 y0 x1 y1
    foreach box $boxes {
        lassign $box a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc check::tied_off {device} {
    return [expr {[llength [lsort -unique [dict get $device terminals]]] == 1}]
}

# A group is named by its terminal nets other than the rail
proc check::group_of {device rail} {
    set nets [lsort -unique [dict get $device terminals]]
    set named [lsearch -all -inline -not -exact $nets $rail]
    return [join $named ,]
}

# Resistor units in series form one resistor, so a resistor's group is the chain of units joined
# through nets other than the rail, named by its first net.
proc check::chains {devices rail} {
    set parent {}
    foreach device $devices {
        if {[tied_off $device]} continue
        foreach net [dict get $device terminals] {
            if {$net ne $rail && ![dict exists $parent $net]} {
                dict set parent $net $net
            }
        }
    }
    foreach device $devices {
        if {[tied_off $device]} continue
        set nets [lsearch -all -inline -not -exact [dict get $device terminals] $rail]
        set root [find_root $parent [lindex $nets 0]]
        foreach net [lrange $nets 1 end] {
            dict set parent [find_root $parent $net] $root
        }
    }
    # Labelled nets name a chain before Magic's generated names, which hold a #
    set names {}
    set nets [lsort [dict keys $parent]]
    foreach net [concat [lsearch -all -inline -not -glob $nets *#*] [lsearch -all -inline -glob $nets *#*]] {
        set root [find_root $parent $net]
        if {![dict exists $names $root]} {
            dict set names $root $net
        }
    }
    set chain {}
    foreach net [dict keys $parent] {
        dict set chain $net [dict get $names [find_root $parent $net]]
    }
    return $chain
}

proc check::find_root {parent net} {
    while {[dict get $parent $net] ne $net} {
        set net [dict get $parent $net]
    }
    return $net
}

# CENTROID
# Returns the groups with their unit counts and centres in um, and the largest distance between
# two group centres in grid steps.
proc check::centroid {devices rail} {
    variable step
    set sums {}
    set resistors [string match *res* [dict get [lindex $devices 0] model]]
    if {$resistors} {
        set chain [chains $devices $rail]
    }
    foreach device $devices {
        if {[tied_off $device]} continue
        if {$resistors} {
            set g [dict get $chain [lindex [lsearch -all -inline -not -exact [dict get $device terminals] $rail] 0]]
        } else {
            set g [group_of $device $rail]
        }
        if {![dict exists $sums $g]} {
            dict set sums $g {0 0.0 0.0}
        }
        lassign [dict get $sums $g] n x y
        dict set sums $g [list [incr n] [expr {$x + [dict get $device cx]}] [expr {$y + [dict get $device cy]}]]
    }
    set centres {}
    dict for {g sum} $sums {
        lassign $sum n x y
        dict set centres $g [list $n [expr {$x / $n * $step}] [expr {$y / $n * $step}]]
    }
    set worst 0.0
    set names [dict keys $centres]
    foreach a $names {
        foreach b $names {
            lassign [dict get $centres $a] - ax ay
            lassign [dict get $centres $b] - bx by
            set d [expr {hypot($ax - $bx, $ay - $by) / $step}]
            set worst [expr {max($worst, $d)}]
        }
    }
    return [list $centres $worst]
}

# Devices split into arrays, one for each model and body size
proc check::arrays {devices} {
    set arrays {}
    foreach device $devices {
        dict lappend arrays [dict get $device array] $device
    }
    return $arrays
}

# DUMMIES
# Every lattice position on the outer columns, and on the outer rows of an array of more than one
# row, must hold a tied-off device. Resistor rows stand head to head, so an outer row sees the
# same neighbours along it as an inner row, and only the ends of each row are held.
proc check::dummies {devices} {
    set report {}
    dict for {array members} [arrays $devices] {
        set ends_only [string match *res* [dict get [lindex $members 0] model]]
        set at {}
        foreach device $members {
            dict set at "[dict get $device cx],[dict get $device cy]" $device
        }
        set xs [lsort -real -unique [lmap key [dict keys $at] {lindex [split $key ,] 0}]]
        set ys [lsort -real -unique [lmap key [dict keys $at] {lindex [split $key ,] 1}]]
        set edge {}
        foreach y $ys {
            lappend edge "[lindex $xs 0],$y" "[lindex $xs end],$y"
        }
        if {[llength $ys] > 1 && !$ends_only} {
            foreach x $xs {
                lappend edge "$x,[lindex $ys 0]" "$x,[lindex $ys end]"
            }
        }
        set edge [lsort -unique $edge]
        set count 0
        set missing {}
        set active {}
        foreach key $edge {
            if {![dict exists $at $key]} {
                lappend missing $key
            } elseif {[tied_off [dict get $at $key]]} {
                incr count
            } else {
                lappend active $key
            }
        }
        lappend report [dict create array $array columns [llength $xs] rows [llength $ys] \
            edges [expr {$ends_only ? "row ends" : "edges"}] dummies $count missing $missing active $active]
    }
    return $report
}

# RING
# A ring is a tap piece whose holes enclose every device centre; it must reach one label, the rail
# of its type, through its contacts and metal.
proc check::ring {mag devices} {
    variable ring_rail
    variable label_class
    lassign [index_tiles $mag] flat bins
    set points [lmap d $devices {list [expr {round([dict get $d cx])}] [expr {round([dict get $d cy])}]}]

    set found {}
    foreach class {ptap ntap} {
        foreach piece [components $flat $bins $class] {
            set boxes [lmap i $piece {lindex $flat $i 1}]
            lassign [enclosed $boxes $points] holes inside
            if {!$holes || 0 in $inside} continue
            lappend found [list $class $piece]
        }
    }
    if {[llength $found] == 0} {
        return [dict create closed 0 type {} nets {} rail {}]
    }

    # The outermost ring when several enclose every device
    set best {}
    set best_area -1
    foreach candidate $found {
        lassign $candidate class piece
        lassign [bbox [lmap i $piece {lindex $flat $i 1}]] x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        if {$area > $best_area} {
            set best $candidate
            set best_area $area
        }
    }
    lassign $best class piece

    set net [connected $flat $bins $piece]
    set names {}
    foreach label [dict get $mag labels] {
        lassign $label layer x0 y0 x1 y1 text
        if {![dict exists $label_class $layer]} continue
        set lclass [dict get $label_class $layer]
        foreach i $net {
            lassign [lindex $flat $i] type box
            if {$lclass in [classes_of $type] && [touch $box [list $x0 $y0 $x1 $y1]]} {
                lappend names $text
                break
            }
        }
    }
    return [dict create closed 1 type [string index $class 0] nets [lsort -unique $names] \
        rail [dict get $ring_rail $class]]
}

# JUDGEMENT
# Returns the report lines and the number of misses. A cell that is no matched array, such as a
# capacitor or the trim tree, is held to its ring alone.
proc check::judge {cell mag_path ext_path {matched 1}} {
    variable device_types
    set mag [read_mag $mag_path]
    set devices [place_devices $mag [read_ext $ext_path]]
    set lines {}
    set misses 0

    set has_body 0
    foreach type [dict keys [dict get $mag tiles]] {
        if {$type in $device_types} {
            set has_body 1
        }
    }

    # Ring first, since its rail names the groups
    set ring [ring $mag $devices]
    if {![dict get $ring closed]} {
        lappend lines "FAIL $cell ring: no closed tap ring encloses all [llength $devices] devices"
        incr misses
        set rail vss
    } else {
        set rail [dict get $ring rail]
        set nets [dict get $ring nets]
        if {$nets ne [list $rail]} {
            lappend lines "FAIL $cell ring: [dict get $ring type] ring closed around [llength $devices] devices, on nets {$nets}, not the rail $rail"
            incr misses
        } else {
            lappend lines "pass $cell ring: [dict get $ring type] ring closed around [llength $devices] devices, on net $rail"
        }
    }

    if {[llength $devices] == 0 && $has_body} {
        lappend lines "FAIL $cell devices: the layout holds device tiles but the extraction found no device"
        return [list $lines [incr misses]]
    }

    if {!$matched} {
        lappend lines "n/a $cell centroid: not a matched array"
        lappend lines "n/a $cell dummies: not a matched array"
        return [list $lines $misses]
    }

    if {[llength $devices] == 0} {
        lappend lines "n/a $cell centroid: the cell holds no device"
        lappend lines "n/a $cell dummies: the cell holds no device"
        return [list $lines $misses]
    }

    # One centroid line for each array that holds active devices
    dict for {array members} [arrays $devices] {
        lassign [centroid $members $rail] centres worst
        if {[dict size $centres] == 0} continue
        set text [join [lmap {g c} $centres {
            lassign $c n x y
            format "%s (%d) %.3f,%.3f" $g $n $x $y
        }] {, }]
        if {[dict size $centres] == 1} {
            lappend lines "n/a $cell centroid: one group in $array, so no two centres to compare ($text)"
        } elseif {$worst > 1.0 + 1e-9} {
            lappend lines [format "FAIL %s centroid: error %.2f grid steps, over 1, in %s (%s um)" $cell $worst $array $text]
            incr misses
        } else {
            lappend lines [format "pass %s centroid: error %.2f grid steps in %s (%s um)" $cell $worst $array $text]
        }
    }

    foreach array [dummies $devices] {
        dict with array {
            set summary "$dummies dummies on the $edges of $columns x $rows in $array"
            if {[llength $missing] || [llength $active]} {
                lappend lines "FAIL $cell dummies: $summary, [llength $missing] edge positions empty, [llength $active] active devices on the edge"
                incr misses
            } else {
                lappend lines "pass $cell dummies: $summary"
            }
        }
    }
    return [list $lines $misses]
}
