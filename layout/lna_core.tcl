# poplna input core layout

source layout/shapes.tcl

# Device grid
# The generator draws L = 0.15 fingers on a 0.48 um pitch. The p side is drawn in the upper
# half and turned half a revolution about the origin for the n side, so both sides see the
# same wiring and the pair forms ABBA over BAAB.
set finger 0.48
set unit_nf 6
set cascode_nf 24
set dummy_nf 2
set unit_pitch 3.7
set row_y 2.0
set cascode_y 6.0
set gate_bar 1.275

# Metal2 tracks over each pair row, relative to the row
# In the upper row the p units use xp and srcp and the n units xn and srcn. The lower row
# is the image, so there the same offsets carry the other side.
set unit_tracks {xp 0.78 srcp 0.26 xn -0.26 srcn -0.78}
set cascode_tracks {source -0.5 drain 0.5}

# Gate tracks
# Each unit's gate bars are tied into a ring, so a unit needs one tab. The upper row's p
# units tab up to inp above the row and its n units down to inn between the rows. The
# image puts inp between the rows too, 0.6 um from inn, and only inn below the lower row.
set gate_mid 0.45
set gate_top 4.0

# Metal3 straps of the p side, whose image serves the n side
set strap_x {xp 1.0 srcp 2.8 inp 4.5 outp -1.0}

# Substrate ring and resistor bay
set ring_width 0.7
set ring_inner_x 9.4
set ring_inner_y 8.4
set resistor_half_x 2.54
set resistor_half_y 3.065
set resistor_gap 1.0
set resistor_clearance 0.5

# Paint a rectangle and its half-turn image
proc twin {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]
}

# Place a generated device centred on a point
proc place {device name params x y} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    centre $name $x $y
}

proc nfet {name nf x y {device sky130_fd_pr__nfet_01v8}} {
    set params [sky130::${device}_defaults]
    dict set params w 2
    dict set params l 0.15
    dict set params nf $nf
    dict set params guard 0
    place $device $name $params $x $y
}

# Join every finger end of a device to a contacted poly bar
# At L = 0.15 the generator contacts alternate fingers at alternate ends. The bars contact
# every finger at both ends, which cuts the gate resistance to a quarter.
proc comb {x y nf} {
    global finger gate_bar
    set half [expr {($nf - 1) * $finger / 2.0 + 0.165}]
    foreach side {1 -1} {
        set centre [expr {$y + $side * $gate_bar}]
        twin poly [expr {$x - $half}] [expr {$centre - 0.165}] [expr {$x + $half}] [expr {$centre + 0.165}]
        twin li [expr {$x - $half}] [expr {$centre - 0.085}] [expr {$x + $half}] [expr {$centre + 0.085}]
        twin m1 [expr {$x - $half}] [expr {$centre - 0.115}] [expr {$x + $half}] [expr {$centre + 0.115}]
        for {set f 0} {$f < $nf} {incr f} {
            set gate [expr {$x + ($f - ($nf - 1) / 2.0) * $finger}]
            twin pc [expr {$gate - 0.085}] [expr {$centre - 0.085}] [expr {$gate + 0.085}] [expr {$centre + 0.085}]
            twin mcon [expr {$gate - 0.085}] [expr {$centre - 0.085}] [expr {$gate + 0.085}] [expr {$centre + 0.085}]
        }
    }
}

# Tie a unit's two gate bars with a metal1 rail on its left
# The rail clears the via pads of the outer stripes, which is why the units sit 3.7 um apart.
proc rail {x y nf} {
    global finger gate_bar
    set half [expr {($nf - 1) * $finger / 2.0 + 0.165}]
    set outer [expr {$x - $nf * $finger / 2.0 - 0.5}]
    set inner [expr {$outer + 0.2}]
    set reach [expr {$gate_bar + 0.115}]
    twin m1 $outer [expr {$y - $reach}] $inner [expr {$y + $reach}]
    foreach side {1 -1} {
        set centre [expr {$y + $side * $gate_bar}]
        twin m1 $outer [expr {$centre - 0.115}] [expr {$x - $half}] [expr {$centre + 0.115}]
    }
}

# Drop a stripe or tab onto a metal2 track
proc via1 {x y {height 0.26}} {
    set top [expr {$height / 2.0}]
    twin m1 [expr {$x - 0.16}] [expr {$y - $top - 0.03}] [expr {$x + 0.16}] [expr {$y + $top + 0.03}]
    twin m2 [expr {$x - 0.16}] [expr {$y - $top - 0.03}] [expr {$x + 0.16}] [expr {$y + $top + 0.03}]
    twin via1 [expr {$x - 0.13}] [expr {$y - $top}] [expr {$x + 0.13}] [expr {$y + $top}]
}

# Join a metal2 track to a metal3 strap
proc via2 {x y width height} {
    twin via2 [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Connect source and drain stripes to their tracks
# Even stripes are sources and odd ones drains, as in the schematic's ad and as.
proc stripes {x y nf source drain {height 0.26}} {
    global finger
    for {set s 0} {$s <= $nf} {incr s} {
        set stripe [expr {$x + ($s - $nf / 2.0) * $finger}]
        if {$s % 2 == 0} {
            via1 $stripe $source $height
        } else {
            via1 $stripe $drain $height
        }
    }
}

# Tab a gate bar out to a gate track
proc gate_tab {x bar track} {
    if {$track > $bar} {
        twin m1 [expr {$x - 0.16}] [expr {$bar - 0.1}] [expr {$x + 0.16}] [expr {$track + 0.16}]
    } else {
        twin m1 [expr {$x - 0.16}] [expr {$track - 0.16}] [expr {$x + 0.16}] [expr {$bar + 0.1}]
    }
    via1 $x $track
}

proc track {offsets net} {
    return [dict get $offsets $net]
}

if {[catch {
    drc style drc(full)
    load lna_core

    # Place the input pair, ABBA over BAAB
    set units {xm1a 1 xm2a 0 xm2b 0 xm1b 1}
    set column 0
    foreach {name p_side} $units {
        set x [expr {($column - 1.5) * $unit_pitch}]
        nfet $name $unit_nf $x $row_y
        set image [string map {xm1a xm2d xm1b xm2c xm2a xm1c xm2b xm1d} $name]
        nfet $image $unit_nf [expr {-$x}] [expr {-$row_y}]
        comb $x $row_y $unit_nf
        rail $x $row_y $unit_nf
        if {$p_side} {
            stripes $x $row_y $unit_nf [expr {$row_y + [track $unit_tracks srcp]}] [expr {$row_y + [track $unit_tracks xp]}]
            gate_tab [expr {$x - 0.6}] [expr {$row_y + $gate_bar + 0.115}] $gate_top
        } else {
            stripes $x $row_y $unit_nf [expr {$row_y + [track $unit_tracks srcn]}] [expr {$row_y + [track $unit_tracks xn]}]
            gate_tab [expr {$x - 0.6}] [expr {$row_y - $gate_bar - 0.115}] $gate_mid
        }
        incr column
    }

    # Run the row tracks, each only as far as its own units and strap
    # The p units sit at the row ends and the n units in the middle of the upper row.
    set outer_end [expr {1.5 * $unit_pitch + $unit_nf * $finger / 2.0 + 0.16}]
    set inner_end [expr {0.5 * $unit_pitch + $unit_nf * $finger / 2.0 + 0.16}]
    foreach {net offset} $unit_tracks {
        set y [expr {$row_y + $offset}]
        set end [expr {$net in {xp srcp} ? $outer_end : $inner_end}]
        twin m2 [expr {-$end}] [expr {$y - 0.18}] $end [expr {$y + 0.18}]
    }

    # Run the gate tracks
    set gate_x [track $strap_x inp]
    set tab_left [expr {-1.5 * $unit_pitch - 0.6 - 0.16}]
    set tab_right [expr {max(1.5 * $unit_pitch - 0.6 + 0.16, $gate_x + 0.2)}]
    set tab_near [expr {0.5 * $unit_pitch - 0.6 + 0.16}]
    twin m2 $tab_left [expr {$gate_top - 0.15}] $tab_right [expr {$gate_top + 0.15}]
    twin m2 [expr {-$gate_x - 0.2}] [expr {$gate_mid - 0.15}] $tab_near [expr {$gate_mid + 0.15}]

    # Place the dummies at the row ends
    # Each sits one unit gap beyond the last finger, so the outer units see the same poly
    # neighbourhood as the inner ones. Metal1 over the whole dummy shorts its gate, drain
    # and source to the ring.
    set last_finger [expr {1.5 * $unit_pitch + ($unit_nf - 1) * $finger / 2.0}]
    set unit_gap [expr {$unit_pitch - ($unit_nf - 1) * $finger}]
    set dummy_x [expr {$last_finger + $unit_gap + ($dummy_nf - 1) * $finger / 2.0}]
    set dummy_edge [expr {$dummy_x - $dummy_nf * $finger / 2.0 - 0.16}]
    nfet xdummy_right $dummy_nf $dummy_x $row_y
    nfet xdummy_left $dummy_nf [expr {-$dummy_x}] $row_y
    nfet xdummy_left_low $dummy_nf [expr {-$dummy_x}] [expr {-$row_y}]
    nfet xdummy_right_low $dummy_nf $dummy_x [expr {-$row_y}]
    foreach side {1 -1} {
        twin m1 [expr {$side * $dummy_edge}] [expr {$row_y - 1.39}] [expr {$side * ($ring_inner_x + 0.1)}] [expr {$row_y + 1.39}]
    }

    # Place the LVT cascodes above and below the pair
    nfet xm3 $cascode_nf 0 $cascode_y sky130_fd_pr__nfet_01v8_lvt
    nfet xm4 $cascode_nf 0 [expr {-$cascode_y}] sky130_fd_pr__nfet_01v8_lvt
    comb 0 $cascode_y $cascode_nf
    stripes 0 $cascode_y $cascode_nf [expr {$cascode_y + [track $cascode_tracks source]}] \
        [expr {$cascode_y + [track $cascode_tracks drain]}] 0.58
    set cascode_end [expr {$cascode_nf / 2.0 * $finger + 0.145}]
    foreach {net offset} $cascode_tracks {
        set y [expr {$cascode_y + $offset}]
        twin m2 [expr {-$cascode_end}] [expr {$y - 0.35}] $cascode_end [expr {$y + 0.35}]
    }

    # Tie both cascode gate bars together at the device ends
    set bar_low [expr {$cascode_y - $gate_bar - 0.115}]
    set bar_high [expr {$cascode_y + $gate_bar + 0.115}]
    twin m1 [expr {-$cascode_end - 0.46}] $bar_low [expr {-$cascode_end - 0.16}] $bar_high
    twin m1 [expr {$cascode_end + 0.16}] $bar_low [expr {$cascode_end + 0.46}] $bar_high
    twin m1 [expr {-$cascode_end - 0.46}] $bar_low [expr {$cascode_end + 0.46}] [expr {$bar_low + 0.23}]
    twin m1 [expr {-$cascode_end - 0.46}] [expr {$bar_high - 0.23}] [expr {$cascode_end + 0.46}] $bar_high

    # Bring vcas from both cascodes onto one metal4 strap
    set stack_y [expr {$bar_high + 0.41}]
    twin m1 -0.2 [expr {$bar_high - 0.1}] 0.2 [expr {$stack_y + 0.2}]
    via1 0 $stack_y
    twin m2 -0.2 [expr {$stack_y - 0.2}] 0.2 [expr {$stack_y + 0.2}]
    via2 0 $stack_y 0.28 0.28
    twin m3 -0.25 [expr {$stack_y - 0.25}] 0.25 [expr {$stack_y + 0.25}]
    twin via3 -0.16 [expr {$stack_y - 0.16}] 0.16 [expr {$stack_y + 0.16}]
    rect m4 -0.3 [expr {-$stack_y - 0.3}] 0.3 [expr {$stack_y + 0.3}]

    # Run the metal3 straps
    # The lower row's xp and srcp lie on the image offsets of xn and srcn.
    set strap_top [expr {$ring_inner_y + $ring_width}]
    set xp_x [track $strap_x xp]
    set source_x [track $strap_x srcp]
    set out_x [track $strap_x outp]
    set xp_high [expr {$row_y + [track $unit_tracks xp]}]
    set xp_low [expr {-$row_y - [track $unit_tracks xn]}]
    set xp_cascode [expr {$cascode_y + [track $cascode_tracks source]}]
    set source_high [expr {$row_y + [track $unit_tracks srcp]}]
    set source_low [expr {-$row_y - [track $unit_tracks srcn]}]
    set out_y [expr {$cascode_y + [track $cascode_tracks drain]}]
    twin m3 [expr {$xp_x - 0.4}] [expr {$xp_low - 0.2}] [expr {$xp_x + 0.4}] [expr {$xp_cascode + 0.35}]
    twin m3 [expr {$source_x - 0.4}] [expr {$source_low - 0.2}] [expr {$source_x + 0.4}] $strap_top
    twin m3 [expr {$gate_x - 0.2}] [expr {-$gate_mid - 0.2}] [expr {$gate_x + 0.2}] $strap_top
    twin m3 [expr {$out_x - 0.4}] [expr {$out_y - 0.35}] [expr {$out_x + 0.4}] $strap_top
    foreach y [list $xp_high $xp_low] {
        via2 $xp_x $y 0.7 0.28
    }
    foreach y [list $source_high $source_low] {
        via2 $source_x $y 0.7 0.28
    }
    foreach y [list $gate_top [expr {-$gate_mid}]] {
        via2 $gate_x $y 0.28 0.28
    }

    # Widen the straps where the cascode's 1.5 mA enters, for four via2 cuts
    foreach {x y} [list $xp_x $xp_cascode $out_x $out_y] {
        twin m3 [expr {$x - 0.8}] [expr {$y - 0.35}] [expr {$x + 0.8}] [expr {$y + 0.35}]
        via2 $x $y 1.5 0.6
    }

    # Place R_cm as four units in two columns, turned a quarter
    # The units are 0.51 um long, because Magic draws the body 0.16 um shorter than l and
    # 0.5 um leaves it under the 0.35 um minimum width of the resistor layer.
    set column_x1 [expr {$ring_inner_x + $ring_width + $resistor_clearance + $resistor_half_x}]
    set column_x2 [expr {$column_x1 + 2 * $resistor_half_x + $resistor_gap}]
    set row_offset [expr {$resistor_half_y + $resistor_gap / 2.0}]
    set params [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
    dict set params l 0.51
    dict set params guard 0
    set index 1
    foreach x [list $column_x1 $column_x2] {
        foreach y [list $row_offset [expr {-$row_offset}]] {
            box values 0 0 0 0
            magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 xrcm$index {*}$params
            select cell xrcm$index
            rotate 90
            select clear
            centre xrcm$index $x $y
            incr index
        }
    }

    # Wire R_cm: outer heads to the ring, inner heads to scm
    # Each head is metal1 from about 0.23 to 2.27 um off the unit's centre, 5.69 um long.
    set right_ring [expr {$column_x2 + $resistor_half_x + $resistor_clearance}]
    foreach y [list $row_offset [expr {-$row_offset}]] {
        rect m1 [expr {$ring_inner_x + 0.5}] [expr {$y - 2.845}] [expr {$column_x1 - 0.3}] [expr {$y + 2.845}]
        rect m1 [expr {$column_x2 + 0.3}] [expr {$y - 2.845}] [expr {$right_ring + 0.1}] [expr {$y + 2.845}]
        rect m1 [expr {$column_x1 + 0.3}] [expr {$y - 2.845}] [expr {$column_x2 - 0.3}] [expr {$y + 2.845}]
    }
    set scm_x0 [expr {$column_x1 + 2.2}]
    set scm_x1 [expr {$column_x2 - 2.2}]
    rect m1 $scm_x0 [expr {-$row_offset - 2.845}] $scm_x1 [expr {$row_offset + 2.845}]

    # Draw the substrate ring around the pair and the bay
    set outer_x [expr {$ring_inner_x + $ring_width}]
    set outer_y [expr {$ring_inner_y + $ring_width}]
    set right_outer [expr {$right_ring + $ring_width}]
    tap [expr {-$outer_x}] $ring_inner_y $right_outer $outer_y
    tap [expr {-$outer_x}] [expr {-$outer_y}] $right_outer [expr {-$ring_inner_y}]
    tap [expr {-$outer_x}] [expr {-$outer_y}] [expr {-$ring_inner_x}] $outer_y
    tap $ring_inner_x [expr {-$outer_y}] $outer_x $outer_y
    tap $right_ring [expr {-$outer_y}] $right_outer $outer_y

    # Label the ports in the schematic's order
    set pin_y [expr {$strap_top - 0.6}]
    pin inp 1 m3 [expr {$gate_x - 0.2}] $pin_y [expr {$gate_x + 0.2}] $strap_top
    pin inn 2 m3 [expr {-$gate_x - 0.2}] [expr {-$strap_top}] [expr {-$gate_x + 0.2}] [expr {-$pin_y}]
    pin srcp 3 m3 [expr {$source_x - 0.4}] $pin_y [expr {$source_x + 0.4}] $strap_top
    pin srcn 4 m3 [expr {-$source_x - 0.4}] [expr {-$strap_top}] [expr {-$source_x + 0.4}] [expr {-$pin_y}]
    pin scm 5 m1 $scm_x0 -0.5 $scm_x1 0.5
    pin outp 6 m3 [expr {$out_x - 0.4}] $pin_y [expr {$out_x + 0.4}] $strap_top
    pin outn 7 m3 [expr {-$out_x - 0.4}] [expr {-$strap_top}] [expr {-$out_x + 0.4}] [expr {-$pin_y}]
    pin vcas 8 m4 -0.3 -0.5 0.3 0.5
    pin vss 9 m1 $right_ring -0.5 $right_outer 0.5

    # Measure the block
    # The GDS puts the ring's p+ implant 0.125 um outside the ring, which is outermost on
    # every side, so the size counts it too.
    select top cell
    set tap_implant 0.125
    set scale [cif scale out]
    set bbox [box values]
    set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) * $scale + 2 * $tap_implant}]
    set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) * $scale + 2 * $tap_implant}]

    # Write the GDS, then check
    # After Magic's full DRC, GDS output lacks the resistor implant (rpm), so the GDS is
    # written first and removed again if the check fails.
    set gds build/layout/lna_core.gds
    file mkdir build/layout
    gds write $gds
    if {![file exists $gds] || [file size $gds] == 0} {
        error "$gds was not written"
    }
    drc catchup
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        puts "drc: $why ([llength $boxes]) [lrange $boxes 0 2]"
        incr errors [llength $boxes]
    }
    puts [format "layout: lna_core %.2f x %.2f um, %.1f um2" $width $height [expr {$width * $height}]]
    puts "layout: lna_core drc $errors"
    if {$errors != 0} {
        file delete $gds
        error "$errors DRC errors"
    }
} message]} {
    puts "layout: lna_core failed: $message"
    exit 1
}
quit -noprompt
