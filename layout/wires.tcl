proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# A via with its lower metal reaching along x and its upper metal along y.
proc via {cut lower upper x y} {
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect $upper [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# A vertical wire that covers a via at each end, at least 0.75 um long for the area rule.
proc riser {layer x y1 y2} {
    set bottom [expr {min($y1, $y2) - 0.15}]
    set top [expr {max($y1, $y2) + 0.15}]
    if {$top - $bottom < 0.75} {
        set bottom [expr {($bottom + $top) / 2 - 0.375}]
        set top [expr {$bottom + 0.75}]
    }
    rect $layer [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
}

# Generator cell, terminals and extent of one device size, made once; the caller's
# top_cell is loaded again after.
proc device_cell {type w l} {
    global made top_cell
    set key $type/$w/$l
    if {![info exists made($key)]} {
        if {$type eq "n"} {
            set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l $l nf 1 \
                          topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
        } else {
            set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l $l nf 1 \
                          topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
        }
        load $cell
        set pins {}
        foreach pin {D G S} {
            findlabel $pin
            lappend pins {*}[lrange [box values] 0 1]
        }
        select top cell
        set made($key) [list $cell $pins [box values]]
        load $top_cell
    }
    return $made($key)
}
