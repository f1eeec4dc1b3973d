# Loop gain of bgr300 broken at the gate of cs_n, by Middlebrook's double injection: one ac run
# with a voltage in series at the break and one with a current into net x, combined as
# T = (Tv Ti - 1) / (Tv + Ti + 2), so the loading of the break by cs_n's gate is accounted for.
# The series source and the current source are 0 at DC, so the operating point stays closed.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench loop.tcl]
source [file join $root tcl trim figures.tcl]
source [file join $root tcl trim run.tcl]
set folder $env(SIGNOFF_DIR)

# With the argument held, a source holds start at 1.5 V, its level while the comparator is
# engaged, so the loop is read with the bypass, the injection and the keep-alive on
if {$argv ni {{} held}} {
    puts stderr "loop: the argument is '$argv', not held or nothing"
    exit 1
}
set held [expr {$argv eq "held" ? [list "VSTART x1.start 0 1.5"] : {}}]

if {[catch {
    # BREAK
    set broken [file join $folder broken.spice]
    loop::write_break $env(SIGNOFF_NETLIST) $broken "with the loop broken at cs_n's gate by benches/loop.tcl" cs_n x x_break

    # DECK
    set vdd $env(SIGNOFF_VDD)
    set table [file join $folder loop_gain.txt]
    set lines [list "* bgr300 loop gain at code 32" \
        ".include $env(SIGNOFF_HEADER)" ".include $broken" \
        "X1 vdd 0 vref trim5 trim4 trim3 trim2 trim1 trim0 x x_break bgr300" \
        "VDD vdd 0 $vdd" "CLOAD vref 0 5p" \
        "VTRIM5 trim5 0 $vdd" "VTRIM4 trim4 0 0" "VTRIM3 trim3 0 0" \
        "VTRIM2 trim2 0 0" "VTRIM1 trim1 0 0" "VTRIM0 trim0 0 0" \
        "VPROBE x_break x dc 0 ac 1" "IPROBE 0 x dc 0 ac 0" {*}$held \
        .control]

    # VOLTAGE INJECTION
    # Both stage gains come from this run, where net x carries only the first stage's output
    lappend lines "ac dec 20 0.1 1g" \
        "let stage1 = v(x) / (v(x1.a) - v(x1.b))" \
        "let stage2 = v(x1.gate) / v(x_break)" \
        "let stage1_db = db(stage1\[0\])" \
        "let stage2_db = db(stage2\[0\])" \
        "let gain_db = db(stage1\[0\] * stage2\[0\])" \
        "print stage1_db stage2_db gain_db"

    # CURRENT INJECTION
    lappend lines "alter @vprobe\[acmag\] = 0" "alter @iprobe\[acmag\] = 1" \
        "ac dec 20 0.1 1g" \
        "let tv = -ac1.v(x) / ac1.v(x_break)" \
        "let ti = -(1 + i(vprobe)) / i(vprobe)" \
        "let loop_gain = (tv * ti - 1) / (tv + ti + 2)" \
        "set wr_singlescale" \
        "wrdata $table real(loop_gain) imag(loop_gain)"
    file delete $table
    lassign [trim::run_deck $folder loop $lines {stage1_db stage2_db gain_db}] stage1 stage2 gain

    # MARGIN
    lassign [loop::margin [loop::read_table $table]] margin unity crossings
} message]} {
    puts stderr "loop: $message"
    exit 1
}

puts "pm_deg = [format %.2f $margin]"
puts "ugf_khz = [format %.3f [expr {$unity / 1e3}]]"
puts "crossings = $crossings"
puts "gain_db = [format %.2f $gain]"
puts "stage1_db = [format %.2f $stage1]"
puts "stage2_db = [format %.2f $stage2]"
