set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench loop.tcl]
source [file join $root tcl bench release.tcl]
source [file join $root tcl trim figures.tcl]
source [file join $root tcl trim run.tcl]
set folder $env(SIGNOFF_DIR)

# Q1's current in uA from net voltages and the nominal 1.8 kOhm unit: branch B over R1b (344
# units) and R2 (33 units), branch A taken equal to it, less R1a (344 units). While start is high
# the injection's current also flows into net a and lands in this figure: Q1 carries it, but the
# figure counts only the mirror's output, so it reads Q1's current less the injection's.
set q1_ua "(v(x1.b) / 619.2e3 + (v(x1.b) - v(x1.qb)) / 59.4e3 - v(x1.a) / 619.2e3) * 1e6"

# ngspice reports a missing net on stderr and goes on, so every error line fails the bench
proc checked_run {folder tag lines names} {
    set code [catch {trim::run_deck $folder $tag $lines $names} values]
    set path [file join $folder $tag.err]
    if {[file readable $path]} {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*error} $line]} {
                error "ngspice on $tag: [string trim $line]"
            }
        }
    }
    if {$code} {
        error $values
    }
    return $values
}

# Start is read at startb, the start inverter's output, turned over so that high means start.
# The comparator's own output only reaches 1.4 to 1.9 V, while startb swings rail to rail and
# crosses half the supply where the injection and the keep-alive actually switch.
if {[catch {
    set vdd $env(SIGNOFF_VDD)
    set level [expr {$vdd / 2.0}]
    set supplies [list "VDD vdd 0 $vdd" "CLOAD vref 0 5p" \
        "VTRIM5 trim5 0 $vdd" "VTRIM4 trim4 0 0" "VTRIM3 trim3 0 0" \
        "VTRIM2 trim2 0 0" "VTRIM1 trim1 0 0" "VTRIM0 trim0 0 0"]

    # RUNNING POINT
    set lines [list "* bgr300 closed-loop operating point at code 32" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        "X1 vdd 0 vref trim5 trim4 trim3 trim2 trim1 trim0 bgr300" {*}$supplies .control op \
        "let running_gate = v(x1.gate)" "let running_start = $vdd - v(x1.startb)" "let running_ua = $q1_ua" \
        "let running_comparator = v(x1.start)" "print running_gate running_start running_ua running_comparator"]
    lassign [checked_run $folder running $lines {running_gate running_start running_ua running_comparator}] \
        gate start running comparator
    if {$start >= $level} {
        error "the closed loop solved with startb at [format %.3f [expr {$vdd - $start}]] V, so it is not at its operating point"
    }

    # OPEN LOOP
    # The break gives the mirror a port of its own, and the bench ties both sides of it to one
    # source, so every device on net gate stays on it.
    set opened [file join $folder opened.spice]
    loop::write_break $env(SIGNOFF_NETLIST) $opened "with the mirror gate driven by benches/release.tcl" mirror_row gate gate_mirror

    # RAMP
    # A slow transient ramp rather than a dc sweep. Under signoff ngspice runs in HSPICE
    # compatibility mode, where a dc sweep here solves its points from scratch, so on the way
    # back up it lands on the start-high branch and shows no hysteresis. The gate falls to 0.2 V
    # below its running value, where Q1 carries about 2.7 times its running current at tt and
    # -40 C, at 12.5 V/s with a time step of at most 80 us, or 1 mV. At tt_m40 and 3.0 V halving
    # the rate moved either figure by less than 0.06 points.
    set bottom [expr {$gate - 0.2}]
    set fall [expr {($vdd - $bottom) / 12.5}]
    set table [file join $folder ramp.txt]
    set lines [list "* bgr300 with the mirror gate ramped down and up" \
        ".include $env(SIGNOFF_HEADER)" ".include $opened" \
        "X1 vdd 0 vref trim5 trim4 trim3 trim2 trim1 trim0 drive drive bgr300" {*}$supplies \
        "VGATE drive 0 PWL(0 $vdd $fall $bottom [expr {2.0 * $fall}] $vdd)" .control \
        "tran 80u [expr {2.0 * $fall}] 0 80u" "let q1_ua = $q1_ua" "let asserted = $vdd - v(x1.startb)" \
        "set wr_singlescale" "wrdata $table v(drive) asserted q1_ua" "let points = length(q1_ua)" "print points"]
    file delete $table
    checked_run $folder ramp $lines points

    # FIGURES
    lassign [release::figures [release::read_table $table] $level $running] release_pct engage_pct
} message]} {
    puts stderr "release: $message"
    exit 1
}

puts "release_pct = [format %.2f $release_pct]"
puts "engage_pct = [format %.2f $engage_pct]"
puts "running_ua = [format %.4f $running]"
puts "running_start_v = [format %.4f $comparator]"
