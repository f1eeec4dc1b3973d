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

``make wiring`` on the present layout, at commit 750261b, gave this report:

.. code-block:: text

   Wiring capacitance from build/extracted/bgr300.spice

   net     wiring fF  largest partners in fF
   gate      790.522  x 382.310, vdd 163.510, nb 46.581
   x         640.575  gate 382.310, vss 101.760, qb 56.716
   vref       23.887  vss 10.505, por2 9.838, trim5 0.659
   a         378.573  vdd 108.540, vss 64.262, b 52.389
   b         355.194  vdd 104.640, vss 57.979, a 52.389

   figure                                          value  unit
   vref wiring plus the 5 pF load               5023.887  fF
   vref settle budget, total under             17000.000  fF
   vref margin                                 11976.113  fF
   vref settle budget                                met
   a less b, of the mean of a and b                6.372  %

- vref's wiring is small beside its load, so the budget is met with most of it to spare. Since vref_discharge sits left of the tree in the top row, vref also runs on a metal4 track in the channel above that row, beside por2, which adds about 19 fF, 9.8 fF of it to por2.
- Of the capacitance between gate and x, 323.2 fF lies inside mim_comp, between its plates outside the MIM dielectric, as signoff's extraction of mim_comp alone shows. It adds to the Miller capacitance of the 30 units.
- x now couples 56.7 fF to qb, whose track runs up to comp_p in the pair row. The loop bench reads 80.4 degrees at ss_m40 and 3.0 V with it, against 80.8 before.
- a and b are not drawn alike. Beyond their totals, their neighbours differ. On the layout before the present start-up, a ran beside the injection's last node inject7 with 30.4 fF and beside keep with 21.8 fF, and b beside gate and x with 38.9 and 33.1 fF. We have not read these partners again.

Hand check of vref
------------------

vref leaves the trim tree's output on a metal3 riser of the tree's 0.6 um trunk width. A port leg of the same width rises from the tree's pin to the top edge of the block. The tree sits in the top row, so both are short.

- The riser starts on the output's metal1 strap 2.67 um below the tree's top edge.
- The leg starts at the foot of the tree's 0.6 um pin and rises 4.6 um to the block's top edge. The channel above the top row is 4.0 um high, two gaps of 1.5 um and one 1 um track for the tree's vdd.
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

The hand check below was made on the layout before vref_discharge, when vref's total read 4.541 fF. The riser and the leg it covers did not change. The hand figure and that total differ by a factor of 7, far more than 1.5. The metal3 wire is only a small part of the net, and most of vref lies inside the tree.

- vref includes the tree's output node, a metal1 strap of 1.3 x 10.3 um over the drains of the last mux, with 2.24 um2 of local interconnect and a metal2 landing. The node of vref in signoff's flat extraction holds exactly the hand's metal3, 4.002 um2 and 14.54 um of edge, beside these.
- The strap crosses the metal2 gate tracks of every level, which run the full width of the tree. Its couplings to trim1 to trim5 (1.264 fF), to their complements xtree_trimb1 to xtree_trimb5 (1.195 fF), to the inputs of the last mux xtree_l5_0 and xtree_l5_1 (0.601 fF) and to vdd (0.145 fF) make up 3.204 fF of the total. The rest goes to vss.
- Where the geometry is the hand's alone, the leg above the tree, Magic's own figure agrees with the hand to within 0.01 %. The extracted figure of that row is node vref of bgr300.ext from Magic 8.3's hierarchical extraction of build/mag/bgr300.mag (``extract all`` with no resistance and the kit's magicrc, in a scratch folder). The node of vref in the flat netlist is from build/signoff/bgr300.extract/cells/bgr300/flat.ext, which ``make wiring`` leaves.
