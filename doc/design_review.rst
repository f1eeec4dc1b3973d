Design review
=============

This is the project's table of the design review's findings, of the review of the start-up and sigma amendment (findings 11 to 15), of the review of the start-up amendment after extraction (findings 20 and 21), of the first schematic's fast-ramp cycle and of the cases of the second review of the plan, with what covers each. Today the primitives, the resistor cells, the MIM units, the trim tree, the invariant checker, the bgr300 schematic with its dc, tc, startup, trim, trimdnl, loop and release benches, the bgr300 layout, the independent benches trimx and tcx, the crossings study and the release 1 views are built. ``make test`` builds the cells and the layout, runs ``signoff run signoff/bgr300.toml`` on the extracted netlist with its eight planted faults, runs ``make check`` and runs our tests in tests/. Findings that need a part still to come name it in the order of the architecture, Releases.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 6 24 29

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A one-stage PMOS-input amplifier cannot drive the mirror gate.
     - The output of a single PMOS-input stage stays below its tail node, one VBE plus the input VSG, while the mirror gate must sit at vdd minus the mirror VSG. On the ideal core at tt, vref came to 425 to 759 mV instead of 300 mV.
     - high
     - A two-stage amplifier. A PMOS pair with an NMOS mirror load is followed by an NMOS common source with a PMOS load, which drives the mirror gate. The loop is Miller-compensated with MIM capacitors (the architecture, Reference core).
     - The bgr300 schematic has the two-stage amplifier. The dc bench prints dc.cs_margin_mv, cs_n's VDS less its VGS, and dc.load_margin_mv, bias_p's output VSD less its diode's VSG, held at least 0 at every corner by own rows with goals. At ss -40 C and 3.0 V they read 285 and 229 mV, and at ff 125 C and 3.6 V 1472 and 213 mV. line_regulation is met at every corner, worst 0.093 mV, and the loop bench reads the phase margin and the gain at every corner.
   * - 2
     - The PNP ratio fault could fail no accuracy row.
     - With 6 units in Q2 the untrimmed output falls by about 20 mV and the box TC rises to about 209 ppm/C. The trim's upward range absorbs the shift, so both trimmed-error rows pass and the sigma row does not move.
     - high
     - The locked row untrimmed_accuracy holds trim.untrimmed_mv within 290 to 310 mV at the five 27 C corners. The pnp_ratio_6 fault must fail tc_box and untrimmed_accuracy, as two entries. The trimmed-error rows are expected to pass under this fault, because the trim is not weakened to catch it.
     - Today tests/build.test (build.ratio_fault.*) builds the BDB/BAB/BDB array in Magic and shows the same 5 x 5 footprint, the same pins and 6 active Q2 units. The entries pnp_ratio_6_tc and pnp_ratio_6_untrimmed plant that dict in the bgr300 layout on every ``signoff run``. After extraction the fault reads 248 to 253 ppm/C on tc_box and 281.1 to 281.8 mV on untrimmed_accuracy, and the trim still brings every 27 C corner to within 0.47 mV (doc/bgr300.rst, Planted faults).
   * - 3
     - Zero current is a stable state for about half of the parts.
     - With equal branch currents the branch tops stay within 1 mV of each other below about 0.7 uA at 27 C and 1.0 uA at -40 C, which is less than the amplifier offset. With an offset of the wrong sign the core stayed at zero or at a partial current, and a start-up released on a node voltage cannot both hold at -40 C and let go at 125 C.
     - high
     - The start-up branch senses a replica of Q1's emitter current and holds until each branch carries half its running current at -40 C. Two locked start-up rows run 20 mismatch samples at each of tt_m40 and ss_m40. The own rows dc.vref_mv and dc.core_ua make a DC solve on a false state fail. The planted fault no_startup must fail startup_not_stuck. Case 1 of the second review below moves the release point.
     - The start-up senses Q1's share of branch A against the output string and injects a limited current into branch A while the core is off, so the amplifier is driven the right way inside the dead zone whatever the sign of its offset. The locked start-up rows on 20 mismatch samples at tt_m40 and ss_m40 are met on the 1 us ramp, and own rows repeat them on the 1 ms ramp. v(a) - v(b) at the operating point is positive on 9 samples and negative on 11 at each corner. The dc bench's own rows dc_vref and dc_core_current hold every solve from scratch to 280 to 320 mV and at least 1.5 uA. The no_startup fault leaves the comparator, its inverter and the injection out of schematic and layout, and on every ``signoff run`` it holds 35 of the 60 corner points of startup_not_stuck under 250 mV after extraction, every point on the 1 us ramp among them.
   * - 4
     - The settle figure measured nothing or went negative.
     - On the 1 ms ramp vref enters its band before the ramp ends, so a time counted from the ramp end came out at -537 us. A monotonic rise never leaves the band, so the measure failed and voided the run.
     - high
     - Settle is the last time after the ramp end at which vref lies outside the 1 % band, minus the ramp end, and 0 when it never does. The final value is read 1 ms after the ramp end and compared with dc.vref_mv.
     - tcl/bench/settle.tcl measures settle as defined, and tests/settle.test holds it to hand figures on a settled start, an overshoot, a slow monotonic rise, a start that never happens and bad input, and holds a garbled line's number. The startup bench runs at every corner on both ramps. The 1 ms ramp reads 4 to 9 us rather than 0, because the mirror gate's displacement current holds vref about 8 mV high while the supply rises and vref falls into its band within about 7 us of the ramp's end (doc/bgr300.rst, Start-up).
   * - 5
     - The output impedance was stated 3 to 6 times too low.
     - The port table gave about 100 kOhm, but the string below the tap plus the tree measure 635 kOhm at tt 27 C. Settling to 1 % in 50 us then allows at most 17 pF on vref in all, not 108 pF.
     - medium
     - Port table and settle budget corrected (the architecture, Ports and Budget). The load is at most 5 pF, the startup bench carries 5 pF, and the output gets no large filter capacitor.
     - The dc bench prints dc.zout_kohm, the output impedance at code 32 at 1 Hz: 614 kOhm at tt_27 and 3.0 V, and 590 to 654 kOhm over the corners. A 10 nA step reads 614.3 kOhm at the same point, and the units by hand give 615.6 kOhm. The startup bench carries the 5 pF load.
   * - 6
     - The untrimmed sigma budget was 2.6 mV but works out at 3.6 to 4.6 mV.
     - The offset gain is about 3 mV per mV rather than 2.5, and a current error in branch B weighs 1.49. A 40-sample run of a stand-in core with 20/20 um mirror devices and an ideal amplifier gave 3.28 mV before any amplifier offset. On 40 samples a true 3.6 mV reads over the 4 mV limit for about one seed in seven.
     - high
     - Budget redone for 3.0 mV or less (the architecture, Budget). Each amplifier input and load device gets 800 um2 of gate or more, each core mirror device about 1,800 um2 and the output device 450 um2, or source degeneration buys the same matching. The area estimate rises to 35,000 um2 or more, which puts the area stretch row at risk.
     - Mirror and load degeneration took the untrimmed sigma from 4.37 to 2.27 mV on seeds 1 to 40 and 2.31 mV on seeds 41 to 80 (doc/bgr300.rst, Degeneration), with the input pair unchanged. ``make sigma`` gives each group's share on 40 samples, and ``make mc RUNS=300`` read 2.47 mV on 300 samples with no trimmed error outside +/-1 mV. The area row comes with the bgr300 layout.
   * - 7
     - The pattern grammar broke the planted faults and the plan's own example.
     - Seven PNP units fit only as 1 x 7, so the ratio fault changed the footprint and could fail for the wrong reason. The example ABABCAB puts the A and B centroids one pitch apart. A dict check that compares centroids would refuse the off-centroid fault as a crash.
     - medium
     - D marks a dummy inside a pattern, so the ratio fault BDB/BAB/BDB keeps the footprint. The dict check compares every group's centroid. unit_off_centroid is planted in the placement code after the check, and the example is now ABCACBA.
     - Today tests/dict.test accepts ABCACBA (pattern.mirror_row) and BDB/BAB/BDB (pattern.ratio_fault), and refuses ABABCAB with an error naming groups A and B (dict.refused.centroid_pattern.dict). tests/build.test shows that the ratio fault keeps the 5 x 5 footprint and pins (build.ratio_fault.*). The unit_off_centroid fault moves one Q2 unit in the placement code after the dict check, and ``make check`` fails it on every ``signoff run``.
   * - 8
     - A trim LSB taken from a single step crashes on the tap-short fault.
     - The short merges taps 32 and 33, so bit 0's own shift is 0. A ratio against it is a domain error in Tcl, a crash rather than a caught fault.
     - low
     - The LSB is always the 64-code span, (V63 - V0) / 63. The fault then gives an error of 1.0 LSB on bit 0 and 0.52 to 0.98 LSB on the other bits.
     - tcl/trim/figures.tcl takes the LSB from the 64-code span, and tests/trim.test merges codes 32 and 33 (trim.weight.tap_short) and reads an error of 1.0 LSB on bit 0 with no crash. The trim_tap_short fault paints a metal3 bar across the legs of taps t32 and t33 in the layout. On every ``signoff run`` it fails LVS of bgr300 and reads 0.995 to 1.002 LSB on trim_bit_weight after extraction, with no crash.
   * - 9
     - The planned benches did not fit CI's 60 minutes on 2 cores.
     - On a stand-in core the planned rows needed about 93 CPU minutes, or 47 minutes on 2 cores, for simulation alone.
     - high
     - The dc analyses share one run. The trim bench solves only the points its procedure uses and takes both supplies in one run, and the 64-code sweep moves to the trimdnl bench. Start-up mismatch uses 20 samples at each cold corner. About 30 minutes on 2 cores remain for simulation, and past 50 minutes a bench's short form is shortened, never a row, a corner or a sample count.
     - The dc bench solves its operating point once from scratch and starts every later analysis from it. Each bench's minutes is about three times one run's measured time. The whole ``signoff run`` took 64.6 CPU minutes on this machine, about 32 minutes on 2 cores.
   * - 10
     - A single amplifier stage has too little gain for line regulation.
     - The mirror gate moves 0.6 V over the supply range, and the input error reaches vref with a gain of 3. A single 5 V stage with a gain near 340 moves vref by 5.4 mV against the 1 mV limit, and about 2.7 mV of that carries into the trimmed error at 3.0 and 3.6 V.
     - high
     - The two-stage amplifier of finding 1, with at least 80 dB of DC gain at every corner, held by the own row loop.gain_db.
     - The line_regulation row is met at every corner, worst 0.093 mV. The loop bench's own row loop_gain reads 53.9 to 54.8 dB and misses its 80 dB. bias_p's gate follows the mirror through bias_n, so the second stage adds only a few dB, and the line change stays low because the mirror gate then tracks the supply by itself. The miss stands in signoff/pending.
   * - 11
     - A hold on x keyed to start does nothing on a fast ramp.
     - During a 1 us ramp the overshoot makes the comparator read a running core, so start stays low, and with or without a hold on x the core reached 25 uA and vref 1.3 V at tt 27 C and 3.0 V.
     - high
     - A clamp on x from a signal that exists before the comparator, such as a power-on pulse from vdd, sinking the Miller current of about 19 uA.
     - The power-on hold: por_cap couples the ramp into por_diode, and through two inverters por_hold_p holds the mirror gate at vdd and por_clamp holds x at replica_n while the supply rises. On the 1 us ramp vref no longer overshoots during the ramp. startup_settle is met at every corner on the 1 us ramp, worst 38.0 us, and ramps of 3 to 300 us settled within 35.4 us at five corners in scratch decks.
   * - 12
     - Resetting x to ground makes a stuck state of its own.
     - With x held low, cs_n is off and the gate settles where branch A carries twice the pull current, so the core parked at vref 108 mV, or with a stronger pull relaxed every 18 to 20 us.
     - high
     - x is never reset to ground, a clamp holds it no lower than a replica of cs_n's running gate voltage, and the comparator releases near 90 % of the running current with hysteresis.
     - x is held only during the ramp, at replica_n, and the start-up no longer pulls the mirror gate at all, so x is never dragged down. replica_n carries cs_n's running current density but not its source resistor, which could not take the Miller current, so the hold sits about 0.12 V below x's running voltage (doc/bgr300.rst, Start-up). The release bench reads the release at 69 to 79 % of the running Q1 current at -40 C. The comparator's hysteresis is what the injection adds, 1.8 to 3.3 points at -40 C as the bench reads it, and -4.7 points at ss_m40 and 3.6 V, where the release is read while the injection flows (doc/bgr300.rst, Start-up). It has no more because a switched leg that widened it left the zero-current state without start in a scratch deck.
   * - 13
     - 2.5 times the gate area on the mirror and the pair breaks the loop.
     - The phase margin at ss -40 C fell from 65 to 21 degrees with the mirror grown, and to -1 degree with the pair grown too.
     - high
     - Every growth is followed by the loop bench at ss -40 C and ff 125 C and by the fast-ramp start-up, and degeneration is preferred to gate area.
     - The mirror and the load are degenerated and no device grew. The loop bench reads 83.1 degrees at ss_m40 and 3.0 V and 105.3 degrees at ff_125 and 3.6 V, and at least 83.1 degrees at every corner, held by the own row loop_phase_margin. The startup rows are met on the 1 us ramp at every corner and sample.
   * - 14
     - The cut in mirror mismatch was aimed at the wrong devices.
     - With branch weights of 1.49 and 0.54 and 1.0 for the output device and 4 : 4 : 1 units, the one-unit output device carries 61 % of the mirror's variance.
     - medium
     - 12 : 12 : 3 units, 8 : 8 : 2, or degeneration of all three groups.
     - Every group of mirror_row has its own degeneration resistor with the same 0.2 V drop, the output device's too. ``make sigma`` gives the share of each group on 40 samples (doc/bgr300.rst).
   * - 15
     - The 3.0 mV sigma target did not follow from the shares.
     - The target counted the amplifier load at 1.0 mV, though no change grew it, and the first schematic's 40 samples read 0.5 mV above its shares' sum.
     - medium
     - The load grows about 2.2 times, and the target is 3.3 mV or less on the locked 40 samples and on a second seed.
     - The load is degenerated by 0.12 V. The untrimmed sigma reads 2.30 mV on the locked 40 samples in ``signoff run`` and 2.31 mV on seeds 41 to 80 before the start-up change, both under 3.3 mV.
   * - 20
     - The release point spread far wider under mismatch than the plan allowed.
     - On the probe's extracted netlist the 20 locked samples at tt -40 C and 3.0 V released at 34.1 to 81.5 % of the running Q1 current, sigma 14 points, and 40 samples at 3.6 V at 44.6 to 92.9 %, about 5 mV of comparator offset against a margin of about 12 mV.
     - medium
     - The comparator releases within 50 to 90 % on every locked sample at tt and ss -40 C on both supplies, comp_p and comp_n grow until it does, and the release bench runs on those samples whenever the start-up changes.
     - comp_p grew from 4 x 4 to 16 x 4 um units and comp_n from 2 x 4 to 4 x 8 um, and the comparator reads joint 338 of R1b. ``make release_samples`` read 56.4 to 80.2 % on the 80 runs after extraction, sigma 5.8 to 6.0 points (doc/bgr300.rst, Start-up). It stays outside CI, and tests/release.test holds its report to a hand table, with a sample just past each limit, the least and greatest in both orders, and a missing, garbled or short sample.
   * - 21
     - start does not always sit near 0 V at the operating point.
     - On the probe's sample 9 at tt -40 C and 3.6 V, release 92.9 %, start read 0.565 V, in the comparator's linear region. The bypass moved vref by under 1 uV.
     - low
     - The plan says so, and start at the operating point is recorded on the samples.
     - The release bench prints start at the operating point as running_start_v, and ``make release_samples`` reports its largest value at each corner and supply. It read at most 0.124 V on the 80 runs after extraction, so the bypass is off.
   * - documents
     - Two datasheet figures claimed more than their runs.
     - The TC sweep had typical passives and no mismatch. The line walk's first solve kept ngspice's default tolerance.
     - low
     - The datasheet says both.
     - doc/datasheet.rst, Specification.
   * - cycle
     - The first schematic relaxed without end on the 1 us ramp.
     - While vdd rose x floated up through the Miller capacitor, cs_n held the mirror gate 1.3 V below vdd and the core overshot to 256 uA. The first stage then drove x to ground, the core decayed to zero in 10 to 15 us, and the 4/1 pull switch started the next overshoot. startup_settle missed at 30 of 60 corner points and every mismatch sample.
     - high
     - The architecture, Start-up on a fast supply ramp, amended with findings 11 and 12.
     - The power-on hold, the injection into branch A with a switched keep-alive, and mirror degeneration. startup_settle, startup_not_stuck and their mismatch rows are met on the schematic, worst 38.0 us and 295.7 mV. doc/bgr300.rst, Start-up, lists the eight designs tried in scratch decks with their figures.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 46 38

   * - Case
     - What held for the plan
     - State today
   * - 1. The start-up branch can let go while the core is still in its dead zone.
     - A running branch at -40 C carries 0.8 V / 620 kOhm + 41.8 mV / 60 kOhm = 1.29 + 0.70 = 2.0 uA, where 41.8 mV is VT ln 8 at -40 C. Half of that is 1.0 uA, the very current below which the architecture, Reference core, says the branch tops differ by less than 1 mV. The amplifier offset sigma is 0.64 mV, the 0.45 mV of the pair and of the load in quadrature, and a 0.2 % mirror error is 1.2 mV at the 0.62 V that 1.0 uA makes across R1. A sample 2 mV in the wrong sense is therefore ordinary, and it would rest near 150 mV. By the diode equation Q1 carries under 0.1 nA at that point, so a replica of its emitter current cannot mark it either. The case holds.
     - Fixed in the bgr300 schematic and layout. A comparator weighs qb against joint 338 of R1b, counted from vss, and its 2 : 3 input pair leans to start at zero current. The release bench reads where it lets go in Q1 current against the running current: 69 to 73 % at tt_m40, ss_m40 and fs_m40, 53 to 54 % at tt_27 and 38 to 39 % at ff_125, where the dead zone is narrower, all after extraction. The own row release_point holds it within 50 to 90 % at tt_m40 and ss_m40, and ``make release_samples`` on the 20 locked samples at both supplies read 56.4 to 80.2 %. While start is high a limited current into branch A keeps the amplifier driving the core up even inside the dead zone.
   * - 2. No start-up run combines mismatch with a slow supply ramp.
     - The locked rows startup_settle_mismatch and startup_not_stuck_mismatch run only the 1 us ramp at 3.0 V. A 5 pF capacitor on the mirror gate carries C dV/dt = 5 pF x 3 V / 1 us = 15 uA on that ramp, more than seven times a branch's running current, and 15 nA on the 1 ms ramp. The fast ramp can thus kick a sample out of the dead zone that the slow ramp would leave in it. The plan gives no value for the compensation capacitor yet, so the 5 pF is the case's own figure, but the argument holds for any capacitor of that order. The case holds.
     - Built. The own rows startup_settle_mismatch_1m and startup_not_stuck_mismatch_1m run the 1 ms ramp at 3.0 V on the same 20 samples at tt_m40 and ss_m40, and are met on the schematic: every sample settles within the bench's 5 us step and ends at 295.7 mV or more. The whole ``signoff run`` with them took 64.6 CPU minutes.
   * - 3. The listed primitives cannot build the cascoded, amplifier-driven mirror.
     - The amplifier drives the core mirror's gate, so that mirror has no diode unit, and its cascodes share one gate but need their own source and drain in each branch (the architecture, Reference core). The architecture, Primitives, gives mirror_row one diode unit and diffpair_cc a common source, so neither fits. The case holds.
     - Fixed in mirror_row. Its diode is a dict key that defaults to none, every group has its own source and drain pin around one common gate, and an optional cascode row adds a common cascode gate. The cell mirror_row (ABBACABBA, no diode, cascoded) passes drc, lvs, pex and lef in ``signoff run`` and the three invariants in ``make check``, and tests/mos.test reads its gate area per group from the extracted netlist.
   * - 4. The noise row can pass on a reading the plan knows is too low.
     - The architecture, Known traps, says the kit's .noise reads low through a fully-on nfet_g5v0d10v5, and six lie in series between the tap and vref. The plan quotes the tap node only in the datasheet and only where the vref figure is not a valid reading, while dc.noise_uvrms is the vref figure. The budget gives 10.5 uV for a 20/20 um load alone against the 10 uV row, so the true noise sits near the limit and a low reading such as 4 uV would pass. The case holds. noise_01_10 is a stretch row that gates nothing, so the harm is a false figure in the datasheet rather than a false sign-off.
     - Fixed in the dc bench. dc.noise_uvrms is the noise at tap t32 with the tree's thermal noise added in power, taken for its 16.4 kOhm on-resistance at 398 K as a bound, and the direct vref reading is printed apart as dc.noise_vref_uvrms and judged by no row. tests/bench.test checks the sum on a stand-in with 1 MOhm at the tap (0.409 uV by hand). On the schematic the row reads 21 to 52 uV and is missed.
