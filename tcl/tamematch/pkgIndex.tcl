package ifneeded tamematch 0.1 [list source [file join $dir tamematch.tcl]]
