bgr300 wiring capacitance
=========================

The layout of bgr300 adds wiring capacitance to every net of the schematic. We read it on the five nets that set the loop and the output. These are the mirror gate gate, the first stage's output x, the output vref, and the two branch tops a and b of the core. The total capacitance on vref must stay under 17 pF for the output to settle, and the bench loads vref with 5 pF of it (the architecture, Budget).

Report
------

``make wiring`` runs ``signoff extract signoff/bgr300.toml``, which writes the flat netlist build/extracted/bgr300.spice with the schematic's net names. It then runs ``tclsh benches/wiring.tcl build/extracted/bgr300.spice build/wiring/report.txt``, whose library is tcl/wiring/report.tcl.

- Every capacitor line of the netlist is wiring. A net's total is the sum of every capacitor that touches it, to vss or to any other net.
- The MIM units are device instances and are not counted.
- The largest partners of a net are the three nets with the most capacitance to it, summed over every capacitor between the two. Equal values are listed in the order of their names.
- vref's wiring plus the 5 pF load is judged against the 17 pF budget, and the report gives the margin.
- The report gives a less b in percent of their mean, since the layout is meant to draw the two alike.

The budget is a gate. When it is missed the report is still written and says so, and the script then exits 1 with one message. An input that cannot be read exits 2 with one message and writes no report, as signoff does for a configuration it cannot read. That covers a missing netlist, a capacitor line of other than four fields or one that continues on a second line, a value that is not a plain number of farads, a negative one included, and a net of the five with no capacitor. Any element other than a device instance or a capacitor fails too, since a resistor would mean that resistance extraction had split the nets.

tests/wiring.test holds the report to totals worked by hand on a small netlist, with partners written in rising and in falling order. It runs the script on a vref 1 fF either side of the budget and on each kind of bad input.

Present layout
--------------

``make wiring`` on the present layout, at commit 2958679, gave this report:

.. code-block:: text

   Wiring capacitance from build/extracted/bgr300.spice

   net     wiring fF  largest partners in fF
   gate      850.230  x 377.360, vdd 171.810, vss 111.160
   x         611.605  gate 377.360, vss 110.380, load 49.501
   vref       22.885  vss 14.841, vdd 3.465, trim[5] 0.796
   a         261.681  b 75.879, vdd 75.444, vss 46.180
   b         219.016  a 75.879, vdd 70.958, t63 25.207

   figure                                          value  unit
   vref wiring plus the 5 pF load               5022.885  fF
   vref settle budget, total under             17000.000  fF
   vref margin                                 11977.115  fF
   vref settle budget                                met
   a less b, of the mean of a and b               17.752  %

- vref's wiring is small beside its load, so the budget is met with most of it to spare. vref_discharge sits beside the tree in the top row, and vref joins it on a metal4 track in the channel above that row.
- Of the capacitance between gate and x, 323.2 fF lies inside mim_comp, between its plates outside the MIM dielectric, as signoff's extraction of mim_comp alone showed on the layout before. It adds to the Miller capacitance of the 30 units. The rest runs where the two nets' columns and tracks lie side by side on the 0.8 and 0.9 um pitches.
- a and b are not drawn alike. In the packed floorplan a also runs to inject_p in the string row, on a column of its own in the right margin, and the two couple 75.9 fF to each other on neighbouring tracks in the channel between the mirror and the core row. a less b reads 17.8 %, against 6.4 % on the layout of fourteen rows. The loop and start-up rows are judged with this wiring in ``signoff run``.

Hand check of vref
------------------

vref leaves the trim tree's output on a metal3 riser of the tree's 0.6 um trunk width. A port leg of the same width rises from the tree's pin to the top edge of the block. The tree sits in the top row, so both are short.

- The riser starts on the output's metal1 strap 2.67 um below the tree's top edge.
- The leg starts at the foot of the tree's 0.6 um pin and rises 4.6 um to the block's top edge. On that layout the channel above the top row was 4.0 um high, two gaps of 1.5 um and one 1 um track for the tree's vdd.
- The metal3 thus runs 6.67 um, from 578.50 to 585.17 um in the block, an area of 4.002 um2 with 14.54 um of edge.

The kit gives metal3 an area capacitance of 12.37 aF/um2 and a fringe of 40.99 aF/um to the substrate (the sky130A Magic technology, extract section, metal3, and the same figures in the sky130_fd_sc_hd technology LEF, layer met3).

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Extracted
     - Extracted over hand
   * - vref's metal3, riser and leg, against vref's total in the report
     - 0.646 fF
     - 4.541 fF
     - 7.03
   * - the leg above the tree, 0.6 x 4.6 um with nothing below it
     - 460.4 aF
     - 460.4 aF
     - 1.000

The hand check below was made on the layout of fourteen rows before vref_discharge, when vref's total read 4.541 fF. We have not repeated it on the packed floorplan, where the channel above the tree and so the leg are shorter. The hand figure and that total differ by a factor of 7, far more than 1.5. The metal3 wire is only a small part of the net, and most of vref lies inside the tree.

- vref includes the tree's output node, a metal1 strap of 1.3 x 10.3 um over the drains of the last mux, with 2.24 um2 of local interconnect and a metal2 landing. The node of vref in signoff's flat extraction holds exactly the hand's metal3, 4.002 um2 and 14.54 um of edge, beside these.
- The strap crosses the metal2 gate tracks of every level, which run the full width of the tree. Its couplings to trim1 to trim5 (1.264 fF), to their complements xtree_trimb1 to xtree_trimb5 (1.195 fF), to the inputs of the last mux xtree_l5_0 and xtree_l5_1 (0.601 fF) and to vdd (0.145 fF) make up 3.204 fF of the total. The rest goes to vss.
- Where the geometry is the hand's alone, the leg above the tree, Magic's own figure agrees with the hand to within 0.01 %. The extracted figure of that row is node vref of bgr300.ext from Magic 8.3's hierarchical extraction of build/mag/bgr300.mag (``extract all`` with no resistance and the kit's magicrc, in a scratch folder). The node of vref in the flat netlist is from build/signoff/bgr300.extract/cells/bgr300/flat.ext, which ``make wiring`` leaves.
