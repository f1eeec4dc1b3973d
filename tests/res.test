# RES_STRING AND MIM DICTS
set refused_res {
    res_width.dict    {*key unit: w 1.0 is not a width of res_high_po; accepted values are 0.35, 0.69, 1.41, 2.85, 5.73}
    res_short.dict    {*key unit: l 0.45 is under the minimum for res_high_po; accepted values are 0.5 um or more}
    res_units.dict    {*key units: '1001' is not accepted; accepted values are whole numbers 1 to 1000}
    res_taps.dict     {*key taps: 'some' is not accepted; accepted values are all, none or a list of joints 1 to 3}
    res_garbled.dict  {*not a dict of key and value pairs*}
    res_tap_end.dict  {*key taps: '2 4' is not accepted; accepted values are all, none or a list of joints 1 to 3}
    res_pattern.dict  {*key pattern: not accepted in a cell of kind res*}
    res_ring_n.dict   {*key ring: 'n' is not accepted for res_high_po*accepted value is p}
    res_rows_garbled.dict {*key rows: '2.5' is not accepted; accepted values for 4 units are 1, 2, 4}
    res_rows_zero.dict    {*key rows: '0' is not accepted; accepted values for 4 units are 1, 2, 4}
    res_rows_more.dict    {*key rows: '5' is not accepted for 4 units, since every row needs a unit; accepted values are 1, 2, 4}
    res_rows_empty.dict   {*key rows: '3' is not accepted for 10 units, which fill 2 rows of 5 unit places and leave 1 with no unit; accepted values are 1, 2, 4, 10}
    res_rows_clash.dict   {*key rows: '2' is not accepted with taps 'all', since the pins of joints 1 and 9 would share a metal2 column*}
    res_pitch_under.dict  {*key pitch: '1.285' is not accepted; accepted values are multiples of 0.005 um from 1.290, the unit's w and 0.6 um}
    res_pitch_garbled.dict {*key pitch: '2.2um' is not accepted; accepted values are multiples of 0.005 um from 1.290*}
    res_pitch_offgrid.dict {*key pitch: '2.201' is not accepted; accepted values are multiples of 0.005 um from 1.290*}
    cap_small.dict    {*key unit: w 1.995 is under the minimum for cap_mim_m3_1; accepted values are 2.0 um or more}
    cap_large.dict    {*key unit: {w 30.005 l 10} is over the maximum for cap_mim_m3_1*}
    cap_groups.dict   {*key pattern: 'AB/BA' with 0 dummies is not accepted for cap_mim_m3_1*}
    cap_garbled.dict  {*not a dict of key and value pairs*}
}
foreach {file message} $refused_res {
    test res.refused.$file [list tamematch::read_dict [case dict/$file]] $message error
}

# PITCH
# The least pitch is accepted, and string_trim's 2.2 um pitch puts 67 places, its 63 units and
# four dummies, 2 x 1.0 + 67 x 2.2 - (2.2 - 0.69) = 147.89 um inside the ring
test res.pitch.least {dict get [tamematch::read_dict [case dict/res_pitch_least.dict]] pitch} 1.29
test res.pitch.trim {
    format %.2f [dict get [tamematch::res_frame [tamematch::read_dict cells/string_trim.dict]] inner_right]
} 147.89

# UNIT RESISTANCE BY HAND
# The kit's res_high_po has one head of 345.83 ohm um over (weff + 0.1558) and a body of
# 325 ohm a square over (l + 0.247) by weff, with weff = w - 0.001 at the typical corner and the
# body's tnom of 30 C. For w 0.69 and l 2.7 that is 409.4 + 1390.1 = 1799.5 ohm. The extracted unit
# between t0 and t1 of string_trim must read within 1 % of it at 27 C, which a missing head
# (-23 %) or a factor of 2 fails.
set weff [expr {0.69 - 0.001}]
set hand [expr {345.8312 / ($weff + 0.1558) + 325.0 * (2.7 + 0.247) / $weff}]
test res.unit.hand {format %.1f $hand} 1799.5
test res.unit.extracted {
    set unit [lindex [trim::read_values [spice_run string_unit tt] unit] 0]
    expr {abs($unit / $hand - 1.0) < 0.01}
} 1

# TRIM TREE DICTS
set refused_tree {
    tree_lengths.dict   {*key punit: l 0.6 differs from the nfet's l 0.5; accepted is the same l for both}
    tree_levels.dict    {*key levels: '7' is not accepted; accepted values are whole numbers 1 to 6}
    tree_primitive.dict {*key primitive: 'tree' is not accepted in a cell with no device; accepted value is trim_tree}
    tree_punit.dict     {*key punit: w 0.695 is under the minimum for pfet_g5v0d10v5; accepted values are 0.7 um or more}
}
foreach {file message} $refused_tree {
    test res.refused.$file [list tamematch::read_dict [case dict/$file]] $message error
}

# A tap list brings out only its joints
test res.taps.listed {
    tamematch::spice_text {name r device res_high_po unit {w 0.69 l 2.7} units 3 taps {2} dummies 0 ring p} x
} {*.subckt r a b t2 vss*XR1 a j1 vss*XR2 j1 t2 vss*XR3 t2 b vss*} glob

# FOLDED STRINGS
# Rows of an odd number of unit places, the smallest that holds a row's share
test res.places {lmap {units rows} {344 1 344 8 224 6 56 2 12 2} {tamematch::res_places $units $rows}} {344 43 39 29 7}

# The rows of a string leave its netlist as it is
test res.fold.netlist {
    set d [tamematch::read_dict [case res/fold_4.dict]]
    string equal [tamematch::spice_text $d x] [tamematch::spice_text [dict remove $d rows] x]
} 1

# Each case is built into a folder of its own, held to its size by hand and to the edges its pins
# leave by, then judged by signoff's DRC and LVS in one run. The ring is C (w + 0.6) + 3.94 um wide
# and R (l + 4.16) + (R - 1) 0.21 + 4.54 um high for C columns and R rows, and each edge that a pin
# leaves by adds 1.0 um. fold_3 and fold_5 end their last row with dummies, fold_4 has taps in its
# inner rows, and fold_5's b leaves downward across four rows.
set folded {
    fold_1 {18.13 13.4}  {a bottom t4 bottom b top}
    fold_2 {15.55 20.47} {a bottom b top}
    fold_3 {12.97 27.54} {a bottom b top}
    fold_4 {12.97 34.61} {a bottom t5 bottom t7 bottom t13 top b top}
    fold_5 {22.03 52.18} {a bottom b bottom}
}
set scratch [file join build tests res]
file delete -force $scratch

# Each metal2 pin of a saved cell with the edge it reaches, in the order drawn
proc pin_edges {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set edges {}
    foreach {- y0 net} [regexp -all -inline -line {^flabel metal2 \S+ (\S+) \S+ \S+ .* (\S+)$} $text] {
        lappend edges $net [expr {$y0 < 0 ? "bottom" : "top"}]
    }
    return $edges
}

foreach {cell size edges} $folded {
    set out [file join $scratch $cell]
    lassign [build_into [case res/$cell.dict] $out] code output
    test res.fold.built.$cell {list $code [regexp -line "^tamematch: built $cell\$" $output]} {0 1}
    test res.fold.size.$cell {
        lassign [lef_size [file join $out lef $cell.lef]] w h
        lassign $size hand_w hand_h
        list [near $w $hand_w 0.001] [near $h $hand_h 0.001]
    } {1 1}
    test res.fold.pins.$cell [list pin_edges [file join $out mag $cell.mag]] $edges
}

# rows 1 draws what a dict without the key draws
set plain [file join $scratch plain]
file mkdir [file join $scratch plain_dict]
set handle [open [case res/fold_1.dict] r]
set text [read $handle]
close $handle
set handle [open [file join $scratch plain_dict fold_1.dict] w]
puts -nonewline $handle [regsub -line {^rows .*\n} $text {}]
close $handle
lassign [build_into [file join $scratch plain_dict fold_1.dict] $plain] code output
test res.fold.one_row {
    set views {}
    foreach folder [list [file join $scratch fold_1] $plain] {
        set handle [open [file join $folder mag fold_1.mag] r]
        lappend views [regsub -line {^timestamp .*$} [read $handle] {}]
        close $handle
    }
    list $code [string equal {*}$views]
} {0 1}

# DRC and LVS of the cases. A run that writes no report fails every item.
set run [file join $scratch signoff]
catch {exec signoff run [case res/fold.toml] --only drc,lvs -j 2 --out $run 2>@1} output
package require json

# A cell's item of one check, or its first item that did not pass, named CELL/RULE by signoff
proc signoff_item {run check cell} {
    set handle [open [file join $run report.json] r]
    set report [json::json2dict [read $handle]]
    close $handle
    set found {}
    foreach item [dict get $report checks $check items] {
        set name [dict get $item name]
        if {$name ne $cell && ![string match $cell/* $name]} continue
        set line "[dict get $item status]: [dict get $item text]"
        if {[dict get $item status] ne "pass"} {
            return "$name $line"
        }
        lappend found $line
    }
    if {[llength $found] == 0} {
        return "no $check item for $cell"
    }
    return [lindex $found 0]
}
foreach {cell size edges} $folded {
    test res.fold.drc.$cell [list signoff_item $run drc $cell] {pass: no violation}
    test res.fold.lvs.$cell [list signoff_item $run lvs $cell] {pass: * devices and * ports match} glob
}
