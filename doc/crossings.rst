Crossings
=========

The locked corners vary the process and the temperature at a corner supply of 3.3 V, and the binding rows hold at 3.0 and 3.6 V. The trim bench runs only at the 27 C corners, and every corner takes the kit's typical resistors and capacitors. We ran the shortest bench of each block once at the crossings of those ranges, to see whether a block stops working where two ranges meet.

The crossings are these:

- ss at -40 C with 3.0 V, ff at 125 C with 3.0 and 3.6 V, and sf and fs at -40 and 125 C, which are corners of the locked limits taken at one supply.
- The kit's resistor and capacitor corners set against the transistor corner, high with ff and low with ss, at -40, 27 and 125 C. signoff/crossings.toml adds these six corners to signoff/bgr300.toml.

At each crossing ``make crossings`` runs three benches through ``signoff sim`` on the extracted netlist, with no mismatch:

- the dc bench at 3.0 and 3.6 V, whose operating point is solved from scratch,
- the trim bench, whose untrimmed point is at 3.3 V and whose trimmed error is the larger of 3.0 and 3.6 V after a pick at the crossing's own temperature,
- the start-up bench on the 1 us ramp at 3.0 and 3.6 V.

Results
-------

The table is the one that ``make crossings`` wrote to build/crossings/table.rst, from the run of the tree of commit 5d49854 (1,271 CPU seconds, 10.2 minutes on 8 cores). The untrimmed and trimmed columns come from the one trim run of the crossing, so they repeat on both supplies. Rows missed are those that ``signoff sim`` printed as missed at the crossing on either supply, stretch rows left out.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Supply, V
     - vref, mV
     - core, uA
     - Idd, uA
     - line, mV
     - settle, us
     - final, mV
     - untrimmed, mV
     - trimmed error, mV
     - Rows missed
   * - ss_m40
     - 3.0
     - 300.18
     - 2.001
     - 11.40
     - 0.082
     - 47.0
     - 300.18
     - 300.22
     - 0.263
     - none
   * - ss_m40
     - 3.6
     - 300.26
     - 2.001
     - 12.07
     - 0.082
     - 42.5
     - 300.26
     - 300.22
     - 0.263
     - none
   * - ff_125
     - 3.0
     - 299.16
     - 2.007
     - 10.18
     - 0.093
     - 41.7
     - 299.16
     - 299.21
     - 0.154
     - none
   * - ff_125
     - 3.6
     - 299.25
     - 2.007
     - 10.74
     - 0.093
     - 46.1
     - 299.25
     - 299.21
     - 0.154
     - none
   * - sf_m40
     - 3.0
     - 299.42
     - 1.996
     - 11.23
     - 0.084
     - 46.6
     - 299.42
     - 299.46
     - 0.398
     - none
   * - sf_m40
     - 3.6
     - 299.50
     - 1.996
     - 11.93
     - 0.084
     - 49.7
     - 299.50
     - 299.46
     - 0.398
     - none
   * - sf_125
     - 3.0
     - 298.95
     - 2.005
     - 10.05
     - 0.092
     - 49.3
     - 298.95
     - 299.00
     - -0.150
     - none
   * - sf_125
     - 3.6
     - 299.04
     - 2.005
     - 10.72
     - 0.092
     - 45.3
     - 299.04
     - 299.00
     - -0.150
     - none
   * - fs_m40
     - 3.0
     - 300.22
     - 2.001
     - 11.46
     - 0.084
     - 44.2
     - 300.22
     - 300.26
     - 0.302
     - startup_settle
   * - fs_m40
     - 3.6
     - 300.30
     - 2.001
     - 12.21
     - 0.084
     - 51.9
     - 300.30
     - 300.26
     - 0.302
     - startup_settle
   * - fs_125
     - 3.0
     - 299.52
     - 2.009
     - 10.28
     - 0.092
     - 42.8
     - 299.52
     - 299.56
     - -0.482
     - none
   * - fs_125
     - 3.6
     - 299.61
     - 2.009
     - 10.86
     - 0.092
     - 45.7
     - 299.61
     - 299.56
     - -0.482
     - none
   * - ff_rc_high_m40
     - 3.0
     - 300.05
     - 2.000
     - 10.10
     - 0.097
     - 50.9
     - 300.05
     - 300.10
     - 0.148
     - startup_settle
   * - ff_rc_high_m40
     - 3.6
     - 300.15
     - 2.000
     - 10.88
     - 0.097
     - 79.6
     - 300.15
     - 300.10
     - 0.148
     - startup_settle
   * - ff_rc_high_27
     - 3.0
     - 301.58
     - 2.010
     - 9.73
     - 0.100
     - 53.0
     - 301.58
     - 301.63
     - -0.228
     - startup_settle
   * - ff_rc_high_27
     - 3.6
     - 301.68
     - 2.010
     - 10.32
     - 0.100
     - 50.8
     - 301.68
     - 301.63
     - -0.228
     - startup_settle
   * - ff_rc_high_125
     - 3.0
     - 299.12
     - 2.008
     - 9.16
     - 0.106
     - 47.6
     - 299.12
     - 299.17
     - 0.123
     - startup_settle
   * - ff_rc_high_125
     - 3.6
     - 299.22
     - 2.008
     - 9.62
     - 0.106
     - 53.4
     - 299.22
     - 299.17
     - 0.123
     - startup_settle
   * - ss_rc_low_m40
     - 3.0
     - 299.98
     - 2.000
     - 12.95
     - 0.070
     - 40.2
     - 299.98
     - 300.01
     - 0.050
     - none
   * - ss_rc_low_m40
     - 3.6
     - 300.05
     - 2.000
     - 13.80
     - 0.070
     - 35.4
     - 300.05
     - 300.01
     - 0.050
     - none
   * - ss_rc_low_27
     - 3.0
     - 301.53
     - 2.010
     - 12.39
     - 0.073
     - 44.2
     - 301.53
     - 301.56
     - -0.283
     - none
   * - ss_rc_low_27
     - 3.6
     - 301.60
     - 2.010
     - 13.26
     - 0.073
     - 38.8
     - 301.60
     - 301.56
     - -0.283
     - none
   * - ss_rc_low_125
     - 3.0
     - 299.69
     - 2.008
     - 11.62
     - 0.078
     - 43.1
     - 299.69
     - 299.72
     - -0.314
     - none
   * - ss_rc_low_125
     - 3.6
     - 299.76
     - 2.008
     - 12.41
     - 0.078
     - 39.0
     - 299.76
     - 299.72
     - -0.314
     - none

The block works at every crossing. Every solve from scratch lands on the running state with 2.00 uA in the core branch, the line stays under 0.11 mV, the supply current under 14 uA, and the untrimmed output within 299.0 to 301.6 mV.

The start-up is the block that misses. startup_settle reads over 50 us at each of the three crossings of ff with high resistors and capacitors, 79.6 us at -40 C and 3.6 V the worst of the study, against 52.4 us at ff_m40 with typical ones. The high corner is slower than typical ff at every temperature and on both supplies. We did not separate the resistors' share of that from the capacitors'. fs_m40 at 3.6 V, 51.9 us, is a point of the locked rows that ``signoff run`` already reads as missed. Both are the second engagement of the comparator that keeps bgr300:spec:startup_settle* open, with its seven attempts in doc/bgr300.rst, and the row tamematch:study:crossings of signoff/pending lists the new cases with their figures.

At -40 and 125 C the trimmed error is that of a pick made at the crossing's temperature, which the trim procedure never does. It stays within 0.49 mV.
