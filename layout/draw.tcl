# Tolvern -- draw: the few small procedures that the layout scripts share (sourced by
# layout/cap_array.tcl, mdac_sw.tcl and mdac_core.tcl); coordinates in um.

# a coordinate as Magic takes it (three decimals)
proc f {v} { return [format %.3f $v] }

# a rectangle of one layer, its corners in either order
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

# a rectangle of one layer erased
proc E {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    erase $layer
}

# a pin: the metal piece and a port label on it
proc pin {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}
