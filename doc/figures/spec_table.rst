.. Written by benches/datasheet.py from spec/table.md of the signoff run of commit 8fa2dbc.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - untrimmed output sigma at 27 C and 3.0 V
     - at most 4 mV
     - 2.5881 mV
     - tt_27, sigma of 40 samples
     - met
   * - untrimmed output sigma at 27 C and 3.6 V
     - at most 4 mV
     - 2.5875 mV
     - tt_27, sigma of 40 samples
     - met
   * - trimmed output minus 300 mV, the larger of 3.0 and 3.6 V, code picked at 3.3 V, every mismatch sample
     - at least -1, at most 1 mV
     - -0.6524 mV
     - tt_27 sample 16
     - met
   * - box temperature coefficient over -40 to 125 C at code 32
     - at most 60 ppm/C
     - 48.845 ppm/C
     - ff_27 vdd=3.0
     - met
   * - output change over a 3.0 to 3.6 V supply sweep (the sweep is the same at both supplies)
     - at most 1 mV
     - 0.18817 mV
     - ff_125 vdd=3.0
     - met
   * - supply_current_typical
     - at most 20 uA
     - 11.437 uA
     - tt_27 vdd=3.6
     - met
   * - supply_current_worst
     - at most 30 uA
     - 12.023 uA
     - fs_m40 vdd=3.6
     - met
   * - last time after the ramp end that the output lies outside 1% of its final value, 0 when never
     - at most 50 us
     - 35.438 us
     - ff_rc_high_m40 ramp=1u vdd=3.0
     - met
   * - startup_not_stuck
     - at least 250 mV
     - 298.94 mV
     - sf_125 ramp=1m vdd=3.0
     - met
   * - startup_settle_mismatch
     - at most 50 us
     - 33.626 us
     - ss_m40 ramp=1u vdd=3.0 sample 11
     - met
   * - startup_not_stuck_mismatch
     - at least 250 mV
     - 296.54 mV
     - tt_m40 ramp=1u vdd=3.0 sample 6
     - met
   * - trimmed output minus 300 mV at each process corner, no mismatch
     - at least -1, at most 1 mV
     - -0.4392 mV
     - ff_27
     - met
   * - untrimmed output at code 32 and 3.3 V at each process corner, no mismatch
     - at least 290, at most 310 mV
     - 301.76 mV
     - ss_27
     - met
   * - largest error of a bit's own shift from code 32 against its binary weight, LSB from the 64-code span
     - at most 0.5 LSB
     - 0.0115 LSB
     - fs_27
     - met
   * - trim_dnl_low
     - at least -0.5 LSB
     - -0.0031 LSB
     - tt_27
     - met
   * - trim_dnl_high
     - at most 0.5 LSB
     - 0.0012 LSB
     - tt_27
     - met
   * - psrr_1k
     - at least 50 dB
     - 32.433 dB
     - sf_125 vdd=3.0
     - missed (stretch)
   * - output noise integrated from 0.1 to 10 Hz
     - at most 10 uV rms
     - 51.291 uV rms
     - sf_m40 vdd=3.6
     - missed (stretch)
   * - area
     - at most 40000 um2
     - 1.4087e+05 um2
     - the bounding box of bgr300
     - missed (stretch)
   * - temperature at which ot rises, code 32
     - at least 85, at most 115 C
     -  C
     - 
     - not measured
   * - ot_rise_mismatch
     - at least 85, at most 115 C
     -  C
     - 
     - not measured
   * - rising less falling trip temperature of ot
     - at least 20, at most 40 C
     -  C
     - 
     - not measured
   * - ot_hysteresis_mismatch
     - at least 20, at most 40 C
     -  C
     - 
     - not measured
   * - absolute change of vref across the rising trip of ot, read 0.5 C either side
     - at most 0.2 mV
     -  mV
     - 
     - not measured
   * - 1 when ot is low below the falling trip and high above the rising trip, 1 ms after the ramp
     - at least 1 
     -  
     - 
     - not measured
   * - phase margin of the loop broken at the gate of cs_n, least over its unity crossings
     - at least 45 deg
     - 82.26 deg
     - ff_m40 vdd=3.0
     - met
   * - amplifier DC gain from a minus b to the mirror gate at 0.1 Hz, product of the two stages
     - at least 80 dB
     - 53.93 dB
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
     - tt_m40 ramp=1m vdd=3.0 sample 6
     - met
   * - startup_not_stuck_mismatch_1m
     - at least 250 mV
     - 296.54 mV
     - tt_m40 ramp=1m vdd=3.0 sample 6
     - met
   * - Q1 current where start, read at startb, lets go as the open mirror gate ramps down, in percent of the running Q1 current
     - at least 50, at most 90 %
     - 72.58 %
     - tt_m40 vdd=3.6
     - met
   * - Q1 current where start, read at startb, comes back as the gate ramps back up, in percent of the running Q1 current
     - none, printed only
     - 69.72 %
     - tt_m40 vdd=3.0
     - measured (stretch)
