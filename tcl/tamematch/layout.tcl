foreach part {draw draw_mos draw_res draw_cap draw_tree} {
    source [file join $tamematch::home $part.tcl]
}
