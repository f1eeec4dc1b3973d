# Tables of the crossings study from the values.csv and the printed rows of its signoff sim runs

namespace eval crosscheck {}

# Names of the stretch rows of configuration texts, each [[spec]] block that sets stretch = true
proc crosscheck::stretch_rows {texts} {
    set names {}
    foreach text $texts {
        foreach block [lrange [split [string map {{[[} \x01} $text] \x01] 1 end] {
            if {![string match {spec]]*} $block]} {
                continue
            }
            if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
                error "a \[\[spec\]\] block has no name"
            }
            if {[regexp -line {^stretch\s*=\s*true\s*$} $block]} {
                lappend names $name
            }
        }
    }
    return $names
}

# Rows that signoff sim printed as missed, stretch rows left out
proc crosscheck::missed_rows {text stretch} {
    set missed {}
    foreach {- name} [regexp -all -inline -line {^row (\S+), missed:} $text] {
        if {$name ni $stretch} {
            lappend missed $name
        }
    }
    return $missed
}

# The one value of a row at a place, as signoff's values.csv names the place
proc crosscheck::value_at {rows name where} {
    set found {}
    foreach row $rows {
        if {[dict get $row row] eq $name && [dict get $row where] eq $where} {
            lappend found [mc::value $row]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] values of $name at '$where', not 1"
    }
    return [lindex $found 0]
}
