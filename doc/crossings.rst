Crossings
=========

The locked corners vary the process and the temperature at a corner supply of 3.3 V, and the binding rows hold at 3.0 and 3.6 V. The trim bench runs only at the 27 C corners, and every corner takes the kit's typical resistors and capacitors. We ran the shortest bench of each block once at the crossings of those ranges, to see whether a block stops working where two ranges meet.

The crossings are these:

- ss at -40 C with 3.0 V, ff at 125 C with 3.0 and 3.6 V, and sf and fs at -40 and 125 C, which are corners of the locked limits taken at one supply, and ff_rc_high_m40, which the lock took from this study.
- The kit's resistor and capacitor corners set against the transistor corner, high with ff and low with ss, at -40, 27 and 125 C. signoff/crossings.toml adds five of these corners to signoff/bgr300.toml, and the sixth is locked.

At each crossing ``make crossings`` runs three benches through ``signoff sim`` on the extracted netlist, with no mismatch:

- the dc bench at 3.0 and 3.6 V, whose operating point is solved from scratch,
- the trim bench, whose untrimmed point is at 3.3 V and whose trimmed error is the larger of 3.0 and 3.6 V after a pick at the crossing's own temperature,
- the start-up bench on the 1 us ramp at 3.0 and 3.6 V.

Results
-------

The table is the one that ``make crossings`` wrote to build/crossings/table.rst, from the run of the tree of commit 8d66a3d with the bench changes of the commit after it, which touch no bench that the study runs (19 minutes on 8 cores, the CPU time not measured). The untrimmed and trimmed columns come from the one trim run of the crossing, so they repeat on both supplies. Rows missed are those that ``signoff sim`` printed as missed at the crossing on either supply, stretch rows left out.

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
     - 11.22
     - 0.082
     - 33.0
     - 300.17
     - 300.22
     - 0.263
     - none
   * - ss_m40
     - 3.6
     - 300.26
     - 2.001
     - 11.90
     - 0.082
     - 28.0
     - 300.26
     - 300.22
     - 0.263
     - none
   * - ff_125
     - 3.0
     - 299.15
     - 2.007
     - 10.15
     - 0.094
     - 28.9
     - 299.17
     - 299.20
     - 0.145
     - none
   * - ff_125
     - 3.6
     - 299.25
     - 2.007
     - 10.71
     - 0.094
     - 25.3
     - 299.24
     - 299.20
     - 0.145
     - none
   * - sf_m40
     - 3.0
     - 299.41
     - 1.996
     - 11.05
     - 0.084
     - 32.6
     - 299.41
     - 299.46
     - 0.398
     - none
   * - sf_m40
     - 3.6
     - 299.50
     - 1.996
     - 11.74
     - 0.084
     - 28.8
     - 299.54
     - 299.46
     - 0.398
     - none
   * - sf_125
     - 3.0
     - 298.94
     - 2.005
     - 10.03
     - 0.092
     - 29.5
     - 298.95
     - 298.99
     - -0.160
     - none
   * - sf_125
     - 3.6
     - 298.98
     - 2.005
     - 10.69
     - 0.085
     - 28.4
     - 299.02
     - 298.99
     - -0.160
     - none
   * - fs_m40
     - 3.0
     - 300.22
     - 2.001
     - 11.27
     - 0.084
     - 29.5
     - 300.23
     - 300.26
     - 0.302
     - none
   * - fs_m40
     - 3.6
     - 300.30
     - 2.001
     - 12.02
     - 0.084
     - 26.8
     - 300.28
     - 300.26
     - 0.302
     - none
   * - fs_125
     - 3.0
     - 299.51
     - 2.009
     - 10.26
     - 0.092
     - 27.1
     - 299.53
     - 299.56
     - -0.491
     - none
   * - fs_125
     - 3.6
     - 299.60
     - 2.009
     - 10.83
     - 0.092
     - 23.0
     - 299.58
     - 299.56
     - -0.491
     - none
   * - ff_rc_high_m40
     - 3.0
     - 300.05
     - 2.000
     - 9.91
     - 0.097
     - 36.2
     - 300.04
     - 300.10
     - 0.148
     - none
   * - ff_rc_high_m40
     - 3.6
     - 300.15
     - 2.000
     - 10.68
     - 0.097
     - 31.4
     - 300.18
     - 300.10
     - 0.148
     - none
   * - ff_rc_high_27
     - 3.0
     - 301.58
     - 2.010
     - 9.63
     - 0.100
     - 31.7
     - 301.57
     - 301.63
     - -0.228
     - none
   * - ff_rc_high_27
     - 3.6
     - 301.68
     - 2.010
     - 10.22
     - 0.100
     - 32.1
     - 301.71
     - 301.63
     - -0.228
     - none
   * - ff_rc_high_125
     - 3.0
     - 299.11
     - 2.008
     - 9.13
     - 0.106
     - 28.0
     - 299.12
     - 299.16
     - 0.113
     - none
   * - ff_rc_high_125
     - 3.6
     - 299.21
     - 2.008
     - 9.59
     - 0.106
     - 29.6
     - 299.20
     - 299.16
     - 0.113
     - none
   * - ss_rc_low_m40
     - 3.0
     - 299.98
     - 2.000
     - 12.78
     - 0.070
     - 28.9
     - 299.97
     - 300.01
     - 0.050
     - none
   * - ss_rc_low_m40
     - 3.6
     - 300.05
     - 2.000
     - 13.62
     - 0.070
     - 24.9
     - 300.02
     - 300.01
     - 0.050
     - none
   * - ss_rc_low_27
     - 3.0
     - 301.53
     - 2.010
     - 12.31
     - 0.073
     - 31.8
     - 301.51
     - 301.56
     - -0.283
     - none
   * - ss_rc_low_27
     - 3.6
     - 301.60
     - 2.010
     - 13.17
     - 0.073
     - 26.4
     - 301.58
     - 301.56
     - -0.283
     - none
   * - ss_rc_low_125
     - 3.0
     - 299.68
     - 2.008
     - 11.60
     - 0.078
     - 27.2
     - 299.66
     - 299.72
     - -0.322
     - none
   * - ss_rc_low_125
     - 3.6
     - 299.76
     - 2.008
     - 12.38
     - 0.078
     - 23.8
     - 299.78
     - 299.72
     - -0.322
     - none

The block works at every crossing. Every solve from scratch lands on the running state with 2.00 to 2.01 uA in the core branch, the line stays under 0.11 mV, the supply current under 14 uA, and the untrimmed output within 299.1 to 301.7 mV.

The start-up settles within 36.2 us at every crossing, the worst at ff with high resistors and capacitors at -40 C and 3.0 V, which the lock now holds as the corner ff_rc_high_m40. The comparator that read R1a against the output string read 79.6 us there, and over 50 us at all three crossings of ff with high resistors and capacitors. The comparator on branch B is described in doc/bgr300.rst, Start-up.

At -40 and 125 C the trimmed error is that of a pick made at the crossing's temperature, which the trim procedure never does. It stays within 0.49 mV.
