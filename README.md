# tamematch

tamematch is a set of Magic 8.3 Tcl generators for matched layout primitives on the SKY130 thick-oxide devices, and bgr300, a trimmed 300 mV bandgap reference for 3.0 to 3.6 V built only from those primitives. Each primitive is written as a Tcl dict in `cells/`. The generator draws it in Magic and writes its `.mag`, GDS, LEF and a SPICE subcircuit that comes from the dict alone, so LVS compares two independent views.

## Set-up

The project runs on a machine with Magic, netgen, ngspice, KLayout, tclsh, the sky130A kit under `$PDK_ROOT` and the `signoff` command on PATH. The views' tests need xschem and Icarus Verilog, and the plots Debian's matplotlib under /usr/bin/python3. `.ci/run` installs those three from Debian where they are missing.

| Command | What it does |
|---|---|
| `make` | builds every cell in `cells/` into `build/` (`.mag`, GDS, LEF, SPICE), then the bgr300 layout into build/mag/bgr300.mag with its GDS and LEF |
| `make layout` | builds the bgr300 layout alone, from bgr/floorplan.txt by bgr/layout.tcl |
| `make check` | runs the invariant checker on every built cell |
| `make test` | runs `signoff run signoff/bgr300.toml`, `make check`, `make wiring`, `make independent`, `make model`, `make datasheet_check` and our own tests, and fails when any of them fails |
| `make sigma SAMPLES=40` | gives each group of cells its share of the untrimmed sigma of vref at 3.0 V, tt, 27 C and code 32 on seeds 1 to SAMPLES (40 by default), and writes the table to build/sigma/table.txt |
| `make sweeps` | runs the dc, tc and loop benches at every corner from 3.0 to 3.6 V in 0.1 V steps, and the startup bench at every corner at 3.0, 3.3 and 3.6 V on ramps from 1 us to 1 ms, into build/sweeps |
| `make mc RUNS=300` | runs the trim bench through `signoff sim` at tt_27 on RUNS mismatch samples of the extracted netlist (300 by default), JOBS at once (the number of cores by default), and writes build/mc/report.txt and the histogram of the untrimmed output, build/mc/untrimmed.png |
| `make independent` | runs trimx and tcx through `signoff sim` at tt_27 and at the worst TC corner of the last `signoff run`, and holds each bit shift within 2 % of the trim bench's and each box TC within 2 ppm/C of the tc bench's; writes build/independent/report.txt and exits 1 on a disagreement |
| `make release_samples` | runs the release bench through `signoff sim` on the 20 locked samples at tt_m40 and ss_m40 at 3.0 and 3.6 V, writes build/release_samples/report.txt with each point's spread and the largest start at the operating point, and exits 1 when any sample releases outside 50 to 90 % |
| `make crossings` | runs the dc, trim and fast-ramp start-up benches through `signoff sim` at each crossing of doc/crossings.rst, from signoff/crossings.toml, and writes the table to build/crossings/table.rst |
| `make model` | runs the Verilog model's testbench in Icarus Verilog against the trimdnl bench's 64 codes at tt_27 of the last `signoff run`, and exits 1 past 0.1 LSB |
| `make datasheet` | draws the datasheet's plots and writes its specification table into doc/figures from the last `signoff run` and the last `make mc` |
| `make wiring` | extracts the layout with `signoff extract` and writes build/wiring/report.txt, the wiring capacitance of gate, x, vref, a and b with their largest partners, vref against its settle budget and a against b, and exits 1 when vref misses the budget |

`make sigma` runs benches/sigma.tcl, one ngspice run a core at once. For each group it points the group's cells at renamed copies of the kit's device subcircuits, made at run time from the kit's tt_mm section with the mismatch switch fixed on, and runs the operating point with the kit's own switch off. The groups are a table at the top of the bench, one line a group, and a line of `*` takes every cell no other line names. The bench fails unless a pass with every group on copies repeats the kit's own vref on every seed to 1 uV. It also gives the largest residual between the all-on shift from the nominal vref and the sum of the groups' shifts. A residual near the size of a group's shift would mean that a group on copies does not see the draws it sees in the kit's run.

`make mc` reads the sigma rows of the untrimmed output at 3.0 and 3.6 V and the trimmed error of every sample from the spec/values.csv that `signoff sim` leaves, and each sample's untrimmed output from the trim bench's own lines in that sample's run folder. It reports the two sigmas, the mean and sigma of the untrimmed output at 3.3 V, the worst trimmed error, the number of samples outside +/-1 mV and each of them by number, and names the run by its commit. The report refuses a run whose sample logs give a sigma at 3.0 V more than 0.1 % from signoff's row, a missing or garbled sample, and rows from more than one netlist. `signoff sim` exits 1 whenever a row is missed, so the report stands on those files, which must hold every sample, and signoff's own output is kept in build/mc/sim.txt. benches/histogram.py draws the histogram in 1 mV bins with Debian's matplotlib under /usr/bin/python3 (PYTHON), and prints each bin's count to build/mc/histogram.txt.

`signoff` is a tool the project needs. It runs the kit's DRC, LVS through Magic and netgen, extraction and the benches, and compares the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means everything that failed stands in `signoff/pending`.

## Cells

| Cell | Devices | Pattern | Ports |
|---|---|---|---|
| pnp8_cc | sky130_fd_pr__pnp_05v5_W3p40L3p40 | BBB/BAB/BBB with one ring of dummy units, 5 x 5 units at 6.7 um pitch | ea (Q1 emitter), eb (Q2 emitters), vss (bases, collectors, dummies and the P+ ring) |
| ring_p | none | a closed P+ tap ring around a 10 x 10 um opening | vss |
| ring_n | none | a closed thick-oxide N+ tap ring in its own N-well around a 10 x 10 um opening | vdd |
| diffpair_cc | pfet_g5v0d10v5, units of 10 x 20 um | ABBA/BAAB with one ring of dummy units | da, db, ga, gb, s, vdd |
| diffpair_cc_n | nfet_g5v0d10v5, units of 2 x 1 um | ABAB/BABA with one ring of dummy units | da, db, ga, gb, s, vss |
| mirror_row | pfet_g5v0d10v5, units of 15 x 20 um, cascodes of 15 x 4 um | TABBAFCFABBAT with a dummy at each end of both rows, no diode | g, cg, sa, sb, sc, sf, st, da, db, dc, df, dt, vdd |
| mirror_row_n | nfet_g5v0d10v5, units of 10 x 20 um | ABBAABBA with a dummy at each end, diode on A | g, sa, sb, db, vss |
| r1 | res_high_po, units of 0.69 x 2.7 um | 344 units in series with a pin at joint 338 from a, two dummies at each end | a, b, t338, vss |
| r2 | res_high_po, the same unit | 33 units | a, b, vss |
| string_low | res_high_po, the same unit | 301 units | a, b, vss |
| string_trim | res_high_po, the same unit | 63 units with a pin at every joint | t0 to t63, vss |
| degeneration_core | res_high_po, the same unit | 56 units | a, b, vss |
| degeneration_bias | res_high_po, the same unit | 112 units | a, b, vss |
| degeneration_output | res_high_po, the same unit | 224 units | a, b, vss |
| degeneration_load | res_high_po, the same unit | 134 units | a, b, vss |
| degeneration_second | res_high_po, the same unit | 67 units | a, b, vss |
| mim_unit | cap_mim_m3_1, 10 x 10 um | one unit | pa (top plate), na (bottom plate), vss |
| trim_tree | nfet_g5v0d10v5 1 x 0.5 um and pfet_g5v0d10v5 2 x 0.5 um | six levels of transmission gates and six inverters, level k switched by trim k | t0 to t63, trim0 to trim5, out, vdd, vss |
| bias_n | nfet_g5v0d10v5, units of 10 x 20 um | CBAABC with a dummy at each end, diode on A | g, sa, sb, sc, db, dc, vss |
| bias_p | pfet_g5v0d10v5, units of 10 x 20 um | BACAB with a dummy at each end, diode on A | g, sa, sb, sc, db, dc, vdd |
| cs_n | nfet_g5v0d10v5, units of 10 x 5 um | AA with a dummy at each end | g, sa, da, vss |
| comp_p | pfet_g5v0d10v5, units of 16 x 4 um | BABAB with one ring of dummy units | da, db, ga, gb, s, vdd |
| comp_n | nfet_g5v0d10v5, units of 4 x 8 um | ABBA with a dummy at each end, diode on A | g, sa, sb, db, vss |
| startup_p | pfet_g5v0d10v5, units of 0.7 x 20 um | ABIJCEFGHHGFECJIBA with a dummy at each end, groups joined in series outside | g, sa to sj, da to dj (no D), vdd |
| start_inverter | nfet_g5v0d10v5, units of 1 x 1 um | A with a dummy at each end | g, sa, da, vss |
| inject_p | pfet_g5v0d10v5, units of 0.7 x 20 um | ABCEFGHIIHGFECBA with a dummy at each end, groups joined in series outside | g, sa to si, da to di (no D), vdd |
| keep_switch | pfet_g5v0d10v5, units of 2 x 1 um | A with a dummy at each end | g, sa, da, vdd |
| replica_n | nfet_g5v0d10v5, units of 10 x 5 um | AA with a dummy at each end, diode on A | g, sa, vss |
| por_cap | cap_mim_m3_1, 10 x 10 um | five units | pa, na, vss |
| por_diode | nfet_g5v0d10v5, units of 1 x 20 um | A with a dummy at each end, diode on A | g, sa, vss |
| por_inverter_n | nfet_g5v0d10v5, units of 2 x 0.5 um | A with a dummy at each end | g, sa, da, vss |
| por_inverter_p | pfet_g5v0d10v5, units of 2 x 0.5 um | A with a dummy at each end | g, sa, da, vdd |
| por_hold_p | pfet_g5v0d10v5, units of 2 x 0.5 um | BAB with a dummy at each end | g, sa, sb, da, db, vdd |
| por_clamp | nfet_g5v0d10v5, units of 2 x 0.5 um | A with a dummy at each end | g, sa, da, vss |
| cs_bypass | nfet_g5v0d10v5, units of 2 x 0.5 um | A with a dummy at each end | g, sa, da, vss |
| vref_discharge | nfet_g5v0d10v5, units of 1 x 4 um | A with a dummy at each end | g, sa, da, vss |
| mim_comp | cap_mim_m3_1, 10 x 10 um | 30 units | pa, na, vss |

diffpair_cc is the amplifier input pair of bgr300 (800 um2 of gate a side), mirror_row its cascoded core mirror (1,200 um2 for each core branch, 300 um2 for the output, and outputs for the amplifier's tail and the bias) and mirror_row_n the amplifier's first-stage load. diffpair_cc_n shows the pair generator on the other device.

The PNP unit is drawn from Magic's layers to the kit's W3p40L3p40 geometry, and the kit's fixed cell is never read. Neighbouring units share one collector tap stripe, and the outer stripes form the P+ ring. Each group's emitters run on metal2 tracks to a metal3 bus above the ring, one bus a group.

The trim tree selects tap t of the code on trim5 to trim0 onto out. Level 0 sits in one band below the N-well with its 64 inputs on metal2 pins along the bottom edge at a 2.2 um pitch, and levels 1 to 5 sit above as an in-order binary tree. The checker holds the tree and the MIM cells to their ring alone, since they are no matched arrays.

Every resistor is a whole number of one 1.8 kOhm unit, chosen in doc/resistors.rst. A resistor cell is one row of units joined in series at alternate heads, and a joint that is a pin rises on metal2 past the ring. A MIM cell puts its units in parallel under one metal4 top plate over one metal3 bottom plate.

A MOS unit has its channel along x, with its gate contact below the diffusion and its source and drain contacts rising on metal1 to a channel of metal2 tracks above. Each net runs on its tracks to a metal3 trunk beyond the right side of the ring, which carries the pin. Dummies tie every terminal to rail tracks that drop onto the ring. A well tap stripe runs between every two rows, so no diffusion lies more than 15 um from a tap.

## bgr300

bgr/bgr300.spice is the schematic of the reference, built only from the subcircuits of the cells above. Its ports are vdd, vss, vref and trim5 to trim0.

- The core is pnp8_cc with r1 across each branch and r2 in series with Q2.
- mirror_row feeds both core branches, the output string, the amplifier's tail and the bias diode of bias_n, and its cascode gate sits on that diode. Each group's source has its own degeneration resistor, and every one drops 0.2 V.
- The amplifier is diffpair_cc with the load mirror_row_n, then cs_n against bias_p, Miller-compensated by mim_comp. Both load groups and cs_n are degenerated by 0.12 V.
- The start-up comparator comp_p and comp_n, fed by startup_p, drives start_inverter. While the core is off, inject_p feeds branch A, keep_switch lets a keep-alive current into the amplifier's tail, and cs_bypass shorts cs_n's degeneration.
- On a fast supply ramp the power-on hold (por_cap, por_diode, the two inverters, por_hold_p, por_clamp and vref_discharge) holds the mirror gate at vdd and the first stage's output at replica_n, and empties vref.
- The output string string_low and string_trim carries a quarter of a core branch, and trim_tree puts the selected tap on vref.

The start-up compares qb with a joint of R1b near node b, so it holds until Q2 carries most of its running share of branch B. Branch B carries neither the output load nor the injection. doc/bgr300.rst gives the circuit, the layout, its figures on the schematic and after extraction, and what is open.

The released views of bgr300 are committed beside the schematic, and doc/datasheet.rst gives the ports, the specification with each row's figure after extraction, the trim procedure and the plots.

| View | File | Made by | Checked by |
|---|---|---|---|
| LEF | bgr/bgr300.lef | bgr/layout.tcl, `lef write -hide` | signoff's lef and rebuilt checks |
| xschem symbol | bgr/bgr300.sym | drawn | tests/views.test, which netlists it with the kit's xschemrc and compares the call with the schematic's ports |
| Verilog model | bgr/bgr300.v, real ports for Icarus Verilog with -g2012 | written | `make model`, tests/bgr300_tb.v against the trimdnl bench's 64 codes at tt_27 within 0.1 LSB |
| datasheet plots and specification table | doc/figures | `make datasheet`, benches/datasheet.py | `make datasheet_check`, which holds the committed table to the last `signoff run`'s past its first line, which names the run; the plots are not compared |

| Bench | Kind | Figures |
|---|---|---|
| dc | benches/dc.sp | vref_mv, idd_ua, core_ua, cs_margin_mv and load_margin_mv (second-stage headroom), line_mv, psrr_db_1k, noise_uvrms (tap t32 with the tree's thermal noise), noise_vref_uvrms (judged by no row), zout_kohm (output impedance at 1 Hz) |
| tc | benches/tc.sp, operating points 16.5 C apart, each started from the one before | box_ppm over -40 to 125 C at code 32 |
| startup | benches/startup.sp with benches/startup_post.tcl | settle_us, final_mv |
| trim | benches/trim.tcl, two ngspice runs around the routine of tcl/trim/pick.tcl, the first with the supply points as ops and codes 32, 0, 63 and each bit flipped from one transient | untrimmed_mv, untrimmed_3v0_mv, untrimmed_3v6_mv, code, error_mv, weight_err_lsb, and shift0_mv to shift5_mv, each bit's own shift, judged by no row |
| trimdnl | benches/trimdnl.tcl, all 64 codes from one transient with a 40 us hold a code | min_lsb, max_lsb |
| loop | benches/loop.tcl, two ac runs on a copy of the netlist broken at the gate of cs_n (Middlebrook's double injection), with tcl/bench/loop.tcl | pm_deg (least over the unity crossings), gain_db (a minus b to the mirror gate at 0.1 Hz), and ugf_khz, crossings, stage1_db and stage2_db, judged by no row |
| trimx | benches/trimx.tcl with tcl/crosscheck, one deck and one op from scratch for code 32 and for each single flip, sharing no code with the trim bench | code32_mv and shift0_mv to shift5_mv, judged by no row |
| tcx | benches/tcx.tcl with tcl/crosscheck, one deck and one op from scratch at each of -40, -15, 0, 27, 55, 85, 110 and 125 C, at 3.0 and 3.6 V in one run | box_3v0_ppm, box_3v6_ppm and vref at each point, judged by no row |
| release | benches/release.tcl, a closed-loop operating point and a slow transient ramp of the mirror gate, down past the operating point and back up, on a copy of the netlist where a bench source drives net gate, with tcl/bench/release.tcl | release_pct (Q1 current where start, read at startb turned over, falls through half the supply on the way down, in percent of the running Q1 current), engage_pct (where start rises again on the way up, judged by no limit), running_ua, running_start_v (the comparator's output at the operating point, judged by no row) |
| loop_held | benches/loop.tcl held, the loop bench with start held at 1.5 V | the loop bench's figures, judged by no row |
| dip | benches/dip.tcl, a supply dip from the corner's supply to 2.0 V and back after start-up | before_mv, lowest_mv, settle_us after the return, final_mv, judged by no row |

Every row is judged on the netlist that signoff extracts from the layout. signoff/pending lists each row that is missed there, with its figure. The loop gain stands as a stretch row held by a goal, since the pending list takes no new spec rows.

### Layout

bgr/layout.tcl assembles the bgr300 layout in Magic from the built cells. bgr/floorplan.txt is its table, in four parts.

| Entry | Fields | Meaning |
|---|---|---|
| row | name, rail | rows from the bottom of the block up, each on a metal1 strap of its rail |
| cell | instance, row, x, orientation | the left edge of the cell's bounding box in um, N as drawn or FN mirrored left to right |
| net, bus | name, side, pins | each pin as INSTANCE.PIN:up or :down, into the channel above or below its row |
| port | name, pin | a port that rises from its pin to the top edge, labelled on metal3 |

The script gives each net of a channel a metal4 track, joins a net's tracks in several channels on a metal3 column in the margin it names, and takes vdd and vss to the rail spines on the block's right and left edges. It refuses, with one line and nothing written, a floorplan that puts two cells of a row closer than 2 um, names a cell whose .mag is not built, leaves a port of the schematic or a pin of a net without a route, or holds a line it cannot read. doc/bgr300.rst gives the floorplan and its figures after extraction.

## Dicts

| Key | Meaning | Example |
|---|---|---|
| device | pnp_05v5, nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po, cap_mim_m3_1 | pnp_05v5 |
| unit | w and l of one unit in um | {w 3.4 l 3.4} |
| pattern | rows of group letters, top row first, split by /, D for a dummy | BBB/BAB/BBB |
| dummies | rings of dummy units added on every edge | 1 |
| ring | guard-ring type, p, n or none | p |
| name | cell name | pnp8_cc |
| opening | for a ring cell with no device, the inner size in um | {w 10 h 10} |
| primitive | for a MOS device, diffpair_cc or mirror_row | mirror_row |
| diode | for a mirror_row, the group whose drain is tied to the common gate, or none (the default) | A |
| cascode | for a mirror_row, w and l of a cascode row above the main row, or none (the default) | {w 15 l 4} |
| units | for res_high_po, the number of units in series | 344 |
| taps | for res_high_po, all to bring every joint out as a pin, or none | all |

A diffpair_cc holds groups A and B with a common source. A mirror_row is one row with a common gate and its own source and drain pins for each group, so an amplifier can drive the gate and each branch can take degeneration or a cascode.

A bad dict gets one error naming the key and the accepted values, and nothing is written. The check refuses unknown and missing keys, ragged patterns, patterns whose group centroids differ, and sizes off the 5 nm grid or under the kit's minimum. A res_high_po cell takes units and taps in place of a pattern, and a cap_mim_m3_1 cell takes a pattern of A alone with no dummies.

## Files

| Path | Contents |
|---|---|
| tcl/tamematch/ | dict check, placement, SPICE writer, netlist reader, Magic drawing of each kind of cell |
| tcl/build.tcl | the Magic batch script that builds one cell |
| tcl/check/ | the invariant checker |
| tcl/trim/ | trim figures (LSB from the 64-code span, line error, bit weights, DNL), the trim routine and the ngspice runner of the trim benches |
| tcl/bench/ | the settle time and final value of the start-up bench, the loop break and the phase margin of the loop bench, the release points of the release bench |
| tcl/sigma/ | the copies of the kit's devices, the decks and figures of the sigma shares |
| tcl/mc/ | the Monte Carlo report from signoff's values.csv |
| tcl/wiring/ | the wiring capacitance report from the extracted netlist |
| bgr/ | the bgr300 schematic, its floorplan table and the layout script |
| benches/ | ngspice decks and the Tcl command benches |
| cells/ | one dict for each generated cell |
| signoff/ | bgr300.toml, the locked bgr300.limits.toml copied unchanged, and pending |
| tests/ | our own tests (`tclsh tests/run.tcl`, or with test files named to run those alone), each file in a Tcl interpreter of its own; inputs we write in tests/cases/ |
| doc/ | design_review.rst, resistors.rst, bgr300.rst, wiring.rst |
| build/ | everything generated, ignored by git |

## Invariant checker

`make check` runs `tcl/check/check.tcl` in Magic's batch mode on each built cell. It extracts the cell and judges the rectangles of the saved `.mag` and the device records of its `.ext`, never the dict. Devices fall into groups by the nets their terminals reach, and a device whose terminals all share one net is a dummy.

| Invariant | Passes when |
|---|---|
| centroid | the centres of every two active groups lie within one 5 nm grid step |
| dummies | every position on the outer columns, and on the outer rows of an array of more than one row, holds a tied-off device |
| ring | a tap ring encloses every device, and its diffusion reaches through contacts and metal the one label of its rail, vss for a P+ ring and vdd for an N+ ring |

A cell with no device reports the centroid and dummies as not applicable. A cell with device layers but no extracted device fails.

The planted faults are patches in tests/faults/, and `signoff run` plants all of them on every run. unit_off_centroid and ring_segment_deleted are caught by `make check`. pnp_ratio_6, trim_tap_short and no_startup are planted in the bgr300 layout and caught after extraction (doc/bgr300.rst, Planted faults).

The locked limits are copied by `make lock`, which also runs `signoff lock`. CI never copies them.
