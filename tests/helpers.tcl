source tcl/trim/figures.tcl
source tcl/trim/pick.tcl

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc build_into {dict out} {
    global env root
    file delete -force $out
    file mkdir $out
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set env(TAMEMATCH_DICT) $dict
    set env(TAMEMATCH_OUT) $out
    set code [catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $root tcl build.tcl] 2>@1} output]
    return [list $code $output]
}

proc lef_size {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> w h]} {
        error "$path: no SIZE line"
    }
    return [list $w $h]
}

# Runs an ngspice deck from tests/cases/spice with the kit's path, the corner and any further
# placeholders put in, from the
# project's root so that its .spiceinit holds ngspice to one thread. Returns the output's path.
proc spice_run {name corner {more {}}} {
    global env
    set folder [file join build tests spice]
    file mkdir $folder
    set handle [open [file join tests cases spice $name.sp] r]
    set deck [string map [concat [list PDK_ROOT $env(PDK_ROOT) CORNER $corner] $more] [read $handle]]
    close $handle
    set path [file join $folder $name.$corner.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    set output [file join $folder $name.$corner.out]
    if {[catch {exec ngspice -b $path > $output 2> $output.err} message]} {
        error "ngspice on $path failed: $message"
    }
    return $output
}

# Control lines that solve the string and tree at every trim code, print the output and the
# selected tap, then put 100 nA into the output at code 32 to read the tree's on-resistance
proc code_sweep {vdd} {
    set lines {}
    for {set code 0} {$code < 64} {incr code} {
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend lines "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend lines op "let out$code = v(out)" "let tap$code = v(t$code)" "print out$code tap$code"
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "alter vtrim$bit dc = [expr {(32 >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend lines "alter iprobe dc = 100n" op "let tree_ohm = (v(out) - v(t32)) / 100n" "print tree_ohm"
    return [join $lines \n]
}

# Runs bgr/layout.tcl into a fresh folder that links the built cell views, less the files named
# in leave. A floorplan text is written into the folder, and an empty one leaves the script its
# own table. Returns the exit code, the script's stderr lines and the bgr300 views written.
proc layout_into {out {plan {}} {leave {}}} {
    global env root
    file delete -force $out
    foreach kind {mag spice} {
        file mkdir [file join $out $kind]
        foreach path [glob [file join $root build $kind *.$kind]] {
            set name [file tail $path]
            if {$name ne "bgr300.$kind" && $name ni $leave} {
                file link -symbolic [file join $out $kind $name] $path
            }
        }
    }
    set env(BGR300_OUT) [file normalize $out]
    unset -nocomplain env(BGR300_FLOORPLAN)
    if {$plan ne ""} {
        set env(BGR300_FLOORPLAN) [file normalize [file join $out floorplan.txt]]
        set handle [open $env(BGR300_FLOORPLAN) w]
        puts -nonewline $handle $plan
        close $handle
    }

    # Magic reads commands from stdin once a script stops on an error, so stdin is closed
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set err [file join $out magic.err]
    if {[catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $root bgr layout.tcl] \
            < /dev/null > [file join $out magic.log] 2> $err} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "magic did not run: $message"
        }
        set code [lindex $status 2]
    } else {
        set code 0
    }

    # Magic's own warnings share stderr, so only the script's lines are kept
    set handle [open $err r]
    set lines [lsearch -all -inline -glob [split [read $handle] \n] {bgr300 layout: *}]
    close $handle
    set written {}
    foreach view {mag/bgr300.mag gds/bgr300.gds lef/bgr300.lef} {
        if {[file exists [file join $out $view]]} {
            lappend written $view
        }
    }
    return [list $code [join $lines \n] $written]
}

proc near {value hand tolerance} {
    expr {abs($value - $hand) <= $tolerance}
}

# Runs one of our Tcl benches as signoff would, with the SIGNOFF_ variables set for the run, and
# returns the figures it prints; its message on stderr is the error of a failed run
proc bench_figures {script arguments folder netlist header vdd names} {
    global env
    file delete -force $folder
    file mkdir $folder
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $header SIGNOFF_DIR $folder SIGNOFF_VDD $vdd]
    set code [catch {exec tclsh $script {*}$arguments 2> [file join $folder stderr.txt]} output]
    array unset env SIGNOFF_*
    array set env $saved
    if {$code} {
        set handle [open [file join $folder stderr.txt] r]
        set message [string trim [read $handle]]
        close $handle
        error $message
    }
    set path [file join $folder figures.txt]
    set handle [open $path w]
    puts $handle $output
    close $handle
    return [trim::read_values $path $names]
}
