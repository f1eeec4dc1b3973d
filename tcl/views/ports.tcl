# Port lists of bgr300's views, compared name for name

namespace eval views {}

proc views::read_file {path} {
    if {![file readable $path]} {
        error "$path: cannot read it"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# SPICE lines with their + continuations joined, comments dropped
proc views::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {![string match {\**} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc views::subckt_ports {path name} {
    set found {}
    foreach line [spice_lines [read_file $path]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            lappend found [lrange $words 2 end]
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] subcircuits $name, not 1"
    }
    return [lindex $found 0]
}

# Nets of an instance's call in a netlist that xschem wrote, the cell name last
proc views::call_ports {path instance cell} {
    set found {}
    foreach line [spice_lines [read_file $path]] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $instance} {
            lappend found $words
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] calls of $instance, not 1"
    }
    set words [lindex $found 0]
    if {[lindex $words end] ne $cell} {
        error "$path: $instance calls [lindex $words end], not $cell"
    }
    return [lrange $words 1 end-1]
}

# Positions where two port lists name different nets, as {position first second}
proc views::differences {first second} {
    set differences {}
    set count [expr {max([llength $first], [llength $second])}]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $first $index] ne [lindex $second $index]} {
            lappend differences [list $index [lindex $first $index] [lindex $second $index]]
        }
    }
    return $differences
}

# BUSES
# A bus name trim[5:0] or a range [5:0] gives its bits from the first index to the second
proc views::bus_bits {name first last} {
    set step [expr {$first <= $last ? 1 : -1}]
    set bits {}
    for {set index $first} {$index != $last + $step} {incr index $step} {
        lappend bits "$name\[$index\]"
    }
    return $bits
}

# LEF
# Pins of a macro in order as {name direction}, the direction being power or ground for a pin of
# USE POWER or GROUND and input, output or inout otherwise
proc views::lef_ports {path macro} {
    set ports {}
    set macros 0
    set inside 0
    set pin ""
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set words [regexp -all -inline {[^\s;]+} [regsub {#.*} $line ""]]
        set keyword [lindex $words 0]
        if {!$inside} {
            if {$keyword eq "MACRO" && [lindex $words 1] eq $macro} {
                incr macros
                set inside 1
            }
            continue
        }
        if {$pin eq ""} {
            if {$keyword eq "PIN"} {
                if {[llength $words] != 2} {
                    error "$path:$number: a PIN line of [llength $words] words, not 2"
                }
                set pin [lindex $words 1]
                set direction ""
                set use ""
            } elseif {$keyword eq "END" && [lindex $words 1] eq $macro} {
                set inside 0
            }
            continue
        }
        switch -- $keyword {
            DIRECTION { set direction [lindex $words 1] }
            USE { set use [lindex $words 1] }
            PIN { error "$path:$number: PIN [lindex $words 1] opens inside PIN $pin" }
            END {
                # A bare END closes the pin's PORT
                set name [lindex $words 1]
                if {$name eq ""} {
                    continue
                }
                if {$name ne $pin} {
                    error "$path:$number: END $name inside PIN $pin"
                }
                switch -- $use {
                    POWER { set word power }
                    GROUND { set word ground }
                    default {
                        switch -- $direction {
                            INPUT { set word input }
                            OUTPUT { set word output }
                            INOUT { set word inout }
                            "" { error "$path: PIN $pin has no DIRECTION" }
                            default { error "$path: PIN $pin has DIRECTION $direction" }
                        }
                    }
                }
                lappend ports [list $pin $word]
                set pin ""
            }
        }
    }
    if {$macros != 1} {
        error "$path: $macros macros $macro, not 1"
    }
    if {$pin ne ""} {
        error "$path: PIN $pin has no END"
    }
    if {$inside} {
        error "$path: MACRO $macro has no END"
    }
    if {[llength $ports] == 0} {
        error "$path: MACRO $macro has no PIN"
    }
    return $ports
}

# SYMBOL
# Pins of an xschem symbol in the order of its B 5 boxes, which is the order of @pinlist, as
# {name direction} with a bus expanded
proc views::symbol_ports {path} {
    set lines [split [read_file $path] \n]
    if {![string match {v \{xschem *} [lindex $lines 0]]} {
        error "$path: no xschem version line"
    }
    set ports {}
    foreach line $lines {
        if {![regexp {^B 5 \S+ \S+ \S+ \S+ \{(.*)\}\s*$} $line -> attributes]} {
            continue
        }
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name] || ![regexp {(?:^|\s)dir=(\S+)} $attributes -> dir]} {
            error "$path: a pin without a name or a dir: $line"
        }
        switch -- $dir {
            in { set word input }
            out { set word output }
            inout { set word inout }
            default { error "$path: pin $name has dir=$dir" }
        }
        if {[regexp {^(\w+)\[(\d+):(\d+)\]$} $name -> bus first last]} {
            set names [bus_bits $bus $first $last]
        } else {
            set names [list $name]
        }
        foreach bit $names {
            lappend ports [list $bit $word]
        }
    }
    if {[llength $ports] == 0} {
        error "$path: no pins"
    }
    return $ports
}

# VERILOG
# Ports of a module's ANSI header in order as {name direction}, a vector expanded from its first
# index to its second. A port without a direction of its own takes the one before, as in Verilog.
proc views::verilog_ports {path module} {
    set text [regsub -all {//[^\n]*} [read_file $path] ""]
    set text [regsub -all {/\*.*?\*/} $text ""]
    set headers [regexp -all -inline "\\mmodule\\s+$module\\s*\\((\[^;\]*)\\)\\s*;" $text]
    if {[llength $headers] != 2} {
        error "$path: [expr {[llength $headers] / 2}] module headers $module, not 1"
    }
    set direction ""
    set range ""
    set ports {}
    foreach item [split [lindex $headers 1] ,] {
        set tokens [regexp -all -inline {\[[^\]]*\]|[^\s\[]+} $item]
        if {[llength $tokens] == 0} {
            error "$path: an empty port in the header of $module"
        }
        set name [lindex $tokens end]
        if {![regexp {^[A-Za-z_]\w*$} $name]} {
            error "$path: port '[string trim $item]' does not end in a name"
        }
        if {[lindex $tokens 0] in {input output inout}} {
            set direction [lindex $tokens 0]
            set range ""
            foreach token [lrange $tokens 1 end-1] {
                if {[string match {\[*} $token]} {
                    set range $token
                } elseif {$token ni {wire reg real logic signed var}} {
                    error "$path: port $name has '$token' in its declaration"
                }
            }
        } elseif {[llength $tokens] > 1} {
            error "$path: port '[string trim $item]' does not start with a direction"
        }
        if {$direction eq ""} {
            error "$path: port $name has no direction in the header"
        }
        if {$range eq ""} {
            lappend ports [list $name $direction]
        } elseif {[regexp {^\[\s*(\d+)\s*:\s*(\d+)\s*\]$} $range -> first last]} {
            foreach bit [bus_bits $name $first $last] {
                lappend ports [list $bit $direction]
            }
        } else {
            error "$path: port $name has range $range"
        }
    }
    return $ports
}

# COMPARISON
# The schematic's port names against each view's, in order, then the directions of each port
# across the views. Views come as {label ports} pairs, and the result is a row for each port of
# its name and its direction in each view.
proc views::compare_ports {schematic views} {
    set problems {}
    foreach {label ports} $views {
        foreach difference [differences [lmap port $ports {lindex $port 0}] $schematic] {
            lassign $difference index name wanted
            set place "$label: port [expr {$index + 1}]"
            if {$name eq ""} {
                lappend problems "$place is missing, the schematic's $wanted"
            } elseif {$wanted eq ""} {
                lappend problems "$place $name is not in the schematic"
            } else {
                lappend problems "$place is $name, the schematic's $wanted"
            }
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }

    # A supply is USE POWER or GROUND in the LEF. The symbol writes it inout, and the model a real
    # input since Icarus takes no real inout port, so either word agrees with the LEF's.
    set rows {}
    for {set index 0} {$index < [llength $schematic]} {incr index} {
        set name [lindex $schematic $index]
        set directions [lmap {label ports} $views {lindex $ports $index 1}]
        set supplies [lsort -unique [lsearch -all -inline -regexp $directions {^(power|ground)$}]]
        if {[llength $supplies] == 1} {
            set agree [expr {[llength [lsearch -all -inline -not -regexp $directions {^(power|ground|inout|input)$}]] == 0}]
        } else {
            set agree [expr {[llength [lsort -unique $directions]] == 1}]
        }
        if {!$agree} {
            lappend problems "$name: [join [lmap {label ports} $views {string cat [lindex $ports $index 1] " in " $label}] {, }]"
        }
        lappend rows [list $name {*}$directions]
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
    return $rows
}

# bgr300's schematic, symbol, model and LEF compared
proc views::bgr300_ports {spice symbol model lef} {
    return [compare_ports [subckt_ports $spice bgr300] [list \
        $symbol [symbol_ports $symbol] $model [verilog_ports $model bgr300] $lef [lef_ports $lef bgr300]]]
}
