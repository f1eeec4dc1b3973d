namespace eval wiring {
    variable number {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable nets {gate x vref a b}
    variable load_ff 5000.0
    variable budget_ff 17000.0
}

# Wiring capacitors of a flat netlist as {name first second fF}. Device instances (X), comments
# and dot lines are skipped, and any other element fails, since an R would mean the nets are split.
proc wiring::read_caps {path} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot read the netlist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set caps {}
    set line_number 0
    set last ""
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set name [lindex $words 0]
        set kind [string toupper [string index $name 0]]
        switch -- $kind {
            * - . {
                set last ""
                continue
            }
            + {
                if {$last eq "C"} {
                    error "$path line $line_number: a capacitor continues on a second line, which is not read"
                }
                continue
            }
            X {
                set last X
                continue
            }
            C {
                set last C
            }
            default {
                error "$path line $line_number: '$name' is neither a device nor a capacitor"
            }
        }

        if {[llength $words] != 4} {
            error "$path line $line_number: cannot parse capacitor '[string trim $line]'"
        }
        lassign $words name first second value
        if {![regexp $number $value]} {
            error "$path line $line_number: capacitor $name has '$value', not a capacitance in farads"
        }
        if {$first eq $second} {
            error "$path line $line_number: capacitor $name joins net $first to itself"
        }
        lappend caps [list $name $first $second [expr {double($value) * 1e15}]]
    }
    return $caps
}

# Capacitance between each pair of nets in fF, as a dict of dicts keyed by both nets
proc wiring::couplings {caps} {
    set pairs {}
    foreach cap $caps {
        lassign $cap - first second ff
        foreach {net partner} [list $first $second $second $first] {
            set sum 0.0
            if {[dict exists $pairs $net $partner]} {
                set sum [dict get $pairs $net $partner]
            }
            dict set pairs $net $partner [expr {$sum + $ff}]
        }
    }
    return $pairs
}

proc wiring::total {pairs net} {
    if {![dict exists $pairs $net]} {
        error "net $net has no capacitor in the netlist"
    }
    return [tcl::mathop::+ {*}[dict values [dict get $pairs $net]]]
}

# Largest partners first as {partner fF}; equal values keep the order of their names
proc wiring::partners {pairs net count} {
    if {![dict exists $pairs $net]} {
        error "net $net has no capacitor in the netlist"
    }
    set list {}
    dict for {partner ff} [dict get $pairs $net] {
        lappend list [list $partner $ff]
    }
    set list [lsort -real -decreasing -index 1 [lsort -index 0 $list]]
    return [lrange $list 0 [expr {$count - 1}]]
}

# Every figure of the report, as a dict
proc wiring::figures {path} {
    variable nets
    variable load_ff
    variable budget_ff
    set pairs [couplings [read_caps $path]]
    set figures [dict create path $path]
    foreach net $nets {
        if {![dict exists $pairs $net]} {
            error "$path: net $net has no capacitor"
        }
        dict set figures total $net [total $pairs $net]
        dict set figures partners $net [partners $pairs $net 3]
    }

    set vref [expr {[dict get $figures total vref] + $load_ff}]
    dict set figures vref_loaded $vref
    dict set figures margin [expr {$budget_ff - $vref}]
    dict set figures met [expr {$vref < $budget_ff}]

    set a [dict get $figures total a]
    set b [dict get $figures total b]
    dict set figures a_less_b_pct [expr {200.0 * ($a - $b) / ($a + $b)}]
    return $figures
}

proc wiring::table {figures} {
    variable nets
    variable load_ff
    variable budget_ff
    set lines [list "Wiring capacitance from [dict get $figures path]" ""]

    # NETS
    lappend lines [format "%-6s %10s  %s" net "wiring fF" "largest partners in fF"]
    foreach net $nets {
        set partners [lmap entry [dict get $figures partners $net] {
            format "%s %.3f" {*}$entry
        }]
        lappend lines [format "%-6s %10.3f  %s" $net [dict get $figures total $net] [join $partners ", "]]
    }
    lappend lines ""

    # FIGURES
    lappend lines [format "%-42s %10s  %s" figure value unit]
    lappend lines [format "%-42s %10.3f  %s" "vref wiring plus the [format %g [expr {$load_ff / 1000}]] pF load" \
        [dict get $figures vref_loaded] fF]
    lappend lines [format "%-42s %10.3f  %s" "vref settle budget, total under" $budget_ff fF]
    lappend lines [format "%-42s %10.3f  %s" "vref margin" [dict get $figures margin] fF]
    lappend lines [format "%-42s %10s" "vref settle budget" [expr {[dict get $figures met] ? "met" : "missed"}]]
    lappend lines [format "%-42s %10.3f  %s" "a less b, of the mean of a and b" [dict get $figures a_less_b_pct] %]
    return [join $lines \n]\n
}
