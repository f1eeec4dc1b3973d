# RELEASED VIEWS
source tcl/views/ports.tcl

# SYMBOL
# xschem exits 10 in this batch mode even on a schematic of one label, so its exit status is not
# read and the netlist it writes must hold the call
proc xschem_netlist {schematic} {
    global env root
    set out [file join build tests xschem]
    file mkdir $out
    set name [file rootname [file tail $schematic]]
    file delete [file join $out $name.spice]
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    set library "[file join $root bgr]:[file join $root tests cases xschem]"
    catch {exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$library" -o $out $schematic 2>@1}
    return [file join $out $name.spice]
}

set schematic_ports [views::subckt_ports bgr/bgr300.spice bgr300]
test views.symbol.ports {views::call_ports [xschem_netlist [case xschem/bgr300_call.sch]] X1 bgr300} $schematic_ports
test views.symbol.schematic {set schematic_ports} {vdd vss vref trim5 trim4 trim3 trim2 trim1 trim0}
test views.symbol.swapped {
    views::differences [views::call_ports [xschem_netlist [case xschem/swapped_call.sch]] X1 swapped] $schematic_ports
} {{1 vref vss} {2 vss vref}}
test views.symbol.no_call {views::call_ports [case xschem/no_call.spice] X1 bgr300} {*0 calls of X1, not 1} error
test views.symbol.other_cell {views::call_ports [case xschem/other_cell.spice] X1 bgr300} {*X1 calls swapped, not bgr300} error
test views.symbol.twice {views::subckt_ports [case xschem/twice.spice] bgr300} {*2 subcircuits bgr300, not 1} error
test views.differences.longer {views::differences {a b c} {a b}} {{2 c {}}}

# VERILOG MODEL
# The testbench compiles once, and each table runs in vvp; a failing comparison ends in $fatal,
# which makes vvp exit 1
proc model_run {table} {
    global model_vvp
    if {![info exists model_vvp]} {
        file mkdir build/tests/model
        set model_vvp build/tests/model/bgr300_tb.vvp
        exec iverilog -g2012 -o $model_vvp bgr/bgr300.v tests/bgr300_tb.v
    }
    set code [catch {exec vvp -n $model_vvp +table=$table 2>@1} output]
    return [list $code [lindex [lmap line [split $output \n] {expr {[string match {*bgr300_tb: *} $line] ? $line : [continue]}}] 0]]
}

# The trimdnl bench's 64 codes at tt_27 from the signoff run of commit 987eb5a, and copies with
# one code moved by 0.08 LSB, by 0.11 LSB up and by 0.11 LSB down
test views.model.table {model_run [case verilog/trimdnl_tt27.txt]} {0 {bgr300_tb: 64 codes within 0.1 LSB, worst 0.0089 LSB at code 60}}
test views.model.near {lindex [model_run [case verilog/near.txt]] 0} 0
test views.model.past_high {model_run [case verilog/past_high.txt]} {1 {bgr300_tb: code 17 reads 288.0147 mV against 288.1135 mV, 0.109 LSB}}
test views.model.past_low {model_run [case verilog/past_low.txt]} {1 {bgr300_tb: code 40 reads 308.8325 mV against 308.7316 mV, 0.111 LSB}}
test views.model.garbled {model_run [case verilog/garbled.txt]} {1 {*the line of code 30 is not one number}} glob
test views.model.nan {model_run [case verilog/nan.txt]} {1 {*the line of code 5 is not one number}} glob
test views.model.short {model_run [case verilog/short.txt]} {1 {*no line for code 63}} glob
test views.model.long {model_run [case verilog/long.txt]} {1 {*more than 64 codes}} glob
test views.model.no_file {model_run [case verilog/none.txt]} {1 {*cannot read*}} glob

# DATASHEET
proc datasheet {call} {
    global env
    set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "/usr/bin/python3"}]
    file mkdir build/tests/datasheet
    return [exec $python -c "import sys; sys.path.insert(0, 'benches'); import datasheet; $call" 2>@1]
}

test views.datasheet.table {
    datasheet "datasheet.spec_table('[case datasheet/run]', 'test run', 'build/tests/datasheet/spec.rst')"
    views::read_file build/tests/datasheet/spec.rst
} [join {
    {.. Written by benches/datasheet.py from spec/table.md of the test run.}
    {}
    {.. list-table::}
    {   :header-rows: 1}
    {}
    {   * - Row}
    {     - Limit}
    {     - Worst}
    {     - Where}
    {     - Status}
    {   * - box temperature coefficient}
    {     - at most 60 ppm/C}
    {     - 48.663 ppm/C}
    {     - ff_27 vdd=3.0}
    {     - met}
    {   * - release_engage}
    {     - none, printed only}
    {     - 75.3 %}
    {     - ss_m40 vdd=3.6}
    {     - met (stretch)}
} \n]\n
test views.datasheet.garbled {datasheet "datasheet.spec_table('[case datasheet/garbled]', 'x', 'build/tests/datasheet/x.rst')"} \
    {*table.md:3: 7 cells, not 8*} error
test views.datasheet.header {datasheet "datasheet.spec_table('[case datasheet/header]', 'x', 'build/tests/datasheet/x.rst')"} \
    {*the first line is not the table's header*} error
test views.datasheet.codes {datasheet "datasheet.read_codes('[case datasheet/codes_short.out]')"} \
    {*0 lines of p2, not 1*} error
test views.datasheet.columns {datasheet "datasheet.read_columns('[case datasheet/tc_garbled.txt]', 4, 2)"} \
    {*tc_garbled.txt:2: 3 columns, not 4*} error
test views.datasheet.check {datasheet "datasheet.check_table('[case datasheet/run]', '[case datasheet/committed.rst]')"} {}
test views.datasheet.moved {datasheet "datasheet.check_table('[case datasheet/run]', '[case datasheet/committed_moved.rst]')"} \
    {*line 13: '     - 48.664 ppm/C' against '     - 48.663 ppm/C'*} error
test views.datasheet.no_table {datasheet "datasheet.check_table('[case datasheet/run]', '[case datasheet/none.rst]')"} \
    {*No such file*} error
