# EXTRACTED NETLISTS
set pnp sky130_fd_pr__pnp_05v5_W3p40L3p40
set pnp8 {ea 1 eb 8}

proc pnp8_misses {path} {
    global pnp pnp8
    tamematch::census_misses [tamematch::pnp_census [tamematch::read_netlist $path] $pnp vss] $pnp8 16
}

# pnp8_cc as signoff extract gives it: 9 active units on the right nets, 16 dummies tied off
test netlist.pnp8_cc.extracted {pnp8_misses build/extracted/pnp8_cc.spice} {}
test netlist.pnp8_cc.count {llength [dict get [tamematch::read_netlist build/extracted/pnp8_cc.spice] instances]} 25
test netlist.pnp8_cc.schematic {pnp8_misses build/spice/pnp8_cc.spice} {}

# The census on hand-written cases
test netlist.case.good {pnp8_misses [case netlist/pnp_good.spice]} {}
test netlist.case.q2_seven {pnp8_misses [case netlist/pnp_q2_seven.spice]} \
    {{7 active units on eb, not 8} {17 tied-off dummies, not 16}}
test netlist.case.q2_nine {pnp8_misses [case netlist/pnp_q2_nine.spice]} \
    {{9 active units on eb, not 8} {15 tied-off dummies, not 16}}
test netlist.case.dummy_floating {pnp8_misses [case netlist/pnp_dummy_floating.spice]} \
    {{1 active units on a_5_5#, not 0} {15 tied-off dummies, not 16}}
test netlist.case.collector_wrong {pnp8_misses [case netlist/pnp_collector_wrong.spice]} \
    {{7 active units on eb, not 8} {X1 has collector eb and base vss, not vss}}
test netlist.case.garbled {pnp8_misses [case netlist/pnp_garbled.spice]} {*unparsed line 'Y1 ea eb vss'} error
test netlist.case.empty {pnp8_misses [case netlist/empty.spice]} {*no complete .subckt} error
test netlist.case.no_ends {pnp8_misses [case netlist/no_ends.spice]} {*no complete .subckt} error
test netlist.case.missing {pnp8_misses [case netlist/no_such.spice]} {*cannot read the netlist} error

# RING STAND-IN FOR LVS
# signoff's lvs refuses a schematic with no device, so each ring's extracted netlist is held to the
# schematic here: the same ports and no device in either.
proc ring_misses {extracted schematic} {
    set misses {}
    set a [tamematch::read_netlist $extracted]
    set b [tamematch::read_netlist $schematic]
    if {[dict get $a ports] ne [dict get $b ports]} {
        lappend misses "ports [dict get $a ports] against [dict get $b ports]"
    }
    foreach view [list $a $b] {
        if {[llength [dict get $view instances]] != 0} {
            lappend misses "[llength [dict get $view instances]] devices in [dict get $view name]"
        }
    }
    return $misses
}
test netlist.ring_p.extracted {ring_misses build/extracted/ring_p.spice build/spice/ring_p.spice} {}
test netlist.ring_p.ports {dict get [tamematch::read_netlist build/extracted/ring_p.spice] ports} vss
test netlist.ring_n.extracted {ring_misses build/extracted/ring_n.spice build/spice/ring_n.spice} {}
test netlist.ring_n.ports {dict get [tamematch::read_netlist build/extracted/ring_n.spice] ports} vdd
test netlist.ring_p.device {ring_misses [case netlist/ring_with_device.spice] build/spice/ring_p.spice} {{1 devices in ring_p}}
test netlist.ring_p.port_swap {ring_misses build/extracted/ring_p.spice [case netlist/pnp_good.spice]} \
    {{ports vss against ea eb vss} {25 devices in pnp8_cc}}
