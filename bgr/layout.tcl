# Run in Magic's batch mode. BGR300_OUT names the build folder, BGR300_FLOORPLAN the table.

proc refuse {message} {
    puts stderr "bgr300 layout: $message"
    exit 1
}

# Magic goes on and exits 0 after a Tcl error in a script, so any error of the assembly is
# turned into a refusal here.
if {[catch {source [file join [file dirname [file normalize [info script]]] assemble.tcl]} message]} {
    refuse "the assembly stopped on an error: $message"
}
