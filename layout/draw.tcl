units internal
snap internal

proc grid_units {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid_units $x1] [grid_units $y1] [grid_units $x2] [grid_units $y2]
    paint $layer
}

proc place {cell x y {orient 0}} {
    box values [grid_units $x] [grid_units $y] [grid_units $x] [grid_units $y]
    return [getcell $cell $orient child 0 0]
}

proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid_units $x1] [grid_units $y1] [grid_units $x2] [grid_units $y2]
    label $name c $layer
}
