Resistor unit
=============

Every resistor of bgr300 is a whole number of one res_high_po unit, so the ratios of R1, R2 and the output string hold over temperature and the res corners. The unit is set by the trim LSB and the output branch current.

Choice
------

- The LSB target is 0.8 to 1.0 mV (the architecture, Budget). We take 0.9 mV.
- The core mirror mirror_row has branch units in the ratio 4 : 4 : 1, so the output branch carries a quarter of the 2 uA core branch current, 0.5 uA.
- The unit is therefore 0.9 mV / 0.5 uA = 1.8 kOhm.

The kit's res_high_po model has one head of 345.83 Ohm um over (weff + 0.1558 um) and a body of 325 Ohm a square over a length l + 0.247 um, with weff = w - 0.001 um at the typical corner. At w = 0.69 um and l = 2.7 um the head is 409.4 Ohm and the body 1390.1 Ohm, 1799.5 Ohm in all. We keep w = 0.69 um because at 0.35 um the head, which has its own corner and no temperature coefficient in the model, would be 40 % of the unit instead of 23 %, and at 1.41 um the unit would need four times the area.

The run of ``res.unit.extracted`` in tests/res.test reads 1797.3 Ohm between taps t0 and t1 of the extracted string_trim at tt and 27 C, within 0.2 % of the hand figure.

Resistors
---------

.. list-table::
   :header-rows: 1

   * - Resistor
     - Target
     - Units
     - Value
     - Cell
   * - R1a, R1b
     - 620 kOhm
     - 344
     - 619.2 kOhm
     - r1, used twice
   * - R2
     - 60 kOhm
     - 33
     - 59.4 kOhm
     - r2
   * - Output string below tap 0
     - about 270 mV
     - 301
     - 541.8 kOhm
     - string_low
   * - Output string with taps t0 to t63
     - 63 steps of one LSB
     - 63
     - 113.4 kOhm
     - string_trim
   * - Mirror degeneration, groups A and B (2 uA)
     - 0.2 V drop
     - 56
     - 100.8 kOhm
     - degeneration_core, used twice
   * - Mirror degeneration, groups F and T (1 uA)
     - 0.2 V drop
     - 112
     - 201.6 kOhm
     - degeneration_bias, used twice
   * - Mirror degeneration, group C (0.5 uA)
     - 0.2 V drop
     - 224
     - 403.2 kOhm
     - degeneration_output
   * - Load degeneration, groups A and B (0.5 uA)
     - 0.12 V drop
     - 134
     - 241.2 kOhm
     - degeneration_load, used twice

With 0.5 uA in the string, tap t0 sits at 301 LSB, or 270.9 mV, code 32 at 333 LSB, or 299.7 mV, and code 63 at 364 LSB, or 327.6 mV. The trim range is thus 28.8 mV below and 27.9 mV above the untrimmed code, against the 25 mV each way that the budget asks. These are hand figures from the nominal unit. The bgr300 schematic sets the real currents, and its trim bench measures the range.

Each mirror group's degeneration resistor holds units in inverse proportion to the group's current, so every group drops the same voltage and the mirror keeps its ratios. The two load resistors are equal, since both load groups carry 0.5 uA.

Layout
------

Each resistor cell holds its units standing side by side at a 1.29 um pitch, joined in series alternately at their top and bottom heads, with two dummy units at each end of a row tied to the ring. r1, r2, string_low and the five degeneration cells fold their strings into seven to nine rows, and string_trim keeps one row at the trim tree's 2.2 um input pitch. A joint that is a pin leaves on metal2 past the P+ ring. The cells come from the dicts of r1, r2, string_low, string_trim and the five degeneration cells in cells/.
