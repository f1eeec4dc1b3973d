# SETTLE TIME
source tcl/bench/settle.tcl

# Waveforms written by hand: a ramp ends at 1 us, the final value is the last point
proc wave {points} {
    return $points
}
test settle.seconds {list [settle::seconds 1u] [settle::seconds 1m]} {1e-6 0.001}
test settle.seconds.garbled {settle::seconds 1x} {*not a time*} error

# Settled before the ramp ends: 0
test settle.settled {settle::figures {0 0 0.5e-6 0.2 1e-6 0.3 2e-6 0.3 1e-3 0.3} 1e-6} {0.0 0.3}

# Overshoot: outside the 1 % band last at 20 us after a ramp ending at 1 us
test settle.overshoot {
    lassign [settle::figures {0 0 1e-6 0.3 10e-6 0.4 20e-6 0.304 30e-6 0.301 1e-3 0.3} 1e-6] settle final
    format %.1f [expr {$settle * 1e6}]
} 19.0

# Just inside and just past the band
test settle.band_inside {lindex [settle::figures {0 0 1e-6 0.3 10e-6 0.30299 1e-3 0.3} 1e-6] 0} 0.0
test settle.band_outside {format %.1f [expr {[lindex [settle::figures {0 0 1e-6 0.3 10e-6 0.30301 1e-3 0.3} 1e-6] 0] * 1e6}]} 9.0

# A slow monotonic rise that enters the band before a 1 ms ramp ends: 0
test settle.slow_rise {lindex [settle::figures {0 0 0.5e-3 0.2 0.9e-3 0.299 1e-3 0.3 2e-3 0.3} 1e-3] 0} 0.0

# A start that never happens: final 0, and settle 0, which the final-value row catches
test settle.never {settle::figures {0 0 1e-6 0.0 1e-3 0.0} 1e-6} {0.0 0.0}

# Bad input
test settle.ends_early {settle::figures {0 0 0.5e-6 0.1} 1e-6} {*ends before the ramp does} error
test settle.time_back {settle::figures {0 0 2e-6 0.3 1e-6 0.3 1e-3 0.3} 1e-6} {*time does not rise*} error
test settle.missing {settle::read_wave [case spice/none.txt]} {*cannot read the waveform} error
test settle.garbled {settle::read_wave [case spice/values.txt]} {*garbled line*} error
test settle.garbled_line_number {settle::read_wave [case spice/wave_truncated.txt]} {*wave_truncated.txt:4: garbled line ' 7e-04'} error
test settle.read {settle::read_wave [case spice/wave.txt]} {0.0 0.0 1e-06 0.3 0.001 0.3}

# DIP BENCH
# tests/cases/spice/standin_dip.sp, by hand: 300.0 mV before the dip and 181.82 mV at its end, 10
# time constants after the fall. The 1 us return ramp leaves the output 5.72 mV above 181.82 mV,
# since it lags a ramp by 10 us (1 - e^-0.1), and the 112.47 mV left fall into the 3.0 mV band
# in 10 us ln(112.47 / 3.0), 36.24 us. The bench reads the last point outside the band, so it may
# read up to one 2 us step early.
proc dip_bench {} {
    bench_figures benches/dip.tcl {} [file join build tests dip] [case spice/standin_dip.sp] [case spice/standin_header.sp] 3.3 \
        {before_mv lowest_mv settle_us final_mv}
}
if {[catch {dip_bench} values]} {
    test dip.bench.runs [list error $values] {}
} else {
    lassign $values before lowest settle final
    test dip.bench.before_mv [list near $before 300.0 0.01] 1
    test dip.bench.lowest_mv [list near $lowest 181.82 0.02] 1
    test dip.bench.settle_us [list expr {$settle > 34.2 && $settle <= 36.3}] 1
    test dip.bench.final_mv [list near $final 300.0 0.01] 1
}
