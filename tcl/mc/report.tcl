namespace eval mc {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable columns {row where value unit netlist}
}

# Rows of signoff's spec/values.csv, a comma-separated file whose fields may be quoted, each as a dict by column
proc mc::read_values {path} {
    variable columns
    if {![file readable $path]} {
        error "$path: cannot read the values"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [lmap line [split $text \n] {expr {[string trim $line] eq "" ? [continue] : $line}}]
    if {[llength $lines] == 0 || [fields [lindex $lines 0]] ne $columns} {
        error "$path: the first line is not [join $columns ,]"
    }
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [fields $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path: line $line_number has [llength $fields] fields, not [llength $columns]"
        }
        set row {}
        foreach column $columns field $fields {
            dict set row $column $field
        }
        lappend rows $row
    }
    return $rows
}

proc mc::fields {line} {
    set fields {}
    set field {}
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\"" && [string index $line $index+1] eq "\""} {
                append field \"
                incr index
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field {}
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unclosed quote in '$line'"
    }
    lappend fields $field
    return $fields
}

proc mc::value {row} {
    variable number
    set value [dict get $row value]
    if {![regexp $number $value]} {
        error "row [dict get $row row] at [dict get $row where]: '$value' is not a number"
    }
    return $value
}

# The sigma of one row, which must be taken over the given number of samples
proc mc::sigma {rows name samples} {
    set found [lmap row $rows {expr {[dict get $row row] eq $name ? $row : [continue]}}]
    if {[llength $found] != 1} {
        error "[llength $found] rows $name, not 1"
    }
    set row [lindex $found 0]
    if {![regexp {sigma of (\d+) samples} [dict get $row where] -> count] || $count != $samples} {
        error "row $name is '[dict get $row where]', not a sigma of $samples samples"
    }
    return [value $row]
}

# Per-sample values of one row, in sample order; every sample from 1 to samples must be there once
proc mc::samples {rows name samples} {
    set values {}
    foreach row $rows {
        if {[dict get $row row] ne $name} continue
        if {![regexp {sample (\d+)$} [dict get $row where] -> sample]} {
            error "row $name at '[dict get $row where]' names no sample"
        }
        if {[dict exists $values $sample]} {
            error "row $name has sample $sample twice"
        }
        dict set values $sample [value $row]
    }
    set result {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        if {![dict exists $values $sample]} {
            error "row $name has no sample $sample"
        }
        lappend result [dict get $values $sample]
    }
    if {[dict size $values] != $samples} {
        error "row $name has [dict size $values] samples, not $samples"
    }
    return $result
}

# Value furthest from zero with its sign, and its sample; the first one wins a tie
proc mc::worst {values} {
    set worst {}
    set at 0
    set sample 0
    foreach value $values {
        incr sample
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
            set at $sample
        }
    }
    return [list $worst $at]
}

proc mc::outside {values low high} {
    set count 0
    foreach value $values {
        if {$value < $low || $value > $high} {
            incr count
        }
    }
    return $count
}

# Figures that the trim bench printed in one sample's run, every line NAME = VALUE
proc mc::bench_figures {path} {
    variable number
    if {![file readable $path]} {
        error "$path: cannot read the bench's output"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([a-z0-9_]+) = (\S+)$} [string trim $line] -> name value]} {
            error "$path: '$line' is not NAME = VALUE"
        }
        if {[dict exists $figures $name]} {
            error "$path: $name printed twice"
        }
        if {![regexp $number $value]} {
            error "$path: $name is '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# One bench figure of every sample, in sample order, from signoff's run folders
proc mc::logged {logs name samples} {
    set values {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set path [file join $logs tt_27_sample_$sample command.log]
        set figures [bench_figures $path]
        if {![dict exists $figures $name]} {
            error "$path: no $name"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

proc mc::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Sample deviation, over N - 1, as signoff takes it
proc mc::deviation {values} {
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# One netlist for every row, named as the report names it
proc mc::netlist {rows} {
    set kinds [lsort -unique [lmap row $rows {dict get $row netlist}]]
    if {[llength $kinds] != 1} {
        error "the rows come from the netlists [join $kinds {, }], not from one"
    }
    switch -- [lindex $kinds 0] {
        layout { return "the extracted netlist" }
        schematic { return "the schematic" }
        default { error "netlist '[lindex $kinds 0]' is neither layout nor schematic" }
    }
}

# Untrimmed output at 3.3 V of every sample, as the histogram reads it
proc mc::untrimmed_table {logs samples} {
    set lines [list sample,untrimmed_mv]
    set sample 0
    foreach value [logged $logs untrimmed_mv $samples] {
        lappend lines "[incr sample],$value"
    }
    return [join $lines \n]\n
}

# The sample logs must give signoff's sigma at 3.0 V to 0.1 %, so that the histogram and the rows
# come from the same run
proc mc::report {path logs samples run} {
    if {![string is integer -strict $samples] || $samples < 2} {
        error "RUNS is '$samples', not a whole number of 2 or more"
    }
    set rows [read_values $path]
    set netlist [netlist $rows]
    set sigma_3v0 [sigma $rows untrimmed_sigma_3v0 $samples]
    set sigma_3v6 [sigma $rows untrimmed_sigma_3v6 $samples]
    set errors [samples $rows trimmed_error $samples]
    set logged_3v0 [deviation [logged $logs untrimmed_3v0_mv $samples]]
    if {abs($logged_3v0 - $sigma_3v0) > 1e-3 * $sigma_3v0} {
        error "the sample logs give a sigma of [format %.4f $logged_3v0] mV at 3.0 V, and signoff's row [format %.4f $sigma_3v0] mV"
    }
    set untrimmed [logged $logs untrimmed_mv $samples]
    lassign [worst $errors] worst at
    set lines [list \
        "Trim bench at tt_27 on $samples mismatch samples of $netlist, from signoff sim" \
        "Run: $run" \
        "" \
        [format "%-46s %10s  %s" figure value unit] \
        [format "%-46s %10.4f  %s" "sigma of trim.untrimmed_3v0_mv" $sigma_3v0 mV] \
        [format "%-46s %10.4f  %s" "sigma of trim.untrimmed_3v6_mv" $sigma_3v6 mV] \
        [format "%-46s %10.4f  %s" "mean of trim.untrimmed_mv" [mean $untrimmed] mV] \
        [format "%-46s %10.4f  %s" "sigma of trim.untrimmed_mv" [deviation $untrimmed] mV] \
        [format "%-46s %10.4f  %s" "worst trim.error_mv (sample $at)" $worst mV] \
        [format "%-46s %10d  %s" "samples with trim.error_mv outside +/-1 mV" [outside $errors -1.0 1.0] "of $samples"] \
        "" \
        "Missed samples, trim.error_mv outside +/-1 mV:"]
    set sample 0
    set missed 0
    foreach error $errors {
        incr sample
        if {$error < -1.0 || $error > 1.0} {
            lappend lines [format "  sample %d: %.4f mV" $sample $error]
            incr missed
        }
    }
    if {$missed == 0} {
        lappend lines "  none"
    }
    return [join $lines \n]\n
}
