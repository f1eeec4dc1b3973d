# Run in Magic's batch mode with CHECK_CELLS set to the cells and CHECK_MAG to the folder of their .mag files.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl check invariants.tcl]

set work [file join $root build check]
set misses 0
# A cell written as NAME:ring is held to its ring alone
foreach entry $env(CHECK_CELLS) {
    lassign [split $entry :] cell only
    set matched [expr {$only ne "ring"}]
    set folder [file join $work $cell]
    file delete -force $folder
    file mkdir $folder
    set source [file join $env(CHECK_MAG) $cell.mag]
    if {![file exists $source]} {
        puts "FAIL $cell: no layout $source"
        incr misses
        continue
    }
    file copy $source [file join $folder $cell.mag]

    # EXTRACT
    set here [pwd]
    cd $folder
    load $cell
    select top cell
    extract all
    cd $here

    # JUDGE
    if {[catch {check::judge $cell [file join $folder $cell.mag] [file join $folder $cell.ext] $matched} result]} {
        puts "FAIL $cell: $result"
        incr misses
        continue
    }
    lassign $result lines count
    foreach line $lines {
        puts $line
    }
    incr misses $count
}
puts "check: [llength $env(CHECK_CELLS)] cells, $misses misses"
exit [expr {$misses > 0}]
