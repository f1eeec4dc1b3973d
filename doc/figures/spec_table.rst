.. Written by benches/datasheet.py from spec/table.md of the signoff run at commit 4bb222d.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - untrimmed output sigma at 27 C and 3.0 V
     - at most 4 mV
     - 2.7417 mV
     - tt_27, sigma of 40 samples
     - met
   * - untrimmed output sigma at 27 C and 3.6 V
     - at most 4 mV
     - 2.7416 mV
     - tt_27, sigma of 40 samples
     - met
   * - trimmed output minus 300 mV, the larger of 3.0 and 3.6 V, code picked at 3.3 V, every mismatch sample
     - at least -1, at most 1 mV
     - -0.6254 mV
     - tt_27 sample 8
     - met
   * - box temperature coefficient over -40 to 125 C at code 32
     - at most 60 ppm/C
     - 48.663 ppm/C
     - ff_27 vdd=3.0
     - met
   * - output change over a 3.0 to 3.6 V supply sweep (the sweep is the same at both supplies)
     - at most 1 mV
     - 0.093394 mV
     - ff_125 vdd=3.0
     - met
   * - supply_current_typical
     - at most 20 uA
     - 11.528 uA
     - tt_27 vdd=3.6
     - met
   * - supply_current_worst
     - at most 30 uA
     - 12.211 uA
     - fs_m40 vdd=3.6
     - met
   * - last time after the ramp end that the output lies outside 1% of its final value, 0 when never
     - at most 50 us
     - 53.184 us
     - tt_m40 ramp=1u vdd=3.6
     - missed
   * - startup_not_stuck
     - at least 250 mV
     - 298.95 mV
     - sf_125 ramp=1m vdd=3.0
     - met
   * - startup_settle_mismatch
     - at most 50 us
     - 52.131 us
     - ss_m40 ramp=1u vdd=3.0 sample 20
     - missed
   * - startup_not_stuck_mismatch
     - at least 250 mV
     - 295.09 mV
     - tt_m40 ramp=1u vdd=3.0 sample 19
     - met
   * - trimmed output minus 300 mV at each process corner, no mismatch
     - at least -1, at most 1 mV
     - -0.439 mV
     - ff_27
     - met
   * - untrimmed output at code 32 and 3.3 V at each process corner, no mismatch
     - at least 290, at most 310 mV
     - 301.76 mV
     - ss_27
     - met
   * - largest error of a bit's own shift from code 32 against its binary weight, LSB from the 64-code span
     - at most 0.5 LSB
     - 0.0099 LSB
     - ss_27
     - met
   * - trim_dnl_low
     - at least -0.5 LSB
     - -0.0033 LSB
     - ff_27
     - met
   * - trim_dnl_high
     - at most 0.5 LSB
     - 0.0015 LSB
     - ff_27
     - met
   * - psrr_1k
     - at least 50 dB
     - 32.397 dB
     - sf_125 vdd=3.0
     - missed (stretch)
   * - output noise integrated from 0.1 to 10 Hz
     - at most 10 uV rms
     - 51.292 uV rms
     - sf_m40 vdd=3.6
     - missed (stretch)
   * - area
     - at most 40000 um2
     - 3.1524e+05 um2
     - the bounding box of bgr300
     - missed (stretch)
   * - phase margin of the loop broken at the gate of cs_n, least over its unity crossings
     - at least 45 deg
     - 80.84 deg
     - ss_m40 vdd=3.0
     - met
   * - amplifier DC gain from a minus b to the mirror gate at 0.1 Hz, product of the two stages
     - at least 80 dB
     - 53.94 dB
     - ff_125 vdd=3.0
     - missed (stretch)
   * - output at code 32 from the one solve from scratch, so a solve on a false state fails it
     - at least 280, at most 320 mV
     - 301.81 mV
     - ss_27 vdd=3.6
     - met
   * - core branch B current from the one solve from scratch, so a zero or partial current fails it
     - at least 1.5 uA
     - 1.9958 uA
     - sf_m40 vdd=3.6
     - met
   * - cs_n's VDS less its VGS, v(gate) - v(x)
     - at least 0 mV
     - 285.01 mV
     - ss_m40 vdd=3.0
     - met
   * - bias_p's output VSD less its diode's VSG, v(pb) - v(gate)
     - at least 0 mV
     - 212.67 mV
     - sf_125 vdd=3.6
     - met
   * - startup_settle_mismatch_1m
     - at most 50 us
     - 7 us
     - tt_m40 ramp=1m vdd=3.0 sample 1
     - met
   * - startup_not_stuck_mismatch_1m
     - at least 250 mV
     - 295.09 mV
     - tt_m40 ramp=1m vdd=3.0 sample 19
     - met
   * - Q1 current where start, read at startb, lets go as the open mirror gate ramps down, in percent of the running Q1 current
     - at least 50 %
     - 72.96 %
     - tt_m40 vdd=3.0
     - met
   * - Q1 current where start, read at startb, comes back as the gate ramps back up, in percent of the running Q1 current
     - none, printed only
     - 69.89 %
     - tt_m40 vdd=3.0
     - measured (stretch)
