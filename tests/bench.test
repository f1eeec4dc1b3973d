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
    # The tc bench writes tc_points.txt where it runs, so ngspice runs in the test folder and
    # takes the root's .spiceinit through SPICE_USERINIT_DIR
    set here [pwd]
    set saved [array get env SPICE_USERINIT_DIR]
    set env(SPICE_USERINIT_DIR) $here
    cd $folder
    set code [catch {exec ngspice -b [file tail $path] > [file tail $output] 2> [file tail $output].err} message]
    cd $here
    unset env(SPICE_USERINIT_DIR)
    array set env $saved
    if {$code} {
        error "ngspice on $path failed: $message"
    }
    return [trim::read_values $output $names]
}

# dc: 300 mV at 3.3 V rising 1 mV/V, 10 uA from 330 kOhm, branch B at 0.6 V over R1b and 60 mV
# over R2 (0.969 + 1.010 = 1.979 uA), -60 dB from the supply, and the thermal noise of 1 MOhm at
# 27 C over 0.1 to 10 Hz (0.405 uV) with the tree's 0.060 uV added in power, 0.409 uV. The output
# sits behind 250 kOhm, whose noise over the same band is 0.203 uV, and the 5 pF load moves that
# impedance by under 1 ppm at 1 Hz and the supply gain by 0.0003 dB at 1 kHz. gate sits 700 mV
# above x and pb 600 mV above gate.
set names {vref_mv idd_ua core_ua cs_margin_mv load_margin_mv line_mv psrr_db_1k noise_uvrms noise_vref_uvrms zout_kohm}
set hands {300.0 10.0 1.979 700.0 600.0 0.6 60.0003 0.409 0.203 250.0}
set tolerances {0.01 0.01 0.002 0.01 0.01 0.001 0.001 0.005 0.003 0.01}
if {[catch {bench_on_standin dc standin_dc $names} values]} {
    test bench.dc.runs [list error $values] {}
} else {
    foreach name $names value $values hand $hands tolerance $tolerances {
        test bench.dc.$name [list near $value $hand $tolerance] 1
    }
}

# At 3.6 V, with the output falling 2 mV/V and a second stage out of headroom: the walk runs down
# alone and must still find the highest point at its far end (1.2 mV), and gate 150 mV below x
# and pb 250 mV below gate must read negative, so a margin taken the wrong way round fails
if {[catch {bench_on_standin dc standin_dc_low {vref_mv line_mv cs_margin_mv load_margin_mv}} values]} {
    test bench.dc_low.runs [list error $values] {}
} else {
    foreach name {vref_mv line_mv cs_margin_mv load_margin_mv} value $values hand {299.4 1.2 -150.0 -250.0} tolerance {0.01 0.001 0.01 0.01} {
        test bench.dc_low.$name [list near $value $hand $tolerance] 1
    }
}

# A net the bench reads is missing, so the run must fail rather than read a margin
test bench.dc_no_pb.fails {bench_on_standin dc standin_dc_no_pb {load_margin_mv}} {ngspice on * failed*} error

# tc: 10 uV/C over 165 C is 1.65 mV on a mean of 300.155 mV, 33.32 ppm/C
if {[catch {bench_on_standin tc standin_tc {box_ppm tc_max_mv tc_min_mv}} values]} {
    test bench.tc.runs [list error $values] {}
} else {
    lassign $values box high low
    test bench.tc.box_ppm [list near $box 33.32 0.01] 1
    test bench.tc.max_mv [list near $high 300.98 0.001] 1
    test bench.tc.min_mv [list near $low 299.33 0.001] 1
}
