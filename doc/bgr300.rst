bgr300
======

bgr/bgr300.spice is the transistor-level schematic of the reference. It is built only from the subcircuits of the project's cells. bgr/layout.tcl draws its layout from the same cells, and ``signoff run`` judges every row on the netlist that it extracts from that layout. The schematic's own figures, from the runs before the layout existed, stand beside the extracted ones below.

Circuit
-------

- The core is pnp8_cc with R1a and R1b of 344 units across the branches and R2 of 33 units in series with the eight Q2 units. The unit is the 1.8 kOhm segment of doc/resistors.rst.
- The cascoded PMOS mirror mirror_row gives each core branch four units, the output string one, the amplifier's tail two and the bias diode two. Its units are 15 x 20 um with cascodes of 15 x 4 um. A 2 um cascode let impact ionisation add about 3 % to the output branch at ff and -40 C, so the cascodes are 4 um long. Every group's source goes to vdd through its own degeneration resistor, and each resistor drops 0.2 V.
- The amplifier is the PMOS pair diffpair_cc with the NMOS load mirror_row_n, then cs_n against bias_p. Its inputs take the branch tops so that the loop through branch B is negative. mim_comp, 30 units of 10 x 10 um, is the Miller capacitor from the mirror gate to the first stage's output x. Both load groups go to vss through degeneration resistors of 0.12 V, and cs_n through one of the same drop, so x sits at the load's diode voltage and the load mirror adds no offset of its own.
- bias_n's diode takes the mirror's bias output and sets the cascode gate, and bias_n copies it into bias_p, whose second group loads the second stage and whose third feeds replica_n.
- The output branch carries a quarter of a core branch through string_low and string_trim, and trim_tree puts the selected tap on vref.

Layout
------

bgr/layout.tcl places every instance of the schematic as its cell and draws the wiring between them. The floorplan is a table, bgr/floorplan.txt, so a cell that grows moves its neighbours by an edit of its x or of the row order. The block is 403.0 x 349.5 um, 140,870 um2.

- The cells stand in eight rows. Each row sits on a metal1 strap of its rail, and a metal1 drop from the strap covers the bottom side of each cell's ring. The vss straps run to a spine on the left edge and the vdd straps to a spine on the right edge, so every substrate tap is on the one vss and every N-well on vdd. A mixed row holds vss cells on its left and vdd cells on its right, and its strap is split between the two spines.
- Between two rows lies a channel. A pin leaves its cell straight up or down on metal3, through the cell's own column, since the MOS cells keep their pin trunks in a column of their own right of the ring and the resistor and PNP cells have no other metal3. A resistor pin may cross its own cell on metal3 to the channel on the far side. In the channel each net gets one metal4 track on a 0.8 um pitch, 0.5 um clear of the rows. A leg from the row below ends under any leg from the row above that it would meet, and the nets that others must pass under take their tracks first.
- A net in more than one channel joins its tracks on a metal3 column in the left or right margin, on a 0.9 um pitch. vdd and vss pins of a cell in a row of the other rail reach the spines on tracks of their own.
- A capacitor's tab leaves sideways out of the cell before it turns, so no wire crosses a MIM plate on metal3 or metal4. The metal4 tracks lie only in channels, and no channel runs over a capacitor.
- vref and trim[5] to trim[0] rise from the trim tree in the top row to the top edge, where they are labelled on metal3, vref as an output and the trim bits as inputs. vdd and vss are labelled on their whole spines, which the LEF gives as power and ground.

The rows, from the bottom of the block up:

.. list-table::
   :header-rows: 1

   * - Row
     - Rail
     - Height, um
     - Cells, left to right
   * - degen
     - vss
     - 62.9
     - mim_comp, string_low, the load's degeneration A and B, B mirrored, degeneration_second, the degeneration of mirror groups C, F and T, A and B, T and B mirrored
   * - mirror
     - vdd
     - 61.4
     - mirror_row
   * - core
     - mixed
     - 70.0
     - R1a, pnp8_cc, R1b mirrored, R2, then diffpair_cc and comp_p
   * - amp
     - vss
     - 20.7
     - mirror_row_n, cs_n, cs_bypass, por_clamp, replica_n, start_inverter
   * - bias
     - vss
     - 22.5
     - bias_n, comp_n, por_cap, two por_inverter_n
   * - startup
     - mixed
     - 14.7
     - por_diode, then startup_p, por_hold_p, por_inverter_p
   * - string
     - mixed
     - 13.4
     - string_trim, then inject_p and keep_switch
   * - tree
     - mixed
     - 29.9
     - trim_tree, vref_discharge, then bias_p

Three changes took the block from 539.6 x 584.2 um to its present size.

- Every resistor string but string_trim is folded into rows, eight for the degeneration resistors and string_low, nine for R1a and R1b and seven for R2, so that each stands as tall as mim_comp and mirror_row beside it. R1 went from 452.9 x 12.4 um to 59.4 x 69.0 um.
- startup_p and inject_p are stacks, one diffusion a chain with its nodes inside the cell, in place of mirror rows whose devices the block joined in series. They went from 477.9 x 24.8 and 430.3 x 23.0 um to 99.1 x 14.7 and 175.9 x 6.6 um, and thirteen block nets went with them.
- string_trim's units stand on the trim tree's 2.2 um input pitch, so its taps rise straight into the tree and the channel between them holds four tracks in place of 63.

The core sits in the core row with pnp8_cc between R1a and R1b, and R1b is R1a's mirror image about pnp8_cc's axis. The load's degeneration resistors and the mirror's degeneration of A and B are drawn as mirror pairs too. The pair and the mirror keep their pin trunks at their right side and pnp8_cc brings Q1 and Q2 out on two stacked metal3 bars, so a and b are drawn on the same layers but not as mirror images. In the extraction a carries 261.7 fF of wiring and b 219.0 fF, 17.8 % apart (doc/wiring.rst).

Share of the area, from the cells' bounding boxes:

.. list-table::
   :header-rows: 1

   * - Block
     - Area, um2
     - Share
   * - core: pnp8_cc, R1a, R1b, R2
     - 10,400
     - 7.4 %
   * - core mirror and its degeneration
     - 31,130
     - 22.1 %
   * - amplifier, its degeneration and the Miller capacitor
     - 25,470
     - 18.1 %
   * - bias
     - 8,870
     - 6.3 %
   * - start-up and power-on hold
     - 11,080
     - 7.9 %
   * - output string and trim tree
     - 10,490
     - 7.4 %
   * - channels, margins and the space beside short cells
     - 43,430
     - 30.8 %

The stretch row area reads 140,870 um2 against 40,000 um2. The cells alone take 97,450 um2, and mirror_row is 22,350 um2 of it. The largest gaps left are the startup row, which holds 188 um of cells across 379 um, the space beside bias_p in the tree row, and the columns of 19 nets that run in more than one channel. We have not folded mirror_row, whose single output unit C cannot share a centroid with the rest over two rows.

The layout passes Magic's full DRC, the kit's KLayout deck, LVS with pins and device sizes, extraction and the LEF check in ``signoff run``. The script's refusals have one test each in tests/layout.test.

Start-up
--------

The start-up has three parts, and it acts only until the core runs.

- A comparator, comp_p with its load comp_n and a tail from startup_p, weighs qb, the emitter of Q2, against joint 338 of R1b, counted from vss. The joint sits 6/344 of node b below b, so start falls once Q2's current drops more across R2 than that share of b plus the comparator's lean. Q2 takes its share of branch B only as the core nears its running current, so the comparator reads the core's own state. Branch B carries neither the output string's load nor the injection, so neither the 5 pF on vref nor the injection moves what it reads. The pair has 2 : 3 units of 16 x 4 um, which lean to start at zero current, and the load 2 : 2 units of 4 x 8 um. start_inverter turns start into startb, which swings rail to rail.
- While start is high, inject_p feeds a limited current into branch A. Branch A then sits above branch B even where the two branch tops of a core at a partial current stay within a millivolt of each other, so the amplifier drives the core up whatever the sign of its offset. keep_switch lets a keep-alive current from startup_p into the amplifier's tail at the same time, so the amplifier answers while the core is still off, and cs_bypass, a 2 x 0.5 um nfet with its gate on start, shorts cs_n's degeneration, so a small move of x turns the mirror gate. Once the core runs, group C of bias_n sinks the keep-alive current, so no supply-dependent current reaches the tail, and the bypass is off.
- On a fast supply ramp, por_cap couples the ramp into por_diode and por stays high while the supply rises. Through the two inverters, por_hold_p holds the mirror gate at vdd, por_clamp holds x at replica_n, a diode copy of cs_n at its running current density, and vref_discharge, a 1 x 4 um nfet, empties vref. The Miller capacitor charges while the core stays off, and x does not float up with the gate. The copy has no source resistor, because it must take the Miller current, so x is held about one degeneration drop below its running voltage. A slow ramp leaves por low.

The comparator's pair is wide, so it works near weak inversion, where the lean of its 2 : 3 units is close to a fixed voltage. With 8 x 8 um units and joint 341 the pair's VSG was 1.41 V at tt_m40, and the lean grew with the tail current, which the four-stage stack lets rise with the supply. The release then read 65.7 % at 3.0 V and 77.4 % at 3.6 V, and up to 88.2 % on the 20 samples at 3.6 V. At 16 x 4 um the supply moves it by 3.5 points. The joint then sets the release, at tt_m40 and 3.0 / 3.6 V on the schematic:

.. list-table::
   :header-rows: 1

   * - Joint of R1b
     - Release, tt_m40
     - Release, ss_m40
   * - 341
     - 51.1 / 54.6 %
     - 50.6 / 53.8 %
   * - 339
     - 63.2 / 66.8 %
     - 62.6 / 66.2 %
   * - 338
     - 69.1 / 72.6 %
     - 68.5 / 72.1 %
   * - 337
     - 75.2 / 78.8 %
     - 74.9 / 78.0 %

We took 338, near the middle of the 50 to 90 % window. Each row is one run of ``signoff sim signoff/bgr300.toml release --schematic --corner tt_m40,ss_m40 --samples 0`` with the joint edited in cells/r1.dict, before the design was committed.

The release bench reads the release and engage points on the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Corner
     - Release, 3.0 V / 3.6 V
     - Engage, 3.0 V / 3.6 V
     - Running Q1 current
   * - tt_m40
     - 69.4 / 72.7 %
     - 69.3 / 72.9 %
     - 0.71 uA
   * - ss_m40
     - 69.1 / 72.0 %
     - 68.7 / 72.2 %
     - 0.71 uA
   * - fs_m40
     - 69.9 / 73.1 %
     - 69.5 / 72.7 %
     - 0.71 uA
   * - tt_27
     - 52.7 / 54.4 %
     - 52.2 / 54.4 %
     - 0.92 uA
   * - ff_125
     - 38.3 / 39.1 %
     - 38.2 / 39.0 %
     - 1.22 uA

The tt_m40 and ss_m40 rows are from the ``signoff run`` of commit f67bcfe, the others from one ``signoff sim signoff/bgr300.toml release --corner fs_m40,tt_27,ff_125 --at vdd=3.0,3.6`` on the same tree.

Release and engage now lie within 0.4 points of each other, since the injection no longer reaches the branch that the comparator reads. At 125 C the dead zone ends below a quarter of the running current, so a lower release there does no harm.

``make release_samples`` runs the release bench on the 20 locked samples at tt_m40 and ss_m40 on both supplies, and fails when any sample releases outside 50 to 90 %. Its report on the extracted netlist follows. It ran before the change was committed, so its header names commit 7e010f3 with -dirty. The tree it ran on holds the design of commit 2c14381 and the release bench of commit 8d66a3d.

::

    Release bench on 20 mismatch samples at each corner and supply, from signoff sim
    Run: make release_samples at commit 7e010f3-dirty

    corner    vdd     least  greatest     mean    sigma  start max  outside
                V         %         %        %   points          V    of 20
    tt_m40    3.0   57.01/6  77.20/20    68.04     5.96   0.095/20        0
    tt_m40    3.6  61.06/15  80.21/20    71.51     5.81   0.124/20        0
    ss_m40    3.0   56.40/6  76.96/20    67.56     6.00   0.092/20        0
    ss_m40    3.6  60.07/15  79.64/20    70.82     5.90   0.119/20        0

    Each least, greatest and start max is followed by its sample.

    Samples that release outside 50 to 90 %:
      none

On the schematic the same samples read 62.3 to 80.3 %, sigma 4.1 to 4.3 points. start at the operating point, the comparator's own output, reads at most 0.124 V, so the bypass is off on every sample.

After extraction, in the ``signoff run`` of commit f67bcfe, startup_settle reads at most 36.2 us over both ramps, both supplies and the 16 locked corners, at ff_rc_high_m40, 3.0 V and the 1 us ramp. startup_settle_mismatch reads at most 33.8 us on the 40 sample runs, at ss_m40 sample 3. On the schematic, before the layout changed, the 1 us ramp read 23.4 to 31.1 us at tt_m40, ss_m40, ff_m40, ff_rc_high_m40, tt_27 and ff_125, and 23.7 to 31.0 us on the 20 samples at tt_m40 and ss_m40 on both supplies.

We ran these once on the extracted netlist, outside CI. loop_held and dip are benches of signoff/bgr300.toml that no row reads.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Figures
   * - loop with start held at 1.5 V, so the bypass, the injection and the keep-alive are on
     - ``signoff sim signoff/bgr300.toml loop_held --corner ss_m40,ff_125,tt_27,ff_rc_high_m40 --at vdd=3.0,3.6``
     - 91.9 to 94.8 degrees and 420 to 746 kHz at 7 of 8 points, against 80.4 degrees at worst with start low. At ff_rc_high_m40 and 3.6 V see below.
   * - 10 us supply ramp
     - ``signoff sim signoff/bgr300.toml startup --samples 0 --at ramp=10u,100u``
     - settles in 15.0 to 33.1 us at the 16 corners and both supplies, the worst at sf_m40 and 3.0 V
   * - 100 us supply ramp
     - the same run
     - 7.5 to 19.3 us, read at the bench's 10 us step limit for ramps over 10 us
   * - supply dip from 3.3 to 2.0 V in 1 us, 100 us at 2.0 V and back in 1 us, 200 us after start-up
     - ``signoff sim signoff/bgr300.toml dip --corner`` with the 16 locked corners
     - vref falls to 0.4 to 2.4 mV during the dip and settles 28.1 to 39.4 us after the supply's return, the worst at sf_125, within 0.02 mV of its value before the dip

At ff_rc_high_m40 and 3.6 V with start held, the broken loop's phase climbs from DC rather than falling. It passes 180 degrees at 56 kHz, where the gain is still 23 dB, and reads -87.8 degrees, one turn up, at the unity crossing near 1 MHz, so loop::margin read 450.9 degrees. A phase that climbs from DC is the mark of a right-half-plane pole of the broken loop, where 180 degrees plus the phase is no margin, and loop::margin now refuses a phase that climbs past 90 degrees (tests/loop.test, loop.climbs). With one such pole and one counter-clockwise turn round -1 the closed loop would be stable by Nyquist's rule, and the start-up bench at that point settles in 31.4 us, but we have not found which inner loop gives the pole. The other seven points fall from DC as with start low.

On the 1 ms ramp the settle figure reads 3 to 7 us in ``signoff run``, whose step limit on that ramp is 10 us, rather than 0. While the supply rises at 3 mV/us the mirror gate follows it, and the displacement current of the gate's capacitance has to come through cs_n, so it shows as an amplifier offset and holds vref about 8 mV high until the ramp ends (tt_27, 3.0 V, in a scratch deck of the startup bench at a 0.5 us step). vref then falls into its band within about 7 us.

The amplifier's input offset at the operating point, read as v(a) - v(b) on the 20 locked mismatch samples at 3.0 V, is positive on 9 and negative on 11 at tt_m40, and the same at ss_m40. Both signs start on both ramps.

Earlier start-up designs
~~~~~~~~~~~~~~~~~~~~~~~~

The first schematic's start-up pulled the mirror gate down with a 4/1 switch, and on the 1 us ramp it relaxed without end (the architecture, Start-up on a fast supply ramp). We tried these in scratch decks before the power-on hold and the injection:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result on the 1 us ramp
   * - power-on hold of the mirror gate and x, gate pulled by two 1 x 20 um nfets in series, no degeneration
     - no overshoot from the ramp, settled in 68 to 104 us
   * - the same with two 2.4 x 20 um nfets
     - the gate dragged x below cs_n's threshold through the Miller capacitor and the core parked or relaxed
   * - a limited current into x in place of the gate pull
     - overshoot to 440 to 870 mV, then collapse, because the comparator let go late
   * - x held at the replica while start is high, gate pull of 1 x 40 um
     - 40 to 53 us at the cold corners, on the edge
   * - a source-follower clamp holding x from below for good
     - leaked 40 to 180 nA into x at the operating point, an offset of several millivolts, dropped
   * - injection into branch A with a keep-alive into the tail that is always on, with the mirror degenerated
     - settled in 16 to 25 us on 140 runs, but the keep-alive's supply dependence moved the amplifier's offset, and the line change read 0.87 to 1.34 mV
   * - the same with the keep-alive switched by startb and a comparator hysteresis from a switched mirror leg
     - the hysteresis left the zero-current state without start, and the core parked at 65 to 103 mV
   * - the present design
     - at most 38.6 us over every corner, supply and mismatch sample, line change 0.09 mV

Mirror degeneration was what made the rest work. Before it the mirror's current changed by e-fold for every 60 mV of gate, so a 0.2 V overshoot of the gate took the core into the region where the branch tops sit within a millivolt of each other, and it parked there.

The design before this one weighed joint 95 of R1a against tap t0 of the output string, with a pair of 4 x 4 um units and a load of 2 x 4 um. It met every start-up row on the schematic, at most 38.0 us, and read 53.2 us after extraction at tt_m40 and 3.6 V and 79.6 us at ff_rc_high_m40. The 5 pF load held t0 up while node a collapsed, so the comparator read a running core, and the injection itself raised joint 95, so start fell only once vref stood near 120 % of its final value. The core then fell back into its partial region and engaged again. Seven attempts on that extracted netlist, from the Miller capacitor's size to shorter comparator tail and injection stacks, settled at 51.7 to 89.2 us or stuck. The architecture, Start-up after extraction, gives the probe that found the mechanism.

Figures on the schematic
------------------------

From ``signoff run signoff/bgr300.toml`` on this schematic (the run of the commit that shortened the comparator's tail stack to four stages), the ROW/schematic items:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
   * - untrimmed_sigma_3v0, untrimmed_sigma_3v6
     - at most 4 mV
     - 2.30 mV over 40 samples at tt_27
   * - trimmed_error
     - -1 to 1 mV
     - 0.54 mV over 40 samples at tt_27
   * - trimmed_error_corners
     - -1 to 1 mV
     - -0.44 mV at ff_27
   * - untrimmed_accuracy
     - 290 to 310 mV
     - 301.07 to 301.76 mV over the 27 C corners
   * - tc_box
     - at most 60 ppm/C
     - 37.7 ppm/C at sf_27 and 3.6 V
   * - line_regulation
     - at most 1 mV
     - 0.093 mV at ff_125 and 3.0 V
   * - supply_current_typical
     - at most 20 uA
     - 11.5 uA at tt_27 and 3.6 V
   * - supply_current_worst
     - at most 30 uA
     - 12.2 uA at fs_m40 and 3.6 V
   * - startup_settle
     - at most 50 us
     - 38.0 us at sf_125, 3.0 V, 1 us ramp
   * - startup_not_stuck
     - at least 250 mV
     - 299.4 mV at sf_m40
   * - startup_settle_mismatch
     - at most 50 us
     - 33.9 us at ss_m40
   * - startup_not_stuck_mismatch
     - at least 250 mV
     - 295.7 mV at tt_m40
   * - startup_settle_mismatch_1m (own)
     - at most 50 us
     - 5 us, the bench's step
   * - trim_bit_weight
     - at most 0.5 LSB
     - 0.0089 LSB at ff_27
   * - trim_dnl_low, trim_dnl_high
     - -0.5 to 0.5 LSB
     - -0.002 and 0.0007 LSB
   * - loop_phase_margin (own)
     - at least 45 degrees
     - 83.1 degrees at ss_m40 and 3.0 V
   * - loop_gain (own)
     - at least 80 dB
     - 53.9 dB at ff_125 and 3.0 V, missed
   * - dc_cs_headroom, dc_load_headroom (own)
     - at least 0 mV
     - 285 and 213 mV
   * - psrr_1k (stretch)
     - at least 50 dB
     - 33.4 dB at ff_125 and 3.6 V, missed
   * - noise_01_10 (stretch)
     - at most 10 uV rms
     - 51.3 uV rms at sf_m40 and 3.6 V, missed

The per-corner figures of each run are in build/signoff/bgr300/spec/table.md after ``signoff run``, and signoff/pending carries the worst figure of every row that is not met.

The supply current rose from 9.3 to 11.5 uA at tt_27 and 3.6 V with this start-up. An operating point at that corner puts 1.4 uA in the comparator's tail, whose stack is four stages long so that the comparator answers within a few microseconds of the power-on hold, 1.0 uA in the keep-alive stack, which runs into group C of bias_n once the core is up, and 0.5 uA in replica_n's feed. With a two-stage stack the tail took 2.8 uA and the start-up settled no faster.

Figures after extraction
------------------------

From ``signoff run signoff/bgr300.toml`` on the present layout, the run of commit 8fa2dbc, every row judged on the extracted netlist, beside the schematic's figures of the table above. The start-up and release rows' schematic figures are those of the present start-up, from ``signoff sim signoff/bgr300.toml startup release --schematic`` on the same tree.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - untrimmed_sigma_3v0, untrimmed_sigma_3v6
     - at most 4 mV
     - 2.30 mV
     - 2.59 mV over 40 samples at tt_27
   * - trimmed_error
     - -1 to 1 mV
     - 0.54 mV
     - -0.65 mV at tt_27 sample 16
   * - trimmed_error_corners
     - -1 to 1 mV
     - -0.44 mV
     - -0.44 mV at ff_27
   * - untrimmed_accuracy
     - 290 to 310 mV
     - 301.07 to 301.76 mV
     - 301.07 to 301.76 mV
   * - tc_box
     - at most 60 ppm/C
     - 37.7 ppm/C
     - 48.8 ppm/C at ff_27 and 3.0 V
   * - line_regulation
     - at most 1 mV
     - 0.093 mV
     - 0.188 mV at ff_125 and 3.0 V
   * - supply_current_typical
     - at most 20 uA
     - 11.5 uA
     - 11.4 uA at tt_27 and 3.6 V
   * - supply_current_worst
     - at most 30 uA
     - 12.2 uA
     - 12.0 uA at fs_m40 and 3.6 V
   * - startup_settle
     - at most 50 us
     - 31.2 us
     - 35.4 us at ff_rc_high_m40, 3.0 V, 1 us ramp
   * - startup_not_stuck
     - at least 250 mV
     - 299.4 mV
     - 298.9 mV at sf_125
   * - startup_settle_mismatch
     - at most 50 us
     - 31.0 us
     - 33.6 us at ss_m40 sample 11
   * - startup_not_stuck_mismatch
     - at least 250 mV
     - 295.0 mV
     - 296.5 mV at tt_m40 sample 6
   * - startup_settle_mismatch_1m (own)
     - at most 50 us
     - 5.3 us
     - 7.0 us at tt_m40 sample 6
   * - trim_bit_weight
     - at most 0.5 LSB
     - 0.0089 LSB
     - 0.0115 LSB at fs_27
   * - trim_dnl_low, trim_dnl_high
     - -0.5 to 0.5 LSB
     - -0.002 and 0.0007 LSB
     - -0.0031 and 0.0012 LSB at tt_27
   * - loop_phase_margin (own)
     - at least 45 degrees
     - 83.1 degrees
     - 82.3 degrees at ff_m40 and 3.0 V
   * - loop_gain (own, stretch)
     - at least 80 dB
     - 53.9 dB, missed
     - 53.9 dB at ff_125 and 3.0 V, missed
   * - dc_vref, dc_core_current (own)
     - 280 to 320 mV, at least 1.5 uA
     - met
     - 298.94 to 301.81 mV, 1.996 uA at least
   * - dc_cs_headroom, dc_load_headroom (own)
     - at least 0 mV
     - 285 and 213 mV
     - 285 and 213 mV
   * - release_point (own)
     - 50 to 90 %
     - 68.5 to 72.6 %
     - 68.6 to 72.6 %
   * - psrr_1k (stretch)
     - at least 50 dB
     - 33.4 dB, missed
     - 32.4 dB at sf_125 and 3.0 V, missed
   * - noise_01_10 (stretch)
     - at most 10 uV rms
     - 51.3 uV rms, missed
     - 51.3 uV rms at sf_m40 and 3.6 V, missed
   * - area (stretch)
     - at most 40,000 um2
     - none
     - 140,870 um2, missed

What moved, and why
~~~~~~~~~~~~~~~~~~~

A figure that moved by more than a tenth of its margin between the schematic and the extraction has its cause here. We found each cause by editing a copy of the extracted netlist of one run and running its deck again by hand.

- tc_box, 37.7 to 48.7 ppm/C. The extraction gives every device its drain and source areas, which the cells' subcircuits leave out, and at 125 C the junction leakage of the trim tree's diffusions on the taps and on vref pulls vref down by 1.9 mV at ff_27 and 3.0 V. With the tree's areas removed from the extracted netlist, vref at 125 C comes back to 301.0 mV, the schematic's figure. Wiring capacitance plays no part in a dc sweep.
- startup_settle, 31.2 to 36.2 us at ff_rc_high_m40, 3.0 V and the 1 us ramp, and startup_settle_mismatch, 31.0 to 33.8 us. With its 8,561 wiring capacitors taken out of a copy of that run's extracted netlist, the point reads 33.3 us, so the wiring gives 2.9 us of the move and the rest of the extraction, where the devices carry the drain and source areas that the cells' subcircuits leave out, the other 2.1 us. The comparator that read R1a moved from 38.0 to 53.2 us, and Earlier start-up designs gives why.
- loop_phase_margin, 83.1 to 80.4 degrees at ss_m40 and 3.0 V, and 78.4 degrees on the first layout, before replica_n and por_clamp moved beside the amplifier and took 62 fF off x. The wiring on gate and x does it, 788 and 638 fF of which 382 fF lies between the two. The loop bench on that netlist reads 88.3 degrees without the capacitors on those two nets and 83.6 degrees without any wiring capacitor.
- untrimmed_sigma, 2.30 to 2.59 mV, and trimmed_error, 0.54 to -0.65 mV. The mismatch draw of a sample depends on the order of the devices in the netlist, and the extracted netlist numbers them anew. The first layout, before replica_n and por_clamp moved beside the amplifier, read 2.30 mV on its 40 samples, the schematic's figure to 0.03 %, yet its sample 37 read 304.28 mV untrimmed against 300.00 mV on the schematic. Moving two cells renumbered the devices again and gave 2.74 mV, the start-up cells of the fourteen-row layout gave 2.22 mV, and the packed floorplan gives 2.59 mV in the run of commit 8fa2dbc. The 40 samples are thus another draw each time, and the sample sigma of 40 draws spreads by about 11 % on its own.
- line_regulation, 0.093 mV on the schematic, 0.097 mV on the fourteen-row layout and 0.188 mV at ff_125 and 3.0 V on the packed floorplan. The move is the tolerance of the solve from scratch that starts the walk at ngspice's default tolerances, not the circuit.
- release_point, 68.5 to 72.6 % on the schematic and 68.6 to 72.6 % after extraction, moved by under a point. On the 20 locked samples the spread widened from 62.3 to 80.3 % on the schematic to 56.4 to 80.2 % after extraction, since the extracted netlist numbers the devices anew and so draws other samples.

The other rows moved by less than a tenth of their margin.

Planted faults
~~~~~~~~~~~~~~

``signoff run`` plants eight faults on every run, each from a patch in tests/faults/ whose first lines say that it is a deliberate test bug. Each entry names the cheapest row that catches it, and signoff checks that the row passes without the fault. The eighth, lef_not_rebuilt, widens the channel gap in a copy and must fail the rebuilt check, which it did in the runs of commits f67bcfe and 8fa2dbc. On the packed floorplan, in the run of commit 8fa2dbc, with no_startup and lef_not_rebuilt written anew for the new schematic and assembly, all eight were caught, no_startup by startup_not_stuck at 0.43 mV with 37 of 64 points under 250 mV. The figures below are from the run of the commit that added the three faults, on the extracted netlist of each faulted copy, but for no_startup's:

.. list-table::
   :header-rows: 1

   * - Entry
     - Patch
     - Must fail
     - Under the fault
     - Without it
   * - pnp_ratio_6_tc
     - two Q2 units of pnp8_cc's dict become inner dummies, BDB/BAB/BDB, which changes schematic and layout together and keeps the footprint and pins
     - spec:tc_box
     - 248.4 to 253.2 ppm/C, 10 of 10 points over 60
     - 46.7 to 48.7 ppm/C
   * - pnp_ratio_6_untrimmed
     - the same
     - spec:untrimmed_accuracy
     - 281.1 to 281.8 mV, 5 of 5 corners under 290
     - 301.1 to 301.8 mV
   * - trim_tap_short_lvs
     - the assembly paints a metal3 bar across the legs of taps t32 and t33, in the layout only
     - lvs:bgr300
     - t32 and t33 are one net, 75 resistors against 76
     - matched
   * - trim_tap_short_weight
     - the same
     - spec:trim_bit_weight
     - 0.995 to 1.002 LSB, 5 of 5 corners over 0.5
     - 0.008 to 0.010 LSB
   * - no_startup
     - the comparator, its inverter, the injection and cs_bypass left out of schematic and floorplan, startb pulled high by startup_p alone
     - spec:startup_not_stuck
     - 0.42 mV at ss_m40, 3.0 V and the 1 us ramp, 38 of 64 points under 250 mV
     - 298.94 mV at worst
   * - unit_off_centroid
     - the placement code moves one Q2 unit after the dict check
     - ``make check``, FAIL pnp8_cc centroid
     - caught
     - passes
   * - ring_segment_deleted
     - one side of ring_p's P+ ring left out
     - ``make check``, FAIL ring_p ring
     - caught
     - passes

The trim bench's figures under each fault, read from the faulted copies' run folders:

- Under pnp_ratio_6 the trim picks code 54 at every 27 C corner and the trimmed error reads 0.10 to 0.47 mV, inside the +/-1 mV of trimmed_error_corners, as the architecture expects. The trim takes the 20 mV that the ratio loses, so only the untrimmed and TC rows catch the fault. On the 40 mismatch samples at tt_27, in a ``signoff sim`` of the trim bench on a patched copy, trimmed_error reads -0.53 to 0.46 mV and the untrimmed sigma 2.76 mV, so the sigma rows do not catch it either.
- Under trim_tap_short code 33 gives the output of code 32, so bit 0 has no shift of its own, and the LSB from the 64-code span keeps the figure finite. The trimmed error then reads 1.12 to 1.81 mV at the 27 C corners, since the pick takes bit 0 at its binary weight.
- Without the start-up every one of the 32 points on the 1 us ramp stays near zero, while 26 of the 32 points on the 1 ms ramp start on their own. The six that stay are at 3.0 V, five of them at -40 C, ff_rc_high_m40 among them, and the sixth at ss_27. These no_startup figures are from the run of commit 8d66a3d, and the others of this table from the run of the commit that added the three faults.

The faulted copies' benches, summed from their run folders' file times while they shared the cores with the main run, took 12.9 minutes for no_startup's 60 start-up runs, 4.1 for the tc bench under pnp_ratio_6 and 4.1 and 4.0 for the trim bench at five corners under pnp_ratio_6 and trim_tap_short. The faulted copies' builds, extractions and the two LVS runs of every cell add about 2 minutes.

Run time
~~~~~~~~

``signoff run -j 2`` on the tree of commit f67bcfe in a clean clone, two runs at a time as on the 2-core CI machine, took 71.3 CPU minutes (4,138 s user and 140 s system, from ``/usr/bin/time``) and 37.9 minutes. A ``make mc`` of 300 samples ran six runs at a time on the same 8 cores for most of it, and eight ngspice runs at once slow one another, so the figure is high by an amount we did not measure. The same configuration before the corner ff_rc_high_m40 and the present start-up, on the tree of commit cbe3a0c with the machine otherwise quiet, took 58.9 CPU minutes. The benches' share, summed from each run folder's file times in the run of commit f67bcfe:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
     - Slowest run, s
   * - startup
     - 144
     - 17.0
     - 12.7
   * - trim
     - 45
     - 18.8
     - 63.5
   * - dc
     - 32
     - 6.0
     - 13.3
   * - tc
     - 10
     - 1.7
     - 12.8
   * - trimdnl
     - 5
     - 4.2
     - 56.9
   * - loop
     - 32
     - 4.2
     - 10.3
   * - release
     - 4
     - 2.3
     - 37.4
   * - startup under no_startup
     - 64
     - 13.7
     - 22.8
   * - tc under pnp_ratio_6
     - 10
     - 3.8
     - 29.4
   * - trim under pnp_ratio_6 and trim_tap_short
     - 10
     - 8.8
     - 62.5

The locked corner ff_rc_high_m40 added 4 start-up runs, 2 dc and 2 loop runs, and 4 start-up runs under no_startup.

Earlier changes made room for the faults and for the layout:

- The tc bench walks its eleven temperatures as operating points, each started from the nodesets of the one before, in place of a dc sweep that signoff's HSPICE compatibility mode solves from scratch at every point. At tt_27 and 3.0 V it reads 47.784 against 47.789 ppm/C and runs in 15.6 s against 30.1 s. The faulted copy of pnp_ratio_6 runs it again.
- The start-up bench gives the 1 ms ramp a step limit of 10 us, which took its run from about 10 s to about 5 s. A step limit of 3 or 4 us on the 1 us ramp moved its settle time by up to 3.4 us at three slow points, so that ramp keeps 2 us.
- Every ngspice run reads the netlist in about 10 s, its kit models and 2,500 devices, and under signoff's HSPICE compatibility mode every op and every point of a dc sweep solves from scratch, in 1,200 to 2,000 Newton iterations. trimdnl's 64-code dc sweep took 4 CPU minutes a corner. It now reads the 64 codes from one transient with a 40 us hold a code, 12 time constants of vref. At tt_27 its values lie within 0.7 uV of the sweep's, and tests/sweep.test holds a stand-in of the string and tree to 2 uV against one op per code.
- The trim bench read eleven ops in its first run. It now reads the untrimmed op and then codes 32, 0, 63 and each bit flipped from one transient in the same deck, and the untrimmed points at 3.0 and 3.6 V in the second run. Sample 37 at tt_27 gives the same untrimmed output, code and trimmed error as before and a bit-weight error of 0.1254 against 0.1234 LSB, in 22 s against 49 s.
- The trim bench now runs in one ngspice session. The transient's start op is the untrimmed output, and the deck then calls benches/trim_follow.tcl, which picks the code from the values the deck wrote and writes the ops at 3.0 and 3.6 V for the deck to source. The second parse of the netlist, the separate untrimmed op and its repeat in the second run are gone, and the repeat's 1 uV check with them, since one session cannot change the mismatch draw. tests/sweep.test holds the start op and the follow-on ops at the picked points, each to 1 uV, to ops from scratch in a deck the test writes on the stand-in. In a ``signoff sim`` of the trim bench at tt_27, every figure of the 41 runs repeats the run of commit 8fa2dbc to the printed digits, and sample 1 alone took 25.3 s against 37 s.
- Every simulation runs on KLU, which took 14 % off a start-up run. The dc bench goes back to the sparse solver, since the kit's noise analysis does not run under KLU.

On the packed floorplan the 1 ms ramp at fs_125 stalled under the trapezoidal rule, with nanosecond steps near 1 us where the supply is a few millivolts and the start-up stacks' inner nodes hang on leakage alone. One such run had not finished after 4.5 minutes. The start-up bench now runs its slow ramps with Gear integration and keeps the trapezoidal rule on the 1 us ramp, where Gear at the 2 us step limit moved the settle time at ss_27 from 30.2 to 38.7 us. At a 0.5 us limit the two rules read 30.7 and 31.0 us there. Gear's run at fs_125, 3.0 V and the 1 ms ramp took 110 s alone, so the bench's minutes went from 1.2 to 5.5. In the run of commit 8fa2dbc, eight runs at a time, the bench's 144 runs took 22.2 minutes, the slowest 84 s.

The whole ``.ci/run`` of commit 7c3754d in a clean clone with an empty HOME, on two cores under ``taskset -c 0,1``, took 111.1 CPU minutes (6,474 s user and 191 s system) and 62.0 minutes, over the budget of 90 CPU minutes and the CI limit of 60 minutes. Its dc bench took 10.1 minutes against 6.0 on the fourteen-row layout, so the packed netlist is slower as a whole and not only on the start-up's slow ramps. We found two causes by reading ngspice's own counts on single runs.

- Every operating point from scratch takes about 1,700 Newton iterations on both layouts, 1,683 on the packed one and 1,511 on the fourteen-row one of commit 80bb9e5 at tt_27 and 3.0 V. Dynamic gmin stepping stops at a gmin near 6.8 nS, where a shunt of that size on every node still holds the core at zero current and the off state ends in a fold, and true gmin stepping then finds the operating point. This is not new with the packed floorplan.
- Each iteration costs more. The folded rows face each other head to head, 0.21 um apart, and the coupling between facing heads joins nodes of a string that lie far apart along it, so the matrix of a string becomes a mesh. KLU's fill-in grew from 10,198 to 29,125 entries, and that op took 2.70 s against 2.08 s on the fourteen-row layout. Removing the 2,685 coupling capacitors between resistor nodes that are not neighbours along a string, as a trial on a copy of the netlist only, brought the fill-in back to 9,080 and the op from 3.49 to 2.18 s, and a start-up run from 6.60 to 5.87 s. On the sparse solver, which the dc bench needs for its noise runs, the fill-in grew from 6,742 to 25,971 and the op took twice as long. The couplings are real, and a shield between facing heads would have to lie in poly, li1 and metal1 within the 0.21 um gap, so we keep them.

The 452 dummy resistors of the folded strings are not a cause. Without them the dc run at tt_27 and 3.6 V took 18.0 s against 18.6 s, and a netlist took 2.15 s to read against 2.49 s. The dc bench cannot move its solves other than the noise runs to KLU. On KLU the seeded solves after the first failed at every 125 C corner, so it stays on the sparse solver.

The stall of the 1 ms ramp at fs_125 lies in its first microseconds. At 0.5 us, with the supply at 1.5 mV, the inner nodes of inject_p's stack sit above the supply, up to 3.8 mV, with only leakage to bring them down. The first 3 us take 30,904 Newton iterations for 883 accepted points, 73 s under Gear and 81 s under the trapezoidal rule, so Gear does not remove the stall. Setting itl4, chgtol, abstol, vntol or trtol in the control block did not change the iteration count.

The trim bench in one session and the independent benches in one deck a supply then brought the whole run back within its budget. The clean-clone ``.ci/run`` of commit a14880f, with an empty HOME and CI=true on two cores under ``taskset -c 0,1`` and nothing else on the machine, took 79.4 CPU minutes (4,622 s user and 142 s system) and 45.1 minutes. Its spec benches took 1,727 s and its faults 532 s. The same run of commit fc8eeec, before the independent benches' change, read 90.6 CPU minutes and 51.1 minutes while we ran other simulations on the other cores, so we do not take that figure as the bench's own.

The bench minutes are about three times each bench's slowest run on a quiet machine, from single runs of the extracted netlist. The trim bench's went from 1.5 to 1.3 minutes with its run of 25 s, trimx's from 1.9 to 1.8 with 35 s and tcx's from 4.1 to 2.8 with 55 s.

Monte Carlo
-----------

We have not run ``make mc`` on the packed floorplan. ``make mc RUNS=300 JOBS=6`` at commit 8842818 ran the trim bench at tt_27 on 300 mismatch samples of the extracted netlist of the fourteen-row layout with the present start-up, six runs at a time while the timed ``signoff run -j 2`` shared the machine, so we give no CPU figure for it. Its report and the histogram of the untrimmed output, build/mc/report.txt and build/mc/untrimmed.png, name that run:

.. list-table::
   :header-rows: 1

   * - Figure
     - 300 samples
     - 40 samples, ``signoff run``
   * - untrimmed sigma at 3.0 V
     - 2.28 mV
     - 2.22 mV
   * - untrimmed sigma at 3.6 V
     - 2.28 mV
     - 2.22 mV
   * - mean untrimmed output at 3.3 V
     - 301.50 mV
     - not reported
   * - worst trimmed error
     - -0.94 mV (sample 192)
     - -0.79 mV (sample 9)
   * - samples outside +/-1 mV after trim
     - 0 of 300
     - 0 of 40

The histogram's 1 mV bins run from 294 to 309 mV with 55 samples in the fullest, 301 to 302 mV. The 40-sample figure lies 3 % under the 300-sample one, inside the 11 % spread of a 40-sample sigma. The run of commit 27bb34d, before the present start-up cells renumbered the devices, read 2.48 mV on 300 samples, and the schematic before the layout 2.47 mV. The 300 draws are other draws each time the devices are renumbered, and the sigma of 300 draws spreads by about 4 % on its own, so the move of 8 % is about two of those spreads. At the operating point the start-up cells draw no current from the core but their gates' leakage, so we read the move as another draw, and did not test that further.

Independent benches
-------------------

trimx and tcx re-derive the bit weights and the box TC apart from the trim and tc benches, with their own code in tcl/crosscheck and one operating point from scratch a point. trimx reads code 32 and each single flip at 3.3 V, seven ops in one deck. tcx reads code 32 at -40, -15, 0, 27, 55, 85, 110 and 125 C at 3.0 and at 3.6 V, one deck of eight ops a supply in one run, and takes the box TC over each supply's points. Each point once had a deck of its own. On the run of commit 8fa2dbc, ``make independent`` read the same figures both ways but for the last digit of one shift, in 173 against 258 CPU seconds on two cores. The trim bench takes its shifts from one transient through the codes and the tc bench from a walk of seeded operating points 16.5 C apart, so the two routes share neither deck nor code.

``make independent`` runs both through ``signoff sim`` at tt_27 and at the corner of the largest tc_box value of the last ``signoff run``, and fails unless each bit shift lies within 2 % of the trim bench's and each box TC within 2 ppm/C of the tc bench's. ``make test`` runs it after ``signoff run``. On the run of commit cbe3a0c at two runs a time, the worst TC corner was ff_27 at 3.0 V, and:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27
     - ff_27
   * - largest bit-shift difference
     - 0.205 % on bit 0, 0.90535 against 0.90350 mV
     - 0.156 % on bit 0, 0.90481 against 0.90340 mV
   * - other bits
     - 0.022 % or less
     - 0.012 % or less
   * - box TC at 3.0 V
     - 47.629 against 47.784 ppm/C
     - 48.517 against 48.664 ppm/C
   * - box TC at 3.6 V
     - 47.533 against 47.692 ppm/C
     - 48.423 against 48.569 ppm/C

tcx reads 0.15 ppm/C low at every point because its eight temperatures miss the top of the curve that the walk's 59 C point catches. Bit 0's shift differs by 1.9 uV, of the order of the transient's 5.2 uV error on a code step of the stand-in that tests/sweep.test lists as a miss (sweep.stepped.codes).

Sigma shares
------------

``make sigma`` splits the untrimmed sigma by group, with the kit's devices copied under new names with the mismatch switch on and one group of cells pointed at the copies at a time. On the present schematic, at 3.0 V, tt, 27 C and code 32, on seeds 1 to 40 (441 runs, 235 s on 7 processes):

.. list-table::
   :header-rows: 1

   * - Group
     - Cells
     - Sigma
   * - amplifier pair
     - diffpair_cc
     - 1.71 mV
   * - mirror degeneration
     - degeneration_core, degeneration_bias, degeneration_output
     - 1.03 mV
   * - core mirror
     - mirror_row
     - 0.71 mV
   * - core resistors
     - r1, r2
     - 0.64 mV
   * - amplifier load
     - mirror_row_n
     - 0.44 mV
   * - load degeneration
     - degeneration_load, degeneration_second
     - 0.39 mV
   * - output string
     - string_low, string_trim
     - 0.31 mV
   * - PNPs
     - pnp8_cc
     - 0.20 mV
   * - everything else
     - the start-up, power-on hold, bias, cs_n, mim_comp and trim_tree cells
     - 0.02 mV
   * - root sum of squares
     -
     - 2.32 mV
   * - every group on the copies, and the kit's own run
     -
     - 2.31 mV

With every group on, the copies repeat the kit's own vref on every seed to under 1 uV, and the groups' shifts add up to the all-on shift within 0.024 mV on every seed. The input pair is now the largest share. The mirror's own mismatch fell to 0.71 mV, and its resistors' 1.03 mV is the floor that the degeneration section below expects.

Degeneration
------------

Without degeneration the untrimmed sigma was 4.37 mV, with the core mirror, the input pair and the amplifier load as the largest shares (the architecture, Budget). The mirror's gate area could not grow, because a 22.5 um wide unit broke the 15 um latch-up rule and the kit models end at l = 20 um. A source resistor divides a device's share of the current error by 1 + gm R and adds its own mismatch times gm R / (1 + gm R). One unit of res_high_po varies by about 2.1 % in the kit's model, body and head together, so the resistor's share sets a floor near gm R = 2.

- The mirror units run at a gm/ID of 9.6 per V at tt and 27 C, so 0.2 V gives a gm R of about 1.9. At ss, -40 C and 3.0 V the main devices keep 0.39 V of VSD against 0.16 V of vdsat. The cascodes and their nodes do not move.
- The load units run at a gm/ID of 16.9 per V, so 0.12 V gives a gm R of about 2. The load's x-side device keeps 0.81 V of VDS at ss and -40 C, and 0.54 V at ff and 125 C.
- By hand this takes the mirror's share from 2.6 to about 1.3 mV and the load's from 1.5 to about 0.6 mV, about 2.9 mV in all with the input pair unchanged at 800 um2 a side. The pair did not need to grow.

.. list-table::
   :header-rows: 1

   * - Figure at 3.0 V
     - Before
     - After
   * - untrimmed sigma, tt_27, seeds 1 to 40
     - 4.37 mV
     - 2.27 mV
   * - untrimmed sigma, tt_27, seeds 41 to 80
     - 3.99 mV
     - 2.31 mV
   * - phase margin and unity frequency, ss_m40
     - 73 degrees at 0.30 MHz
     - 108 degrees at 1.27 MHz
   * - phase margin and unity frequency, ff_125
     - 85 degrees at 0.16 MHz
     - 110 degrees at 0.73 MHz

These figures are from the degeneration alone, before the present start-up and cs_n's resistor. The trim bench read both seed sets in one 80-sample run, and the figure before the change on seeds 41 to 80 comes from a scratch deck that repeats the trim bench's untrimmed point. The loop figures come from scratch decks broken at cs_n's gate and read by Tian's method. The loop bench, which reads Middlebrook's double injection at the same break, gives 83 to 108 degrees over every corner on the present schematic.

Open items
----------

- The over-temperature rows of the locked limits are not measured, since ot is not built yet. The broken loop with start held high has a right-half-plane pole at ff_rc_high_m40 and 3.6 V, whose source we have not found (Start-up).
- loop_gain reads 53.9 to 54.8 dB against the 80 dB of the architecture's budget. bias_p's gate follows the mirror through bias_n, so the second stage's output follows a current ratio and the stage adds only a few dB. Line regulation, which the budget row guards, reads 0.188 mV at worst. Raising the gain needs a second-stage load whose bias does not follow the mirror gate, which the self-biased core has no source for.
- The supply rejection at 1 kHz (32 to 35 dB) and the noise (19 to 51 uV rms) miss their stretch rows, and so does the area, 140,870 um2.
