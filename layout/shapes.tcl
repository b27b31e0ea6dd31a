# poplna layout shapes

proc to_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format %.3fum [to_grid $value]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Draw a substrate tap bar with its contacts up to metal1
proc tap {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect li [expr {$x0 + 0.08}] [expr {$y0 + 0.08}] [expr {$x1 - 0.08}] [expr {$y1 - 0.08}]
    rect mcon [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect m1 $x0 $y0 $x1 $y1
}

# Label a port on a metal rectangle
proc pin {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}
