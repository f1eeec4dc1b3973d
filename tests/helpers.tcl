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
