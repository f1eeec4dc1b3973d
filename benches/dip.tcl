set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench settle.tcl]
source [file join $root tcl trim figures.tcl]
source [file join $root tcl trim run.tcl]
set folder $env(SIGNOFF_DIR)

# The supply ramps up in 1 us, stays until the start-up has long settled, falls to 2.0 V in 1 us,
# holds there for 100 us and comes back in 1 us. The run ends 1 ms after the return.
set rise 1e-6
set fall_start 200e-6
set dip_volts 2.0
set dip_hold 100e-6
set return_end [expr {$fall_start + $rise + $dip_hold + $rise}]
set stop [expr {$return_end + 1e-3}]

if {[catch {
    set vdd $env(SIGNOFF_VDD)
    set wave [file join $folder dip.txt]
    set lines [list "* bgr300 through a supply dip to $dip_volts V after start-up" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        "X1 vdd 0 vref vdd 0 0 0 0 0 bgr300" "CLOAD vref 0 5p" \
        "VDD vdd 0 PWL(0 0 $rise $vdd $fall_start $vdd [expr {$fall_start + $rise}] $dip_volts\
            [expr {$return_end - $rise}] $dip_volts $return_end $vdd)" \
        .control "tran 2u $stop 0 2u" "set wr_singlescale" "wrdata $wave v(vref)" \
        "meas tran before_v find v(vref) at=[expr {$fall_start - 1e-6}]" \
        "meas tran lowest_v min v(vref) from=$fall_start to=$return_end" \
        "let before = before_v * 1e3" "let lowest = lowest_v * 1e3" "print before lowest"]
    file delete $wave
    lassign [trim::run_deck $folder dip $lines {before lowest}] before lowest
    lassign [settle::figures [settle::read_wave $wave] $return_end] settle final
} message]} {
    puts stderr "dip: $message"
    exit 1
}

puts "before_mv = [format %.4f $before]"
puts "lowest_mv = [format %.4f $lowest]"
puts "settle_us = [format %.4f [expr {$settle * 1e6}]]"
puts "final_mv = [format %.4f [expr {$final * 1e3}]]"
