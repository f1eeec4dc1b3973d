# OUTPUT STRING AND TRIM TREE, EXTRACTED
# At each corner the 64 codes are solved with 0.5 uA in the string and a 3.0 V supply. The output
# must sit within 0.1 LSB of the tap the code selects and of the line through codes 0 and 63, and
# each bit's own shift from code 32 must be twice the one below within 0.1 LSB.
set codes [code_sweep 3.0]
set names {}
for {set code 0} {$code < 64} {incr code} {
    lappend names out$code tap$code
}
foreach corner {tt hh ll} {
    if {[catch {trim::read_values [spice_run string_tree $corner [list CODES $codes]] [concat $names tree_ohm]} values]} {
        test tree.$corner.solved [list error $values] {} exact
        continue
    }
    set outs {}
    set taps {}
    foreach {out tap} [lrange $values 0 end-1] {
        lappend outs $out
        lappend taps $tap
    }
    set tree_ohm($corner) [lindex $values end]
    set lsb [trim::lsb $outs]

    test tree.$corner.selects {
        set worst 0.0
        foreach out $outs tap $taps {
            set worst [expr {max($worst, abs($out - $tap) / $lsb)}]
        }
        expr {$worst < 0.1}
    } 1
    test tree.$corner.line {expr {[lindex [trim::line_error $outs] 0] < 0.1}} 1
    test tree.$corner.weights {expr {[lindex [trim::weight_error $outs] 0] < 0.1}} 1
    test tree.$corner.doubling {
        set shifts [lmap s [trim::bit_shifts $outs] {expr {abs($s)}}]
        set worst 0.0
        for {set bit 1} {$bit < 6} {incr bit} {
            set worst [expr {max($worst, abs([lindex $shifts $bit] - 2 * [lindex $shifts [expr {$bit - 1}]]))}]
        }
        expr {$worst < 0.1}
    } 1
    if {$corner eq "tt"} {
        test tree.tt.lsb_mv {expr {$lsb > 0.0008 && $lsb < 0.001}} 1
    }
    puts [format "tree %s: LSB %.4f mV, tree on-resistance %.0f ohm at code 32" $corner [expr {$lsb * 1000}] $tree_ohm($corner)]
}
