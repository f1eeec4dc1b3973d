# Run in Magic's batch mode with TAMEMATCH_DICT and TAMEMATCH_OUT set.

proc build_fail {message} {
    puts stderr "tamematch: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require tamematch
source [file join $root tcl tamematch layout.tcl]

set source $env(TAMEMATCH_DICT)
set out $env(TAMEMATCH_OUT)

# CHECK BEFORE WRITING
if {[catch {tamematch::read_dict $source} d]} {
    build_fail $d
}

# make finds a cell's views by its dict's file name, so the two must agree
set name [dict get $d name]
set stem [file rootname [file tail $source]]
if {$name ne $stem} {
    build_fail "$source: key name: '$name' differs from the file name '$stem'; accepted is name $stem, or the file renamed to $name.dict"
}

if {[catch {tamematch::spice_text $d $source} spice]} {
    build_fail $spice
}

# DRAW
drc off
snap internal
cellname rename (UNNAMED) $name
if {[catch {tamematch::draw_cell $d} message]} {
    build_fail "$source: $message"
}
select top cell

# WRITE
foreach folder {mag gds lef spice} {
    file mkdir [file join $out $folder]
}
set here [pwd]
cd [file join $out mag]
save $name
cd $here
gds write [file join $out gds $name.gds]
lef write [file join $out lef $name.lef]
tamematch::write_spice $d $source [file join $out spice $name.spice]
puts "tamematch: built $name"
quit -noprompt
