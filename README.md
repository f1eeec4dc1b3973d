# tamematch

tamematch is a set of Magic 8.3 Tcl generators for matched layout primitives on the SKY130 thick-oxide devices, and bgr300, a trimmed 300 mV bandgap reference for 3.0 to 3.6 V built only from those primitives. Each primitive is written as a Tcl dict in `cells/`. The generator draws it in Magic and writes its `.mag`, GDS, LEF and a SPICE subcircuit that comes from the dict alone, so LVS compares two independent views.

## Set-up

The project runs on a machine with Magic, netgen, ngspice, KLayout, tclsh, the sky130A kit under `$PDK_ROOT` and the `signoff` command on PATH. The views' tests need xschem and Icarus Verilog, and the plots Debian's matplotlib under /usr/bin/python3. `.ci/run` installs those three from Debian where they are missing.

| Command | What it does |
|---|---|
| `make` | builds every cell in `cells/` into `build/` (`.mag`, GDS, LEF, SPICE), then the bgr300 layout into build/mag/bgr300.mag with its GDS and LEF |
| `make cells` | builds every cell in `cells/` and not the bgr300 layout |
| `make build/mag/NAME.mag` | builds the one cell of cells/NAME.dict, described below |
| `make layout` | the same target as `make`, which rebuilds any cell whose dict or generator changed and then lays out bgr300 from bgr/floorplan.txt by bgr/layout.tcl |
| `make check` | builds the cells, then runs the invariant checker on every cell |
| `make extracted` | builds the layout, then extracts every cell and bgr300 with `signoff extract signoff/bgr300.toml`, each into build/extracted/CELL.spice |
| `make unit` | runs `make extracted`, then our own tests, each file in a Tcl interpreter of its own |
| `make test` | runs `signoff run signoff/bgr300.toml`, `make check`, `make wiring`, `make independent`, `make model`, `make datasheet_check` and our own tests, and fails when any of them fails |
| `make sigma SAMPLES=40` | gives each group of cells its share of the untrimmed sigma of vref at 3.0 V, tt, 27 C and code 32 on seeds 1 to SAMPLES (40 by default), and writes the table to build/sigma/table.txt |
| `make sweeps` | runs the dc, tc and loop benches on the schematic at every corner from 3.0 to 3.6 V in 0.1 V steps, and the startup bench on the schematic at every corner at 3.0, 3.3 and 3.6 V on ramps from 1 us to 1 ms, into build/sweeps |
| `make mc RUNS=300` | runs the trim bench through `signoff sim` at tt_27 on RUNS mismatch samples of the extracted netlist (300 by default), JOBS at once (the number of cores by default), and writes build/mc/report.txt and the histogram of the untrimmed output, build/mc/untrimmed.png |
| `make independent` | runs trimx and tcx through `signoff sim` at tt_27 and at the worst TC corner of the last `signoff run`, and holds each bit shift within 2 % of the trim bench's and each box TC within 2 ppm/C of the tc bench's; writes build/independent/report.txt and exits 1 on a disagreement |
| `make release_samples` | runs the release bench through `signoff sim` on the 20 locked samples at tt_m40 and ss_m40 at 3.0 and 3.6 V, writes build/release_samples/report.txt with each point's spread and the largest start at the operating point, and exits 1 when any sample releases outside 50 to 90 % |
| `make crossings` | runs the dc, trim and fast-ramp start-up benches through `signoff sim` on the extracted netlist at 3.0 and 3.6 V, at each crossing of the study *Crossings*, from signoff/crossings.toml, and writes the table to build/crossings/table.rst |
| `make model` | runs the Verilog model's testbench in Icarus Verilog against the trimdnl bench's 64 codes at tt_27 of the last `signoff run`, and exits 1 past 0.1 LSB |
| `make datasheet` | draws the datasheet's plots and writes its specification table into doc/figures from the last `signoff run` and the last `make mc` |
| `make wiring` | extracts the layout with `signoff extract` and writes build/wiring/report.txt, the wiring capacitance of gate, x, vref, a and b with their largest partners, vref against its settle budget and a against b, and exits 1 when vref misses the budget |

`make build/mag/NAME.mag` runs tcl/build.tcl in Magic's batch mode on cells/NAME.dict. It writes four views into build/, each named after the cell.

| View | File |
|---|---|
| Magic layout | build/mag/NAME.mag |
| GDS | build/gds/NAME.gds |
| LEF | build/lef/NAME.lef |
| SPICE subcircuit, written from the dict alone | build/spice/NAME.spice |

Magic's output goes to build/log/NAME.build.txt, and make holds the build good only when that log says `tamematch: built NAME`. A refused dict writes no view, and make prints the last five lines of the log, which end with the refusal.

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
| r1 | res_high_po, units of 0.69 x 2.7 um | 344 units in series in nine rows with a pin at joint 338 from a, two dummies at each end of a row | a, b, t338, vss |
| r2 | res_high_po, the same unit | 33 units in seven rows | a, b, vss |
| string_low | res_high_po, the same unit | 301 units in eight rows | a, b, vss |
| string_trim | res_high_po, the same unit | 63 units in one row at a 2.2 um pitch with a pin at every joint | t0 to t63, vss |
| degeneration_core | res_high_po, the same unit | 56 units in eight rows | a, b, vss |
| degeneration_bias | res_high_po, the same unit | 112 units in eight rows | a, b, vss |
| degeneration_output | res_high_po, the same unit | 224 units in eight rows | a, b, vss |
| degeneration_load | res_high_po, the same unit | 134 units in eight rows | a, b, vss |
| degeneration_second | res_high_po, the same unit | 67 units in eight rows | a, b, vss |
| mim_unit | cap_mim_m3_1, 10 x 10 um | one unit | pa (top plate), na (bottom plate), vss |
| trim_tree | nfet_g5v0d10v5 1 x 0.5 um and pfet_g5v0d10v5 2 x 0.5 um | six levels of transmission gates and six inverters, level k switched by trim k | t0 to t63, trim0 to trim5, out, vdd, vss |
| bias_n | nfet_g5v0d10v5, units of 10 x 20 um | CBAABC with a dummy at each end, diode on A | g, sa, sb, sc, db, dc, vss |
| bias_p | pfet_g5v0d10v5, units of 10 x 20 um | BACAB with a dummy at each end, diode on A | g, sa, sb, sc, db, dc, vdd |
| cs_n | nfet_g5v0d10v5, units of 10 x 5 um | AA with a dummy at each end | g, sa, da, vss |
| comp_p | pfet_g5v0d10v5, units of 16 x 4 um | BABAB with one ring of dummy units | da, db, ga, gb, s, vdd |
| comp_n | nfet_g5v0d10v5, units of 4 x 8 um | ABBA with a dummy at each end, diode on A | g, sa, sb, db, vss |
| startup_p | pfet_g5v0d10v5, units of 0.7 x 20 um | stack ABIJ/C/EFGH, 2 units in parallel | g, sa, dj, sc, dc, se, dh, vdd |
| start_inverter | nfet_g5v0d10v5, units of 1 x 1 um | A with a dummy at each end | g, sa, da, vss |
| inject_p | pfet_g5v0d10v5, units of 0.7 x 20 um | stack ABCEFGHI, 2 units in parallel | g, sa, di, vdd |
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

Every resistor is a whole number of one 1.8 kOhm unit, chosen in *Resistor unit*. We draw a res_high_po cell as a string of equal units in series inside a P+ tap ring on vss. Each unit is a body of the unit's w and l between two contact heads, and neighbouring units join at alternate heads.

- units gives the number of units in the string, from 1 to 1000, and taps the joints that get a pin, as in the table under Dicts.
- dummies, from 0 to 4, puts that many dummy units at each end of a row, tied to the ring at both heads. In a one-row cell they sit at the two ends of the string.
- rows, 1 by default, folds the string into that many rows, stacked bottom to top with 0.21 um between heads, the poly spacing rule. Each row holds the same odd number of unit places, the smallest that holds its share of the units. The string runs left to right in row 0, right to left in row 1 and so on, and a metal1 strap in one column joins the top of each row to the bottom of the next. Every row has its dummies at both ends, and the places left over at the end of the last row are dummies too. We add no dummy rows, because the rows sit head to head and an outer row's bodies see the same neighbours along the row as an inner row's.
- pitch, w + 0.6 um by default, spaces the units further apart along the row. string_trim takes 2.2 um, the trim tree's input pitch, so that each tap runs straight up to its input. Its units then see a wider gap than the other strings' units. Any shift this gives the trim string against string_low and r2 moves the untrimmed output, which the trim takes up, and leaves the steps between taps equal.
- A pin on a top head leaves upward on metal2 past the ring, and a pin on a bottom head leaves downward, crossing any rows on its way. We refuse a rows value that is not a whole number from 1 up, a value above units, one that would leave a row with no unit, and a dict whose pins would meet on metal2.

The netlist and the port order do not depend on rows or pitch. A folded string of about the height of its row neighbours packs far better than one long row, whose ring, clearance and pin reach take half of its height. r1 went from 452.9 x 12.4 um in one row to 59.4 x 69.0 um in nine.

A MIM cell puts its units in parallel under one metal4 top plate over one metal3 bottom plate.

We draw long-channel series stacks, such as the always-on current sources of the start-up, with primitive stack. Each row of the pattern is one chain of devices in series, read from its source end, so ABIJ/C/EFGH gives three chains. The key parallel, a whole number 1 to 4, gives the units in parallel for every device. A chain is parallel strips of diffusion of the unit's w, crossed by one gate of the unit's l for each device. Neighbouring devices share their diffusion, and a metal1 strap joins the strips at every node, so each device's units are in parallel at both of its ends. All gates are one net g. A chain's ends are the ports s and d of its first and last letter, and its inner nodes stay inside the cell. The subcircuit lists g, then each chain's source and drain in the pattern's order, then the rail. A stack takes dummies 0 and no diode or cascode, since its devices are not matched, and `make check` holds it to its ring alone. parallel times w may be at most 28 um, so that no diffusion lies more than 15 um from the tap stripes between chains. startup_p went from 478 x 25 um as a mirror_row, with its chains joined by block nets, to 99.1 x 14.7 um.

A MOS unit has its channel along x, with its gate contact below the diffusion and its source and drain contacts rising on metal1 to a channel of metal2 tracks above. Each net runs on its tracks to a metal3 trunk beyond the right side of the ring, which carries the pin. Dummies tie every terminal to rail tracks that drop onto the ring. A well tap stripe runs between every two rows, so no diffusion lies more than 15 um from a tap.

## bgr300

bgr/bgr300.spice is the schematic of the reference, built only from the subcircuits of the cells above. Its ports are vdd, vss, vref and trim[5] to trim[0]. The schematic and the LEF name the trim pins trim[5] to trim[0], and the xschem symbol and the Verilog model take them as the bus trim[5:0]. Inside the block each pin reaches the pin of the same bit of trim_tree, trim0 to trim5.

- The core is pnp8_cc with r1 across each branch and r2 in series with Q2.
- mirror_row feeds both core branches, the output string, the amplifier's tail and the bias diode of bias_n, and its cascode gate sits on that diode. Each group's source has its own degeneration resistor, and every one drops 0.2 V.
- The amplifier is diffpair_cc with the load mirror_row_n, then cs_n against bias_p, Miller-compensated by mim_comp. Both load groups and cs_n are degenerated by 0.12 V.
- The start-up comparator comp_p and comp_n, fed by startup_p, drives start_inverter. While the core is off, inject_p feeds branch A, keep_switch lets a keep-alive current into the amplifier's tail, and cs_bypass shorts cs_n's degeneration.
- On a fast supply ramp the power-on hold (por_cap, por_diode, the two inverters, por_hold_p, por_clamp and vref_discharge) holds the mirror gate at vdd and the first stage's output at replica_n, and empties vref.
- The output string string_low and string_trim carries a quarter of a core branch, and trim_tree puts the selected tap on vref.

The start-up compares qb with a joint of R1b near node b, so it holds until Q2 carries most of its running share of branch B. Branch B carries neither the output load nor the injection. The design notes *bgr300* give the circuit, the layout, its figures on the schematic and after extraction, and what is open.

### Views

The released views of bgr300 are committed beside the schematic, and the *bgr300 datasheet* gives the ports, the specification with each row's figure after extraction, the trim procedure and the plots.

| View | File | Made by | Checked by |
|---|---|---|---|
| LEF | bgr/bgr300.lef | bgr/layout.tcl, `lef write -hide` | signoff's lef and rebuilt checks |
| xschem symbol | bgr/bgr300.sym | drawn | tests/views.test, which netlists it with the kit's xschemrc and compares the call with the schematic's ports |
| Verilog model | bgr/bgr300.v, real ports for Icarus Verilog with -g2012 | written | `make model`, tests/bgr300_tb.v against the trimdnl bench's 64 codes at tt_27 within 0.1 LSB |
| datasheet plots and specification table | doc/figures | `make datasheet`, benches/datasheet.py | `make datasheet_check`, which holds the committed table to the last `signoff run`'s past its first line, which names the run; the plots are not compared |

### Simulating from the symbol

We simulate bgr300 from its xschem symbol with the kit's xschemrc, to which we add the project's `bgr/` folder so that xschem finds `bgr300.sym`.

```
append XSCHEM_LIBRARY_PATH :/path/to/tamematch/bgr
```

The symbol netlists as a call of the subcircuit bgr300, with the trim bus expanded from `trim[5]` down to `trim[0]`. A list of nets on the bus pin sets the code, so `vdd,0,0,0,0,0` gives code 32. ngspice then needs the kit's models at the chosen corner, the schematic `bgr/bgr300.spice`, and the subcircuit of every cell, which `make cells` writes as `build/spice/NAME.spice`. A plain ngspice deck takes them as follows, with one `.include` line for each file in `build/spice`.

```
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include /path/to/tamematch/bgr/bgr300.spice
.include /path/to/tamematch/build/spice/bias_n.spice
```

In xschem we put one code block in the testbench that finds all of these files from the symbol's folder, as `tests/cases/xschem/user_tb.sch` does. The corner is the last word of its first line.

```
tcleval(.lib $::PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include [set bgr [file dirname [abs_sym_path bgr300.sym]]]/bgr300.spice
.include [join [lsort [glob [file dirname $bgr]/build/spice/*.spice]] [format {%c.include } 10]]
)
```

We write the line break as `[format {%c.include } 10]` because xschem's property editor does not keep a backslash such as `\n`. ngspice should run with the kit's `$PDK_ROOT/sky130A/libs.tech/ngspice/spinit` copied as `.spiceinit` into the folder it runs in. tests/views.test runs this testbench at 3.3 V, tt and 27 C, and holds vref within 0.2 mV of signoff's dc bench on the same schematic.

### Benches

| Bench | Kind | Figures |
|---|---|---|
| dc | benches/dc.sp | vref_mv, idd_ua, core_ua, cs_margin_mv and load_margin_mv (second-stage headroom), line_mv, psrr_db_1k, noise_uvrms (tap t32 with the tree's thermal noise), noise_vref_uvrms (judged by no row), zout_kohm (output impedance at 1 Hz) |
| tc | benches/tc.sp, operating points 16.5 C apart, each started from the one before | box_ppm over -40 to 125 C at code 32 |
| startup | benches/startup.sp with benches/startup_post.tcl | settle_us, final_mv |
| trim | benches/trim.tcl, one ngspice session: a transient at 3.3 V through codes 32, 0, 63 and each bit flipped, whose start op is the untrimmed output, then benches/trim_follow.tcl with the routine of tcl/trim/pick.tcl, called from the deck, and the ops at 3.0 and 3.6 V that it writes | untrimmed_mv, untrimmed_3v0_mv, untrimmed_3v6_mv, code, error_mv, weight_err_lsb, and shift0_mv to shift5_mv, each bit's own shift, judged by no row |
| trimdnl | benches/trimdnl.tcl, all 64 codes from one transient with a 40 us hold a code | min_lsb, max_lsb |
| loop | benches/loop.tcl, two ac runs on a copy of the netlist broken at the gate of cs_n (Middlebrook's double injection), with tcl/bench/loop.tcl | pm_deg (least over the unity crossings), gain_db (a minus b to the mirror gate at 0.1 Hz), and ugf_khz, crossings, stage1_db and stage2_db, judged by no row |
| trimx | benches/trimx.tcl with tcl/crosscheck, one deck with one op from scratch for code 32 and for each single flip, sharing no code with the trim bench | code32_mv and shift0_mv to shift5_mv, judged by no row |
| tcx | benches/tcx.tcl with tcl/crosscheck, one deck a supply with one op from scratch at each of -40, -15, 0, 27, 55, 85, 110 and 125 C, at 3.0 and 3.6 V in one run | box_3v0_ppm, box_3v6_ppm and vref at each point, judged by no row |
| release | benches/release.tcl, a closed-loop operating point and a slow transient ramp of the mirror gate, down past the operating point and back up, on a copy of the netlist where a bench source drives net gate, with tcl/bench/release.tcl | release_pct (Q1 current where start, read at startb turned over, falls through half the supply on the way down, in percent of the running Q1 current), engage_pct (where start rises again on the way up, judged by no limit), running_ua, running_start_v (the comparator's output at the operating point, judged by no row) |
| loop_held | benches/loop.tcl held, the loop bench with start held at 1.5 V | the loop bench's figures, judged by no row |
| dip | benches/dip.tcl, a supply dip from the corner's supply to 2.0 V and back after start-up | before_mv, lowest_mv, settle_us after the return, final_mv, judged by no row |

Every row is judged on the netlist that signoff extracts from the layout. signoff/pending lists each binding row and goal that is missed or not measured there, with its figure or its reason. A missed stretch row gates nothing and is not listed, so its figure stands only in the specification table. The loop gain stands as a stretch row held by a goal, since the pending list takes no new spec rows.

### Layout

bgr/layout.tcl assembles the bgr300 layout in Magic from the built cells. bgr/floorplan.txt is its table, in four parts.

| Entry | Fields | Meaning |
|---|---|---|
| row | name, rail | rows from the bottom of the block up, each on a metal1 strap of its rail, vdd, vss or mixed |
| cell | instance, row, x, orientation | the left edge of the cell's bounding box in um, N as drawn or FN mirrored left to right |
| net, bus | name, side, pins | each pin as INSTANCE.PIN:up or :down, into the channel above or below its row |
| port | name, direction, pin | a port that rises from its pin to the top edge, labelled on metal3 as an input or an output |

A mixed row holds cells of both rings, its vss cells all left of its vdd cells, and splits its strap between the two spines. The script gives each net of a channel a metal4 track, nets that others must pass under first, joins a net's tracks in several channels on a metal3 column in the margin it names, and takes vdd and vss to the rail spines on the block's right and left edges. The LEF gives vref as an output, the trim pins as inputs, and vdd and vss as power and ground over their whole spines. It refuses, with one line and nothing written, a floorplan that puts two cells of a row closer than 2 um, puts a cell in a row of the other rail or a vss cell right of a vdd cell in a mixed row, names a cell whose .mag is not built, leaves a port of the schematic or a pin of a net without a route, or holds a line it cannot read. The design notes *bgr300*, section Layout, give the floorplan and its figures after extraction.

## Dicts

A dict is a Tcl list of keys and values with # comment lines, one file a cell in `cells/`.

| Key | Meaning | Example |
|---|---|---|
| device | pnp_05v5, nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po, cap_mim_m3_1 | pnp_05v5 |
| unit | w and l of one unit in um, or of the trim tree's nfet | {w 3.4 l 3.4} |
| pattern | rows of group letters, top row first, split by /, D for a dummy | BBB/BAB/BBB |
| dummies | 0 to 4 dummy units added on every edge of an array, at both ends of each row of a mirror_row or a resistor string, and 0 for a stack | 1 |
| ring | guard-ring type, p for the PNP, resistors, capacitors, nfet cells and the trim tree, n for pfet cells, p or n for a ring cell | p |
| name | cell name of lower-case letters, digits and _, starting with a letter, the same as the file's name | pnp8_cc |
| opening | for a ring cell with no device, the inner size in um | {w 10 h 10} |
| primitive | for a MOS device, diffpair_cc, mirror_row or stack, and for a cell with no device, trim_tree | mirror_row |
| diode | for a mirror_row, the group whose drain is tied to the common gate, or none (the default) | A |
| cascode | for a mirror_row, w and l of a cascode row above the main row, or none (the default) | {w 15 l 4} |
| units | for res_high_po, the number of units in series, 1 to 1000 | 344 |
| taps | for res_high_po, all, none or a list of joints, described below | {338} |
| rows | for res_high_po, the rows the string folds into, 1 by default | 9 |
| pitch | for res_high_po, the unit pitch along a row in um, w + 0.6 by default and no less | 2.2 |
| parallel | for a stack, the units in parallel for each device, 1 to 4 | 2 |
| levels | for the trim tree, the number of levels, 1 to 6 | 6 |
| punit | for the trim tree, w and l of its pfet | {w 2 l 0.5} |

A diffpair_cc holds groups A and B with a common source. A mirror_row has a common gate and its own source and drain pins for each group, so an amplifier can drive the gate and each branch can take degeneration or a cascode. It may take several rows, with its dummies at the ends of each.

Joint j of a resistor string lies j units from end a, so a string of N units has joints 0 to N.

| taps | Pins |
|---|---|
| all | every joint, t0 to tN, with t0 at end a and tN at end b |
| none | the ends a and b alone |
| a list of joints 1 to N - 1 | a and b, and tJ for each joint J of the list |

A trim_tree cell has no device key. It takes primitive trim_tree, levels, unit for the nfet of each transmission gate, punit for the pfet, ring p and name. A tree of L levels has inputs t0 to t(2^L - 1), the pins trim0 to trim(L - 1), out, vdd and vss, and one inverter a level. Level k passes its input 0 while trim k is low and its input 1 while it is high, so out takes the tap whose number is the code. The nfet and the pfet of a gate share one column of the layout, so unit and punit must have the same l.

### Sizes

The generator holds each unit to bounds of its own and refuses a size outside them, even one the kit would take. Every size must lie on the 5 nm grid.

| Device or key | The generator takes | Where the kit differs |
|---|---|---|
| nfet_g5v0d10v5, pfet_g5v0d10v5 (unit, cascode, the trim tree's unit and punit) | w 0.7 to 100 um, l 0.5 to 20 um | The kit takes w from 0.42 um, but our MOS unit needs 0.7 um for its source and drain contacts. The kit's models are binned up to l = 20.2 um, and a longer device finds no model. |
| res_high_po | w of 0.35, 0.69, 1.41, 2.85 or 5.73 um, the five widths the kit models, and l of 0.5 um or more | |
| cap_mim_m3_1 | w and l 2 to 30 um | The kit's DRC takes a side from 1 um (capm.1). |
| pnp_05v5 | 3.4 x 3.4 um alone, the kit's W3p40L3p40 device | |
| opening of a ring cell | w and h of 1 um or more | |

### Refusals

A bad dict gets one error naming the key and the accepted values, and nothing is written. The check refuses unknown, missing and repeated keys, ragged patterns, patterns whose group centroids differ, and sizes off the grid or outside the bounds above. A res_high_po cell takes units and taps in place of a pattern, and a cap_mim_m3_1 cell takes a pattern of A alone with no dummies.

The build refuses a dict whose name differs from its file's name, since make finds the cell's views and its log line by the file's name. For cells/foo.dict holding `name bar`, make prints

```
tamematch: cells/foo.dict: key name: 'bar' differs from the file name 'foo'; accepted is name foo, or the file renamed to bar.dict
```

## Files

| Path | Contents |
|---|---|
| tcl/tamematch/ | dict check, placement, SPICE writer, netlist reader, Magic drawing of each kind of cell |
| tcl/build.tcl | the Magic batch script that builds one cell |
| tcl/check/ | the invariant checker |
| tcl/trim/ | trim figures (LSB from the 64-code span, line error, bit weights, DNL), the trim routine and the ngspice runner of the trim benches |
| tcl/bench/ | the settle time and final value of the start-up bench, the loop break and the phase margin of the loop bench, the release points of the release bench, the release samples report and the reader of ngspice's tables |
| tcl/crosscheck/ | the operating points and figures of the independent benches, their comparison with a signoff run, and the crossings table |
| tcl/views/ | the port lists of the bgr300 views that tests/views.test compares |
| tcl/sigma/ | the copies of the kit's devices, the decks and figures of the sigma shares |
| tcl/mc/ | the Monte Carlo report from signoff's values.csv |
| tcl/wiring/ | the wiring capacitance report from the extracted netlist |
| bgr/ | the bgr300 schematic, its floorplan table, the layout script with its assembly, and the released LEF, xschem symbol and Verilog model |
| benches/ | ngspice decks and the Tcl command benches |
| cells/ | one dict for each generated cell |
| signoff/ | bgr300.toml, crossings.toml for `make crossings`, the locked limits copied unchanged (bgr300.limits.toml, otp6.limits.toml, elt.limits.toml), and pending |
| tests/ | our own tests (`tclsh tests/run.tcl`, or with test files named to run those alone), each file in a Tcl interpreter of its own, the planted faults in tests/faults/ and the cases that fail today in tests/misses; inputs we write in tests/cases/. Tests that read built cells need them built first (`make cells`, or `make check`, which builds them), and those that read the extracted netlists need `make extracted`. |
| doc/ | the design notes bgr300.rst, the bgr300 datasheet datasheet.rst with its plots and table in doc/figures, design_review.rst, resistors.rst, wiring.rst, crossings.rst |
| build/ | everything generated, ignored by git |

## Invariant checker

`make check` runs `tcl/check/check.tcl` in Magic's batch mode on each built cell. It extracts the cell and judges the rectangles of the saved `.mag` and the device records of its `.ext`, never the dict. Devices fall into groups by the nets their terminals reach, and a device whose terminals all share one net is a dummy.

| Invariant | Passes when |
|---|---|
| centroid | the centres of every two active groups lie within one 5 nm grid step |
| dummies | every position on the outer columns, and on the outer rows of an array of more than one row, holds a tied-off device, and in a resistor string both ends of every row do |
| ring | a tap ring encloses every device, and its diffusion reaches through contacts and metal the one label of its rail, vss for a P+ ring and vdd for an N+ ring |

A cell with no device reports the centroid and dummies as not applicable. A cell with device layers but no extracted device fails.

The planted faults are six patches in tests/faults/, and `signoff run` plants all of them on every run, as the eight fault entries of signoff/bgr300.toml. unit_off_centroid and ring_segment_deleted are caught by `make check`. pnp_ratio_6, trim_tap_short and no_startup are planted in the bgr300 layout and caught after extraction (the design notes *bgr300*, section Planted faults). lef_not_rebuilt widens the assembly's channel gap and leaves the committed LEF as it was, so the rebuilt check must fail.

The locked limits are copied by `make lock`, which also runs `signoff lock`. CI never copies them.
