# poplna layout shapes

proc to_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format %.3fum [to_grid $value]]
}

# Paint a rectangle given by any two opposite corners
proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Draw a tap bar of one diffusion with its contacts up to metal1
proc tap_bar {diffusion contact x0 y0 x1 y1} {
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect li [expr {$x0 + 0.08}] [expr {$y0 + 0.08}] [expr {$x1 - 0.08}] [expr {$y1 - 0.08}]
    rect mcon [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect m1 $x0 $y0 $x1 $y1
}

# A substrate tap and an n-well tap
proc tap {x0 y0 x1 y1} {tap_bar psd psc $x0 $y0 $x1 $y1}
proc ntap {x0 y0 x1 y1} {tap_bar nsd nsc $x0 $y0 $x1 $y1}

# Paint a square contact with metal pads round it
proc via {layer x y size pads} {
    set half [expr {$size / 2.0}]
    foreach {metal margin} $pads {
        set pad [expr {$half + $margin}]
        rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack contacts from metal1 up to metal 3 or 4, with the calling script's via1, via2 and via3
proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} {
        via2 $x $y
    }
    if {$top >= 4} {
        via3 $x $y
    }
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

# Write the top cell's GDS, then check it with Magic's full rules
# The GDS goes out first, because after a drc(full) check Magic writes no resistor implant
# (86/20) and the poly resistors would read as res_generic_po. A failed check deletes it.
proc write_checked {name} {
    select top cell
    set bbox [sky130::getbox]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    set gds build/layout/$name.gds
    file mkdir build/layout
    gds write $gds
    if {![file exists $gds] || [file size $gds] == 0} {
        error "$gds was not written"
    }
    drc style drc(full)
    drc catchup
    drc check
    drc catchup
    set errors [drc list count total]
    foreach {why boxes} [drc listall why] {
        puts "drc: $why [llength $boxes] [lrange $boxes 0 2]"
    }
    puts [format "layout: $name %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
    puts "layout: $name drc $errors"
    if {$errors != 0} {
        file delete $gds
        error "DRC reports $errors errors"
    }
}
