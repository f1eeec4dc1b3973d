# INVARIANT CHECKER
# The case cells are drawn and extracted by Magic into build/tests/check, then judged here.
source tcl/check/invariants.tcl

set cases [file join build tests check]
file delete -force $cases
file mkdir $cases
set env(CASES_OUT) $cases
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
test check.cases.drawn {
    catch {exec magic -dnull -noconsole -rcfile $magicrc tests/cases/check/draw.tcl 2>@1} output
    llength [glob -nocomplain $cases/*/*.ext]
} [llength [glob tests/cases/check/*.case]]

# Report line of one invariant for a case cell
proc verdict {name invariant} {
    global cases
    set folder [file join $cases $name]
    lassign [check::judge $name $folder/$name.mag $folder/$name.ext] lines
    foreach line $lines {
        if {[string match "* $name $invariant:*" $line]} {
            return $line
        }
    }
    return "no $invariant line"
}

# CENTROID
test check.centroid.one_step {verdict centroid_one_step centroid} {pass centroid_one_step centroid: error 1.00 grid steps*} glob
test check.centroid.two_steps {verdict centroid_two_steps centroid} {FAIL centroid_two_steps centroid: error 2.00 grid steps, over 1*} glob
test check.centroid.small_group_first {verdict unequal_small_first centroid} {FAIL * error 4.00 grid steps*} glob
test check.centroid.large_group_first {verdict unequal_large_first centroid} {FAIL * error 4.00 grid steps*} glob

# ABBA/BAAB at a 6.7 um pitch, by hand: each group's centre is 1.5 pitches plus half a unit across
# and 0.5 pitches plus half a unit up, 13.400 and 6.700 um.
test check.centroid.hand {verdict abba_baab centroid} {pass abba_baab centroid: error 0.00 grid steps in sky130_fd_pr__pnp_05v5_W3p40L3p40 5.17x5.17 (e? (4) 13.400,6.700, e? (4) 13.400,6.700 um)} glob

# Resistor chains: one pitch is 1.29 um, or 258 grid steps
test check.chains.centred {verdict chains_centred centroid} {pass * error 0.00 grid steps * (a0 (2) 3.280,4.430, b0 (2) 3.280,4.430 um)} glob
test check.chains.offset {verdict chains_offset centroid} {FAIL * error 258.00 grid steps, over 1*} glob
test check.chains.single_first {verdict chains_single_first centroid} {pass * error 0.00 grid steps * (b0 (2) 2.635,4.430, a0 (1) 2.635,4.430 um)} glob
test check.chains.single_last {verdict chains_single_last centroid} {pass * error 0.00 grid steps * (a0 (2) 2.635,4.430, b0 (1) 2.635,4.430 um)} glob

# DUMMIES
test check.dummies.full {verdict dummies_full dummies} {pass dummies_full dummies: 8 dummies on the edges of 3 x 3 in *} glob
foreach edge {top bottom left right} {
    test check.dummies.$edge {verdict dummies_$edge dummies} {FAIL * 7 dummies on the edges of 3 x 3 in *, 1 edge positions empty, 0 active*} glob
}
test check.dummies.corner_active {verdict dummies_corner_active dummies} {FAIL * 0 edge positions empty, 1 active devices on the edge} glob

# A folded resistor string is held to a dummy at both ends of every row, and its length is printed
# as drawn
test check.dummies.fold_rows {verdict fold_rows dummies} {pass fold_rows dummies: 4 dummies on the row ends of 7 x 2 in sky130_fd_pr__res_high_po_0p69 0.69x2.7}
test check.dummies.fold_missing {verdict fold_dummy_missing dummies} {FAIL fold_dummy_missing dummies: 3 dummies on the row ends of 7 x 2 in *, 1 edge positions empty, 0 active*} glob

# RING
test check.ring.closed {verdict ring_closed ring} {pass ring_closed ring: p ring closed around 0 devices, on net vss} glob
test check.ring.abutting {verdict ring_abutting ring} {pass ring_abutting ring: p ring closed*} glob
test check.ring.gap {verdict ring_gap ring} {FAIL ring_gap ring: no closed tap ring*} glob
test check.ring.wrong_rail {verdict ring_wrong_rail ring} {FAIL * on nets {vdd}, not the rail vss} glob
test check.ring.unlabelled {verdict ring_unlabelled ring} {FAIL * on nets {}, not the rail vss} glob
test check.ring.array {verdict dummies_full ring} {pass dummies_full ring: p ring closed around 9 devices, on net vss} glob
test check.ring.fold {verdict fold_rows ring} {pass fold_rows ring: p ring closed around 14 devices, on net vss}

# BAD INPUT
set plain_mag [case check/plain.mag]
set plain_ext [case check/plain.ext]
test check.input.plain {lindex [check::judge plain $plain_mag $plain_ext] 1} 1
test check.input.mag_missing {check::judge x [case check/none.mag] $plain_ext} {*cannot read the file} error
test check.input.ext_missing {check::judge x $plain_mag [case check/none.ext]} {*cannot read the file} error
test check.input.mag_empty {check::judge x [case check/empty.mag] $plain_ext} {*the file is empty} error
test check.input.ext_empty {check::judge x $plain_mag [case check/empty.ext]} {*the file is empty} error
test check.input.mag_garbled {check::judge x [case check/garbled.mag] $plain_ext} {*line 6: garbled line 'rect 0 0 100'} error
test check.input.mag_no_end {check::judge x [case check/no_end.mag] $plain_ext} {*no << end >> line} error
test check.input.ext_garbled {check::judge x $plain_mag [case check/garbled_line.ext]} {*line 4: garbled line*} error
test check.input.ext_device {check::judge x $plain_mag [case check/garbled_device.ext]} {*garbled device*} error

# Device tiles with no extracted device fail, for a matched array and for a ring-only cell alike
test check.input.body_matched {lindex [check::judge x [case check/body_only.mag] $plain_ext] 0} {*FAIL x devices: the layout holds device tiles but the extraction found no device*} glob
test check.input.body_ring_only {lindex [check::judge x [case check/body_only.mag] $plain_ext 0] 0} {*FAIL x devices: the layout holds device tiles but the extraction found no device*} glob

# A cell with no device, through check.tcl as make check runs it
test check.no_device {
    set env(CHECK_CELLS) ring_p
    set env(CHECK_MAG) build/mag
    catch {exec magic -dnull -noconsole -rcfile $magicrc tcl/check/check.tcl 2>@1} output
    unset env(CHECK_CELLS) env(CHECK_MAG)
    lsearch -inline [split $output \n] {n/a ring_p centroid:*}
} {n/a ring_p centroid: the cell holds no device}
