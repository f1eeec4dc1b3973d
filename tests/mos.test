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
    mirror_diode_unknown.dict     {*key diode: 'Z' is not accepted; accepted values are none, A, B, C}
    mirror_cascode_short.dict     {*key cascode: l 0.45 is under the minimum for pfet_g5v0d10v5; accepted values are 0.5 um or more}
    mirror_cascode_off_grid.dict  {*key cascode: l 20.002 is off the 0.005 um grid*}
    mirror_garbled.dict           {*not a dict of key and value pairs*}
    mirror_primitive_unknown.dict {*key primitive: 'mirror' is not accepted for nfet_g5v0d10v5; accepted values are diffpair_cc, mirror_row, stack}
    mos_primitive_missing.dict    {*key primitive: missing*}
    pnp_primitive.dict            {*key primitive: not accepted in a cell of kind pnp*}
}
foreach {file message} $refused_mos {
    test mos.refused.$file [list tamematch::read_dict [case dict/$file]] $message error
}

# A mirror_row may take several rows
test mos.read.mirror_two_rows {dict get [tamematch::read_dict [case dict/mirror_two_rows.dict]] pattern} ABBA/BAAB

# STACK DICTS
set refused_stack {
    stack_dummies.dict          {*key dummies: '1' is not accepted for a stack, whose devices are not matched; accepted value is 0}
    stack_cascode.dict          {*key cascode: not accepted in a cell of kind mos, which takes *, primitive, parallel}
    stack_diode.dict            {*key diode: not accepted in a cell of kind mos, which takes *, primitive, parallel}
    stack_parallel_zero.dict    {*key parallel: '0' is not accepted; accepted values are whole numbers 1 to 4}
    stack_parallel_five.dict    {*key parallel: '5' is not accepted; accepted values are whole numbers 1 to 4}
    stack_parallel_garbled.dict {*key parallel: '2x' is not accepted; accepted values are whole numbers 1 to 4}
    stack_parallel_missing.dict {*key parallel: missing; a cell of kind mos needs *, parallel}
    stack_dummy_letter.dict     {*key pattern: 'ABC/DE' holds D, which names a dummy*}
    stack_letter_twice.dict     {*key pattern: 'ABC/EA' names device A twice; accepted is each letter once}
    stack_wide.dict             {*key parallel: '3' strips of w 10 span 30 um, which leaves diffusion more than 15 um from a tap*}
    stack_ring_p.dict           {*key ring: 'p' is not accepted for pfet_g5v0d10v5*accepted value is n}
    mirror_parallel.dict        {*key parallel: not accepted in a cell of kind mos, which takes *, primitive, diode, cascode}
}
foreach {file message} $refused_stack {
    test mos.refused.$file [list tamematch::read_dict [case dict/$file]] $message error
}

# STACK SUBCIRCUITS
# Each device is its parallel units between its two nodes, in series from the chain's source end
test mos.stack.subcircuit_p {
    tamematch::spice_text {name s device pfet_g5v0d10v5 primitive stack unit {w 0.7 l 20} pattern AB/C
        parallel 2 dummies 0 ring n} x
} {*.subckt s g sa db sc dc vdd
XMA1 nab g sa vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=20
XMA2 nab g sa vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=20
XMB1 db g nab vdd *
XMB2 db g nab vdd *
XMC1 dc g sc vdd *
XMC2 dc g sc vdd *
.ends s*} glob
test mos.stack.subcircuit_n {
    tamematch::spice_text {name s device nfet_g5v0d10v5 primitive stack unit {w 1 l 4} pattern ABC/EF
        parallel 1 dummies 0 ring p} x
} {*.subckt s g sa dc se df vss
XMA1 nab g sa vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
XMB1 nbc g nab vss *
XMC1 dc g nbc vss *
XME1 nef g se vss *
XMF1 df g nef vss *
.ends s*} glob

# STACK BUILT AND SIGNED OFF
# The small stack of tests/cases/stack is built and judged by signoff's drc and lvs alone
set out [file join build tests stack]
lassign [build_into [case stack/stack_small.dict] $out] code output
test mos.stack.built {list $code [regexp {tamematch: built stack_small} $output]} {0 1}
test mos.stack.ports {dict get [tamematch::read_netlist [file join $out spice stack_small.spice]] ports} {g sa dc se de vdd}
set code [catch {exec signoff run [case stack/signoff.toml] --only drc,lvs -j 2 -v --out [file join $out signoff] 2>@1} verdict]
test mos.stack.drc {regexp -line {^\s+pass stack_small: no violation$} $verdict} 1
test mos.stack.lvs {regexp -line {^\s+pass stack_small: 8 devices and 6 ports match$} $verdict} 1
test mos.stack.verdict {list $code [regexp -line {^SIGNOFF PARTIAL stack_small } $verdict]} {0 1}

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
