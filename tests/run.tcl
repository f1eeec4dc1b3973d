# Runs the tests/*.test files named on the command line, or every one. A listed miss is printed
# but does not fail the run.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set missed {}
set failures {}

set misses {}
if {[file exists tests/misses]} {
    set handle [open tests/misses r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match {#*} $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

# A test passes when its body returns the expected value; an error is a failure unless expected.
# The body runs in the global scope of its file's interpreter.
proc test {child name body expected {mode exact}} {
    global passed failed missed failures misses
    set code [catch {$child eval $body} result]
    switch $mode {
        exact { set ok [expr {$code == 0 && $result eq $expected}] }
        glob { set ok [expr {$code == 0 && [string match $expected $result]}] }
        error { set ok [expr {$code == 1 && [string match $expected $result]}] }
    }
    if {$name in $misses} {
        if {$ok} {
            incr failed
            lappend failures "$name: listed as a miss in tests/misses but passes; remove it from the list"
        } else {
            lappend missed $name
        }
        return
    }
    if {$ok} {
        incr passed
    } else {
        incr failed
        lappend failures "$name: expected ($mode) '$expected', got [expr {$code ? {error} : {}}] '$result'"
    }
}

# Each file runs in an interpreter of its own that holds only the helpers, so that no file leans
# on the procs or names of another
proc file_interp {} {
    global root
    set child [interp create]
    interp alias $child test {} test $child
    $child eval [list set root $root]
    $child eval {
        cd $root
        lappend auto_path [file join $root tcl]
        package require tamematch
        proc case {path} {
            return [file join tests cases $path]
        }
        source tests/helpers.tcl
    }
    return $child
}

set test_files [expr {[llength $argv] > 0 ? $argv : [lsort [glob tests/*.test]]}]
foreach test_file $test_files {
    set child [file_interp]
    if {[catch {$child eval [list source $test_file]} test_error]} {
        incr failed
        lappend failures "$test_file: $test_error"
    }
    interp delete $child
}

foreach failure $failures {
    puts "FAIL $failure"
}
foreach name $missed {
    puts "MISS $name (listed in tests/misses)"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
