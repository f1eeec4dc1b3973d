# The Verilog model's testbench against the trimdnl bench's 64 codes at tt_27 of a signoff run

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl crosscheck run.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh benches/model.tcl SIGNOFF_FOLDER OUT_FOLDER"
    exit 1
}
lassign $argv run out

if {[catch {
    # TABLE
    set output [file join $run spec trimdnl tt_27 codes.out]
    set values {}
    for {set code 0} {$code < 64} {incr code} {
        lappend values [crosscheck::printed $output p$code]
    }
    file mkdir $out
    set table [file join $out trimdnl_tt27.txt]
    set handle [open $table w]
    puts $handle [join $values \n]
    close $handle

    # TESTBENCH
    set vvp [file join $out bgr300_tb.vvp]
    exec iverilog -g2012 -o $vvp [file join $root bgr bgr300.v] [file join $root tests bgr300_tb.v] 2>@1
    set result [exec vvp -n $vvp +table=$table 2>@1]
} message]} {
    puts stderr "model: $message"
    exit 1
}
puts $result
