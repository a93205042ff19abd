# ----------------------------------------------------------------------------
# draw.tcl  Drawing procedures shared by the Hutbit layout scripts
# ----------------------------------------------------------------------------
# Units are um.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} { port make }
}
