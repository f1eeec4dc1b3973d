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
    cap_small.dict    {*key unit: w 1.995 is under the minimum for cap_mim_m3_1; accepted values are 2.0 um or more}
    cap_large.dict    {*key unit: {w 30.005 l 10} is over the maximum for cap_mim_m3_1*}
    cap_groups.dict   {*key pattern: 'AB/BA' with 0 dummies is not accepted for cap_mim_m3_1*}
    cap_garbled.dict  {*not a dict of key and value pairs*}
}
foreach {file message} $refused_res {
    test res.refused.$file [list tamematch::read_dict [case dict/$file]] $message error
}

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
