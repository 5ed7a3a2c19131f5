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
