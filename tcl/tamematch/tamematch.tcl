package provide tamematch 0.1

namespace eval tamematch {
    variable home [file dirname [file normalize [info script]]]
}

source [file join $tamematch::home dict.tcl]
source [file join $tamematch::home place.tcl]
source [file join $tamematch::home spice.tcl]
source [file join $tamematch::home netlist.tcl]
