# Rhivel drawing procs

# Shared by layout/core.tcl and layout/ladder.tcl; sourced before any shape is drawn.

# Snap to the 5 nm grid
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

# Paint one rectangle in the cell being edited, its corners in either order
proc r {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

# Paint a square contact or via centred at x y
proc c {layer x y size} {
    set h [expr {$size / 2.0}]
    r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Label a port on a metal shape
proc port_label {name layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make
}

# Place a cell with its origin at x y, mirrored about its own x axis when flip is set
proc place {cell x y flip} {
    if {$flip} {
        getcell $cell v child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    }
}
