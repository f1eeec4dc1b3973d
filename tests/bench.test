# BENCH FIGURES AGAINST HAND FIGURES
# Each bench runs unchanged on a stand-in for bgr300 whose figures are known by hand.
proc bench_on_standin {bench standin names} {
    global env
    set folder [file join build tests spice]
    file mkdir $folder
    set handle [open [file join tests cases spice $standin.sp] r]
    set deck [read $handle]
    close $handle
    set handle [open [file join benches $bench.sp] r]
    append deck [read $handle]
    close $handle
    set path [file join $folder $bench.$standin.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    set output [file join $folder $bench.$standin.out]
    if {[catch {exec ngspice -b $path > $output 2> $output.err} message]} {
        error "ngspice on $path failed: $message"
    }
    return [trim::read_values $output $names]
}
proc near {value hand tolerance} {
    expr {abs($value - $hand) <= $tolerance}
}

# dc: 300 mV at 3.3 V rising 1 mV/V, 10 uA from 330 kOhm, branch B at 0.6 V over R1b and 60 mV
# over R2 (0.969 + 1.010 = 1.979 uA), -60 dB from the supply, and the thermal noise of 1 MOhm at
# 27 C over 0.1 to 10 Hz (0.405 uV) with the tree's 0.060 uV added in power, 0.409 uV.
set names {vref_mv idd_ua core_ua line_mv psrr_db_1k noise_uvrms}
if {[catch {bench_on_standin dc standin_dc $names} values]} {
    test bench.dc.runs [list error $values] {}
} else {
    foreach name $names value $values hand {300.0 10.0 1.979 0.6 60.0 0.409} tolerance {0.01 0.01 0.002 0.001 0.01 0.005} {
        test bench.dc.$name [list near $value $hand $tolerance] 1
    }
}

# tc: 10 uV/C over 165 C is 1.65 mV on a mean of 300.155 mV, 33.32 ppm/C
if {[catch {bench_on_standin tc standin_tc {box_ppm tc_max_mv tc_min_mv}} values]} {
    test bench.tc.runs [list error $values] {}
} else {
    lassign $values box high low
    test bench.tc.box_ppm [list near $box 33.32 0.01] 1
    test bench.tc.max_mv [list near $high 300.98 0.001] 1
    test bench.tc.min_mv [list near $low 299.33 0.001] 1
}
