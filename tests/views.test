# RELEASED VIEWS
source tcl/views/ports.tcl
source tcl/views/testbench.tcl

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
test views.symbol.schematic {set schematic_ports} {vdd vss vref {trim[5]} {trim[4]} {trim[3]} {trim[2]} {trim[1]} {trim[0]}}
test views.symbol.swapped {
    views::differences [views::call_ports [xschem_netlist [case xschem/swapped_call.sch]] X1 swapped] $schematic_ports
} {{1 vref vss} {2 vss vref}}
test views.symbol.no_call {views::call_ports [case xschem/no_call.spice] X1 bgr300} {*0 calls of X1, not 1} error
test views.symbol.other_cell {views::call_ports [case xschem/other_cell.spice] X1 bgr300} {*X1 calls swapped, not bgr300} error
test views.symbol.twice {views::subckt_ports [case xschem/twice.spice] bgr300} {*2 subcircuits bgr300, not 1} error
test views.differences.longer {views::differences {a b c} {a b}} {{2 c {}}}

# PORTS
# The four views name the same ports in the same order, and each direction agrees across the views
# that write one. The cases are small copies of the views, their LEF with vref OUTPUT, the trim
# pins INPUT and the supplies USE POWER and GROUND.
proc ports {spice symbol model lef} {
    views::bgr300_ports [case views/$spice] [case views/$symbol] [case views/$model] [case views/$lef]
}

set bgr300_rows {{vdd inout input power} {vss inout input ground} {vref output output output}
    {{trim[5]} input input input} {{trim[4]} input input input} {{trim[3]} input input input}
    {{trim[2]} input input input} {{trim[1]} input input input} {{trim[0]} input input input}}
test views.ports.released {views::bgr300_ports bgr/bgr300.spice bgr/bgr300.sym bgr/bgr300.v bgr/bgr300.lef} [list {*}$bgr300_rows]
test views.ports.cases {ports bgr300.spice bgr300.sym bgr300.v bgr300.lef} [list {*}$bgr300_rows]
test views.ports.renamed {ports bgr300.spice bgr300.sym bgr300.v renamed.lef} \
    {tests/cases/views/renamed.lef: port 7 is trim2, the schematic's trim\[2\]} error
test views.ports.reversed {ports bgr300.spice bgr300.sym reversed.v bgr300.lef} \
    {tests/cases/views/reversed.v: port 4 is trim\[0\], the schematic's trim\[5\]
*tests/cases/views/reversed.v: port 9 is trim\[5\], the schematic's trim\[0\]} error
test views.ports.short {ports bgr300.spice bgr300.sym short.v bgr300.lef} \
    {tests/cases/views/short.v: port 4 is trim\[4\], the schematic's trim\[5\]
*tests/cases/views/short.v: port 9 is missing, the schematic's trim\[0\]} error
test views.ports.direction {ports bgr300.spice swapped_direction.sym bgr300.v bgr300.lef} \
    {vref: input in tests/cases/views/swapped_direction.sym, output in tests/cases/views/bgr300.v, output in tests/cases/views/bgr300.lef
trim\[5\]: output in *} error
test views.ports.no_lef {ports bgr300.spice bgr300.sym bgr300.v none.lef} {tests/cases/views/none.lef: cannot read it} error
test views.ports.garbled_lef {ports bgr300.spice bgr300.sym bgr300.v garbled.lef} \
    {tests/cases/views/garbled.lef: PIN trim\[2\] has no END} error

# USER TESTBENCH
# tests/cases/xschem/user_tb.sch places the symbol as a user would, with 3.3 V and code 32 on the
# trim bus, and its code block finds bgr300.spice and the cells' subcircuits from the symbol's
# folder. ngspice runs in the netlist's folder, whose .spiceinit holds the kit's settings and one
# thread. The same schematic at code 32 through signoff's dc bench must agree within 0.2 mV, a
# fifth of an LSB, so a wrong code or a swapped bit fails. The user testbench takes about a minute
# of CPU on the kit's ngspice library, and signoff's bench ten seconds.
proc user_tb_vref {} {
    global env
    set netlist [file normalize [xschem_netlist [case xschem/user_tb.sch]]]
    set folder [file dirname $netlist]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [views::read_file [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit]]
    puts $handle "set num_threads=1"
    close $handle
    set output [file join $folder user_tb.out]
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b [file tail $netlist] > $output 2> $output.err} message]
    cd $here
    if {$code} {
        error "ngspice on $netlist failed: $message"
    }
    return [views::printed_value $output vref_mv]
}

proc signoff_dc_vref {} {
    set output [file join build tests xschem signoff_dc.out]
    exec signoff sim signoff/bgr300.toml dc --schematic --corner tt_27 --at vdd=3.3 > $output 2>@1
    return [views::signoff_row $output dc_vref]
}

test views.user_tb.code_32 {
    set user_vref [user_tb_vref]
    set signoff_vref [signoff_dc_vref]
    expr {abs($user_vref - $signoff_vref) <= 0.2 ? "within 0.2 mV" : "$user_vref mV against $signoff_vref mV"}
} {within 0.2 mV}
test views.user_tb.none {views::printed_value [case views/ngspice_none.out] vref_mv} {*: 0 lines of vref_mv, not 1} error
test views.user_tb.twice {views::printed_value [case views/ngspice_twice.out] vref_mv} {*: 2 lines of vref_mv, not 1} error
test views.user_tb.nan {views::printed_value [case views/ngspice_nan.out] vref_mv} {*: vref_mv reads 'nan', not a number} error
test views.user_tb.printed {views::printed_value [case views/ngspice.out] vref_mv} 3.015385e+02
test views.user_tb.row {views::signoff_row [case views/signoff.out] dc_vref} 301.5914
test views.user_tb.no_row {views::signoff_row [case views/signoff_none.out] dc_vref} {*: 0 rows dc_vref, not 1} error
test views.user_tb.garbled_row {views::signoff_row [case views/signoff_garbled.out] dc_vref} \
    {*: row dc_vref reads '301.59.14', not a number} error
test views.user_tb.no_output {views::signoff_row [case views/none.out] dc_vref} {*: cannot read it} error

# VERILOG MODEL
# The testbench compiles once, and each table or run of steps goes through vvp; a failing
# comparison ends in $fatal, which makes vvp exit 1
proc model_vvp {} {
    global model_vvp
    if {![info exists model_vvp]} {
        file mkdir build/tests/model
        set model_vvp build/tests/model/bgr300_tb.vvp
        exec iverilog -g2012 -o $model_vvp bgr/bgr300.v tests/bgr300_tb.v
    }
    return $model_vvp
}

proc model_run {table} {
    set code [catch {exec vvp -n [model_vvp] +table=$table 2>@1} output]
    return [list $code [lindex [lmap line [split $output \n] {expr {[string match {*bgr300_tb: *} $line] ? $line : [continue]}}] 0]]
}

# The testbench's step lines and the model's warnings, in the order printed
proc model_steps {name} {
    set code [catch {exec vvp -n [model_vvp] +steps=$name 2>@1} output]
    return [list $code [join [lsearch -all -inline -regexp [split $output \n] {^bgr300 |bgr300_tb: }] \n]]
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

# WARNINGS
# Each warning comes once as its condition begins and again after it has ended. 3.0 V and 3.6 V are
# inside the range, and 1 mV past either is outside.
test views.model.supply_min {model_steps supply_min} [list 0 [join {
    {bgr300_tb: vdd 3.300 V, code 100000}
    {bgr300_tb: vdd 3.000 V, code 100000}
    {bgr300_tb: vdd 2.999 V, code 100000}
    {bgr300 bgr300_tb.dut: supply 2.999 V is under 3.0 V, vref is not valid}
    {bgr300_tb: vdd 2.900 V, code 100000}
    {bgr300_tb: vdd 3.000 V, code 100000}
    {bgr300_tb: vdd 2.999 V, code 100000}
    {bgr300 bgr300_tb.dut: supply 2.999 V is under 3.0 V, vref is not valid}
    {bgr300_tb: steps supply_min done}
} \n]]
test views.model.supply_max {model_steps supply_max} [list 0 [join {
    {bgr300_tb: vdd 3.300 V, code 100000}
    {bgr300_tb: vdd 3.600 V, code 100000}
    {bgr300_tb: vdd 3.601 V, code 100000}
    {bgr300 bgr300_tb.dut: supply 3.601 V is over 3.6 V, vref follows the code outside the specified range}
    {bgr300_tb: vdd 3.700 V, code 100000}
    {bgr300_tb: vdd 3.599 V, code 100000}
    {bgr300_tb: vdd 3.601 V, code 100000}
    {bgr300 bgr300_tb.dut: supply 3.601 V is over 3.6 V, vref follows the code outside the specified range}
    {bgr300_tb: steps supply_max done}
} \n]]
test views.model.supply_swing {model_steps supply_swing} [list 0 [join {
    {bgr300_tb: vdd 3.300 V, code 100000}
    {bgr300_tb: vdd 2.900 V, code 100000}
    {bgr300 bgr300_tb.dut: supply 2.900 V is under 3.0 V, vref is not valid}
    {bgr300_tb: vdd 3.700 V, code 100000}
    {bgr300 bgr300_tb.dut: supply 3.700 V is over 3.6 V, vref follows the code outside the specified range}
    {bgr300_tb: vdd 2.900 V, code 100000}
    {bgr300 bgr300_tb.dut: supply 2.900 V is under 3.0 V, vref is not valid}
    {bgr300_tb: vdd 3.300 V, code 100000}
    {bgr300_tb: steps supply_swing done}
} \n]]
test views.model.code_unknown {model_steps code_unknown} [list 0 [join {
    {bgr300_tb: vdd 3.300 V, code 100000}
    {bgr300_tb: vdd 3.300 V, code xxxxxx}
    {bgr300 bgr300_tb.dut: trim code xxxxxx is unknown, vref is not valid}
    {bgr300_tb: vdd 3.300 V, code 1x0000}
    {bgr300_tb: vdd 3.300 V, code 100001}
    {bgr300_tb: vdd 3.300 V, code 10000z}
    {bgr300 bgr300_tb.dut: trim code 10000z is unknown, vref is not valid}
    {bgr300_tb: steps code_unknown done}
} \n]]

# The code is judged only while the supply is not low, so an unknown code that comes during a low
# supply is reported as the supply returns
test views.model.code_during_low {model_steps code_during_low} [list 0 [join {
    {bgr300_tb: vdd 3.300 V, code 100000}
    {bgr300_tb: vdd 2.900 V, code 100000}
    {bgr300 bgr300_tb.dut: supply 2.900 V is under 3.0 V, vref is not valid}
    {bgr300_tb: vdd 2.900 V, code xxxxxx}
    {bgr300_tb: vdd 3.300 V, code xxxxxx}
    {bgr300 bgr300_tb.dut: trim code xxxxxx is unknown, vref is not valid}
    {bgr300_tb: vdd 2.900 V, code xxxxxx}
    {bgr300 bgr300_tb.dut: supply 2.900 V is under 3.0 V, vref is not valid}
    {bgr300_tb: vdd 3.300 V, code xxxxxx}
    {bgr300 bgr300_tb.dut: trim code xxxxxx is unknown, vref is not valid}
    {bgr300_tb: vdd 3.300 V, code 100000}
    {bgr300_tb: steps code_during_low done}
} \n]]
test views.model.no_steps {model_steps none} {1 {*bgr300_tb: no steps named none}} glob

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
