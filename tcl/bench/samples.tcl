source [file join [file dirname [file dirname [file normalize [info script]]]] mc report.tcl]

namespace eval samples {
    variable names {release_pct engage_pct running_ua running_start_v}
}

# SAMPLE FIGURES
# The release bench's figures of samples 1 to count at one corner and supply, from signoff's run
# folders, one dict a sample; every figure must be there in every sample
proc samples::read_point {logs corner vdd count} {
    variable names
    if {![string is integer -strict $count] || $count < 2} {
        error "the sample count is '$count', not a whole number of 2 or more"
    }
    set found {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set path [file join $logs ${corner}_vdd_${vdd}_sample_$sample command.log]
        set figures [mc::bench_figures $path]
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "$path: no $name"
            }
        }
        lappend found $figures
    }
    return $found
}

# Least and greatest value with their samples, counted from 1; the first one wins a tie
proc samples::extremes {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set sample 0
    foreach value $values {
        incr sample
        if {$sample == 1 || $value < $least} {
            set least $value
            set least_at $sample
        }
        if {$sample == 1 || $value > $greatest} {
            set greatest $value
            set greatest_at $sample
        }
    }
    return [list $least $least_at $greatest $greatest_at]
}

# REPORT
# One line a corner and supply with the release's spread and start at the operating point, and
# every sample whose release lies outside low to high. Returns the text and the number of such
# samples.
proc samples::report {logs corners supplies count low high run} {
    set lines [list \
        "Release bench on $count mismatch samples at each corner and supply, from signoff sim" \
        "Run: $run" \
        "" \
        [format "%-8s %4s %9s %9s %8s %8s %10s %8s" corner vdd least greatest mean sigma "start max" outside] \
        [format "%-8s %4s %9s %9s %8s %8s %10s %8s" "" V % % % points V "of $count"]]
    set missed {}
    foreach corner $corners {
        foreach vdd $supplies {
            set figures [read_point $logs $corner $vdd $count]
            set releases [lmap figure $figures {dict get $figure release_pct}]
            set starts [lmap figure $figures {dict get $figure running_start_v}]
            set outside 0
            set sample 0
            foreach release $releases {
                incr sample
                if {$release < $low || $release > $high} {
                    lappend missed [format "  %s %s V sample %d: %.2f %%" $corner $vdd $sample $release]
                    incr outside
                }
            }
            lassign [extremes $releases] least least_at greatest greatest_at
            lassign [extremes $starts] - - start start_at
            lappend lines [format "%-8s %4s %9s %9s %8.2f %8.2f %10s %8d" $corner $vdd \
                [format %.2f/%d $least $least_at] [format %.2f/%d $greatest $greatest_at] \
                [mc::mean $releases] [mc::deviation $releases] [format %.3f/%d $start $start_at] $outside]
        }
    }
    lappend lines "" "Each least, greatest and start max is followed by its sample." "" \
        "Samples that release outside $low to $high %:"
    if {[llength $missed] == 0} {
        lappend lines "  none"
    } else {
        lappend lines {*}$missed
    }
    return [list "[join $lines \n]\n" [llength $missed]]
}
