# BUILDS IN MAGIC
# Each build runs the real generator in Magic's batch mode into a fresh folder.

set scratch [file join build tests]

# A refused dict writes nothing
foreach file {unknown_key.dict device_nokit.dict centroid_pattern.dict off_grid.dict garbled.dict} {
    set out [file join $scratch refused [file rootname $file]]
    lassign [build_into [case dict/$file] $out] code output
    test build.refused.$file {
        list $code [regexp {tamematch: .*(key |not a dict)} $output] [glob -nocomplain -directory $out *]
    } {1 1 {}}
}

# A name other than the file's is refused, since make looks for the file's name in the log
set out [file join $scratch refused name_differs]
lassign [build_into [case dict/name_differs.dict] $out] code output
test build.refused.name_differs {
    list $code [regexp {tamematch: \S+name_differs.dict: key name: 'ring_other' differs from the file name 'name_differs'} $output] \
        [glob -nocomplain -directory $out *]
} {1 1 {}}

# The ratio fault's pattern keeps the footprint and the pins
set out [file join $scratch pnp_ratio_6]
lassign [build_into [case dict/pnp_ratio_6.dict] $out] code output
test build.ratio_fault.runs {set code} 0
test build.ratio_fault.built {regexp -line {^tamematch: built pnp_ratio_6$} $output} 1
test build.ratio_fault.footprint {
    string equal [lef_size [file join $out lef pnp_ratio_6.lef]] [lef_size build/lef/pnp8_cc.lef]
} 1
test build.ratio_fault.units {
    dict get [tamematch::pnp_census [tamematch::read_netlist [file join $out spice pnp_ratio_6.spice]] \
        sky130_fd_pr__pnp_05v5_W3p40L3p40 vss] active
} {eb 6 ea 1}
test build.ratio_fault.ports {
    dict get [tamematch::read_netlist [file join $out spice pnp_ratio_6.spice]] ports
} {ea eb vss}

test build.lef_size.missing {lef_size [file join $scratch none.lef]} {*no such file*} error
