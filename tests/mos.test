# DIFFPAIR_CC AND MIRROR_ROW DICTS
source tcl/check/invariants.tcl
set refused_mos {
    diffpair_three_groups.dict    {*key pattern: 'ABCCBA' holds groups A, B, C; a diffpair_cc takes exactly A and B}
    diffpair_ring_p.dict          {*key ring: 'p' is not accepted for pfet_g5v0d10v5*accepted value is n}
    diffpair_garbled.dict         {*not a dict of key and value pairs*}
    diffpair_under_minimum.dict   {*key unit: w 0.695 is under the minimum for pfet_g5v0d10v5; accepted values are 0.7 um or more}
    diffpair_aab_abb.dict         {*key pattern: the centroids of groups A and B in 'AAB/ABB' differ*}
    diffpair_diode.dict           {*key diode: not accepted in a cell of kind mos*}
    diffpair_too_long.dict        {*key unit: {w 10 l 20.005} is over the maximum for pfet_g5v0d10v5; accepted values are up to w 100.0 and l 20.0 um}
    mirror_two_rows.dict          {*key pattern: 'ABBA/BAAB' has more than one row; a mirror_row takes one row}
    mirror_diode_unknown.dict     {*key diode: 'Z' is not accepted; accepted values are none, A, B, C}
    mirror_cascode_short.dict     {*key cascode: l 0.45 is under the minimum for pfet_g5v0d10v5; accepted values are 0.5 um or more}
    mirror_cascode_off_grid.dict  {*key cascode: l 20.002 is off the 0.005 um grid*}
    mirror_garbled.dict           {*not a dict of key and value pairs*}
    mirror_primitive_unknown.dict {*key primitive: 'mirror' is not accepted for nfet_g5v0d10v5; accepted values are diffpair_cc, mirror_row}
    mos_primitive_missing.dict    {*key primitive: missing*}
    pnp_primitive.dict            {*key primitive: not accepted in a cell of kind pnp*}
}
foreach {file message} $refused_mos {
    test mos.refused.$file [list tamematch::read_dict [case dict/$file]] $message error
}

# GATE AREA FOR EACH GROUP
# Extracted by signoff against the dict's subcircuit, and against the hand figure: the pair's
# 4 units of 10 x 20 um, the mirror's 4 units for each core branch, 2 for the tail and the bias
# and 1 for the output, of 15 x 20 um with cascodes of 15 x 4 um, the load's 4 units of
# 10 x 20 um and the small pair's 4 units of 2 x 1 um.
set hand {
    diffpair_cc   {vdd {da,ga,s 800 db,gb,s 800}}
    diffpair_cc_n {vss {da,ga,s 8 db,gb,s 8}}
    mirror_row    {vdd {cg,da 240 cg,db 240 cg,dc 60 cg,df 120 cg,dt 120 g,sa 1200 g,sb 1200 g,sc 300 g,sf 600 g,st 600}}
    mirror_row_n  {vss {db,g,sb 800 g,sa 800}}
}
dict for {cell expected} $hand {
    lassign $expected rail areas
    test mos.area.$cell.extracted [list tamematch::gate_areas [tamematch::read_netlist build/extracted/$cell.spice] $rail] $areas
    test mos.area.$cell.schematic [list tamematch::gate_areas [tamematch::read_netlist build/spice/$cell.spice] $rail] $areas
}
test mos.area.no_width {tamematch::gate_areas [tamematch::read_netlist [case netlist/mos_no_width.spice]] vdd} {*no number for w} error
test mos.area.dummies_left_out {tamematch::gate_areas [tamematch::read_netlist [case netlist/mos_dummy.spice]] vdd} {da 2}

# CENTROIDS OF THE BUILT CELLS
# make check leaves each cell's .mag and .ext in build/check.
proc built_verdicts {cell invariant} {
    set folder [file join build check $cell]
    lassign [check::judge $cell $folder/$cell.mag $folder/$cell.ext] lines
    return [lsearch -all -inline -glob $lines "* $cell $invariant:*"]
}
foreach cell {diffpair_cc diffpair_cc_n mirror_row mirror_row_n} {
    test mos.centroid.$cell {
        set verdicts [built_verdicts $cell centroid]
        list [llength $verdicts] [llength [lsearch -all -glob $verdicts {pass * error 0.00 grid steps*}]]
    } [expr {$cell eq "mirror_row" ? {2 2} : {1 1}}]
}
