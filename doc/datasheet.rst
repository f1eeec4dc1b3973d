bgr300 datasheet
================

bgr300 is a trimmed 300 mV bandgap reference for supplies of 3.0 to 3.6 V, drawn on SKY130's 5 V devices from the tamematch primitives alone. A six-bit code moves the output in steps of 0.905 mV over 57 mV, so a part can be trimmed to within 1 mV of 300 mV at 27 C. The step is the LSB at tt_27 that the Verilog model takes from the signoff run of commit 987eb5a. The block is 403.0 x 349.5 um, and the specification gives its supply current.

Release 1 is not cut yet. Every row below is judged on the netlist extracted from the layout, and the specification says which rows are missed and which of them stand in signoff/pending.

Design
------

- The core is a PNP pair of 1 : 8 units in one common-centroid array, pnp8_cc, with the two branch resistors R1a and R1b and R2 in series with the eight units.
- A cascoded PMOS mirror with source degeneration feeds both branches, the output branch and the amplifier's tail.
- A two-stage amplifier, a PMOS pair with an NMOS mirror load and then an NMOS common source, drives the mirror gate, with a Miller capacitor of 30 MIM units.
- The output branch carries a quarter of a core branch through a string of resistor units. A tree of transmission gates, switched by trim[5] to trim[0], puts one of its 64 taps on vref.
- A start-up comparator holds an injection current into branch A until Q1 carries most of its running share, and a power-on hold keeps the mirror gate at vdd while a fast supply ramp rises.

The design notes *bgr300* give the circuit, the layout and the figures in full.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - power
     - 3.0 to 3.6 V
   * - vss
     - ground
     - the substrate, every P+ ring and the core's collectors
   * - vref
     - output
     - the reference, 588 to 656 kOhm of source impedance at 1 Hz over the corners, for a load of 5 pF or less and no dc current
   * - trim[5] to trim[0]
     - input
     - the trim code, a bit set at vdd and clear at vss, trim[5] the most significant; code 32 (100000) is the untrimmed output

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Checked by
   * - schematic
     - bgr/bgr300.spice
     - LVS against the layout in ``signoff run``
   * - layout
     - build/mag/bgr300.mag, built by ``make layout``
     - DRC, LVS and extraction in ``signoff run``
   * - LEF
     - bgr/bgr300.lef, written by bgr/layout.tcl
     - the lef check and the rebuilt check of ``signoff run``, and the lef_not_rebuilt fault
   * - xschem symbol
     - bgr/bgr300.sym
     - tests/views.test netlists it with the kit's xschemrc, compares the call with the schematic's ports, and simulates a testbench drawn from it at code 32, tt and 27 C against signoff's dc bench
   * - Verilog model
     - bgr/bgr300.v
     - ``make model`` holds its 64 codes within 0.1 LSB of the trimdnl bench's table at tt_27

The schematic and the LEF name the trim pins trim[5] to trim[0]. The LEF gives vref as an output, the trim pins as inputs, and vdd and vss as power and ground over the full metal1 spines on the block's right and left edges. tests/views.test holds the port names and directions of the LEF, the symbol, the model and the schematic to one list. The symbol's bus trim[5:0] netlists as trim[5] to trim[0], in the schematic's order, and the Verilog model takes the code as the bus trim[5:0]. It takes vdd, vss and vref as real ports, as Icarus Verilog 13 does with ``-g2012``. It gives vref from the code with the untrimmed output and the LSB at tt_27, and puts vss on vref while vdd - vss is under 3.0 V or the code holds an unknown bit. Above 3.6 V vref still follows the code. Each of the three conditions, a supply under 3.0 V, a supply over 3.6 V and an unknown code, warns once as it begins and again each time it begins anew, so a code that went unknown while the supply was low is reported when the supply returns.

Specification
-------------

Each row's worst figure after extraction, with the corner, supply, ramp or sample where it falls, from ``signoff run -j 8`` at commit 8fa2dbc, on the packed floorplan. benches/datasheet.py wrote the table from that run's spec/table.md, and a row takes the specification's words for it where the specification gives them. ``make datasheet_check``, in ``make test``, fails when the last ``signoff run`` gives any other figure or row.

Every binding row is met. The temperature coefficient is swept at the five process corners with typical resistors and capacitors and without mismatch. High resistors and capacitors raise it, and mismatch spreads it. The line-regulation figure holds the error of the solve from scratch that starts the supply walk at ngspice's default tolerances, so it is an upper bound. Stretch rows gate nothing. The supply rejection, the noise and the area miss theirs, and the amplifier gain misses the goal set on its row, which stands in signoff/pending. The over-temperature rows are not measured, since ot is not built yet, and stand in signoff/pending too.

The noise row is read at tap t32 under the trim tree, with the tree's thermal noise at 16.4 kOhm and 398 K added in power. In the ``signoff run -j 8`` at commit 8fa2dbc it read 51.3 uV rms at worst, at sf_m40 and 3.6 V, and missed its stretch limit. The kit's noise analysis reads low or nan through a fully-on nfet_g5v0d10v5, and six lie in series between the tap and vref. The direct reading at vref is therefore not a valid figure, so the dc bench prints it apart, judged by no row, and we give no figure for it.

.. include:: figures/spec_table.rst

Trim procedure
--------------

The trim takes place once for each part, at 27 C and 3.3 V, so it keeps the part's own mismatch.

1. Read vref at code 32, the untrimmed output.
2. Read vref with each bit of code 32 flipped alone, six readings, and take each bit's shift from code 32.
3. Predict each code's output as the untrimmed output plus the shifts of the bits it flips from code 32, and take the code whose prediction lies nearest 300 mV. tcl/trim/pick.tcl is this routine.
4. Apply that code. The trimmed error is read at 3.0 and 3.6 V and the larger one counts.

The trim bench runs the same steps on each corner and sample.

Plots
-----

benches/datasheet.py draws these from the run folders of the signoff run that the specification names and from the last ``make mc``, and each plot's title names its run. The first three are from the run of commit 8fa2dbc. The histogram is from the ``make mc`` of the fourteen-row layout, which we have not run again on the packed floorplan.

.. figure:: figures/tc.png

   vref at code 32 and 3.0 V over temperature at the five process corners, from the tc bench's operating points.

.. figure:: figures/trim.png

   vref over the 64 codes at 3.3 V and 27 C at the five process corners, from the trimdnl bench.

.. figure:: figures/startup.png

   vref on the 1 us and the 1 ms supply ramps with a 5 pF load, at tt_27 on both supplies, at ff_rc_high_m40 with 3.0 V, the slowest point of the corners at 35.4 us, and at ss_m40 with 3.0 V, the corner of the slowest mismatch sample.

.. figure:: figures/mc.png

   The untrimmed output at tt_27 on 300 mismatch samples of the extracted netlist.
