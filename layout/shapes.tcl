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

# Centre a placed instance on a point and return its drawn width and height
proc centre {name x y} {
    select cell $name
    set bbox [sky130::getbox]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
    return [list $width $height]
}
