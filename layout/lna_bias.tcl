# poplna bias block layout

source layout/shapes.tcl

# Sizes
# These must equal the W, L and l of cells/lna_bias.spice.
set mirror_nf 48
set feed_length 100
# The gate end of each feed sits where a feed of this length puts it
set feed_span 100
set shift_length 6.9
set filter_length 2
set damping_width 10
set damping_length 2

# MIM unit sides
# The generator draws at most 30 x 30 um, so each MIM of the schematic is split into equal
# units. Each side keeps the total capacitance with the kit's perimeter term counted.
set decoupling_side 24.905
set cascode_side 24.695
set gate_side 22.57

# Floor plan
# The MIM field lies at the bottom with its bottom plates as one vss plane on metal3. The
# devices sit in a strip above it, and the PMOS mirror in its n-well on top.
set mim_gap 1.2
set field_gap 3.6
set strip_height 28.0
set channel_height 3.5
set feed_x {p 12.5 n 17.5}
set resistor_x 23.5
set cluster_x 56.5
set column_pitch 1.5
set mirror_x 2.5
set mirror_gap 1.5

proc via1 {x y} {via via1 $x $y 0.26 {m1 0.03 m2 0.03}}
proc via3 {x y} {via via3 $x $y 0.32 {m3 0.09 m4 0.09}}

# The metal2 pad is taller than wide, for via2's one-sided enclosure
proc via2 {x y} {
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    via via2 $x $y 0.28 {m3 0.11}
}

proc hline {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

proc vline {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# Place a generated device with its drawn extent centred on a point
# Each one is made away from the others first, because Magic refuses an instance that
# lands exactly on another of the same cell.
set placed 0
proc place {device name params x y} {
    global placed
    incr placed
    set spare [expr {1000 + 50 * $placed}]
    box values [um $spare] 1000um [um $spare] 1000um
    magic::gencell sky130::$device $name {*}$params
    lassign [centre $name $x $y] width height
    return [list [to_grid $width] [to_grid $height]]
}

# Move a placed instance so that its drawn extent starts at a corner
proc corner {name x y} {
    select cell $name
    move to [um $x] [um $y]
    select clear
}

proc mim {name side x y} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $side
    dict set params l $side
    place sky130_fd_pr__cap_mim_m3_1 $name $params 0 0
    corner $name $x $y
}

proc nfet {name width length x y {device sky130_fd_pr__nfet_01v8} {nf 1}} {
    set params [sky130::${device}_defaults]
    dict set params w [expr {double($width) / $nf}]
    dict set params l $length
    dict set params nf $nf
    dict set params guard 0
    place $device $name $params $x $y
}

# The generator's w is the width of one finger
proc pfet {name width length nf x y} {
    set params [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set params w [expr {double($width) / $nf}]
    dict set params l $length
    dict set params nf $nf
    dict set params guard 0
    place sky130_fd_pr__pfet_01v8 $name $params 0 0
    corner $name $x $y
}

# Place a thin res_high_po from the top down, in series segments of at most 20 um
# An odd count puts the first segment's top and the last one's bottom at the two ends.
# Returns the x of the last segment and the y of both ends.
proc feed {name length x top span} {
    set segments [feed_segments $length]
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l [expr {double($length) / $segments}]
    dict set params nx $segments
    dict set params guard 0
    set height [lindex [place sky130_fd_pr__res_high_po_0p35 $name $params 0 0] 1]

    # Keep the gate end where a feed of the frame's span puts it
    # A feed of another length then leaves the gate pins, and the macro's routes to them, in
    # place. The heads are the same at any length, so the span's height follows from this one.
    set span_segments [feed_segments $span]
    set heads [expr {$height - double($length) / $segments}]
    set span_height [expr {double($span) / $span_segments + $heads}]
    set end_x [expr {$x + 0.175 + ($span_segments - 1) * 0.83}]
    set pad_bottom [to_grid [expr {$top - $span_height + 1.08}]]
    set left [to_grid [expr {$end_x - 0.175 - ($segments - 1) * 0.83}]]
    corner $name $left [expr {$pad_bottom - 1.08}]
    set pad_top [to_grid [expr {$pad_bottom - 1.08 + $height - 1.08}]]

    # Join the segments into one serpentine
    for {set segment 0} {$segment < $segments - 1} {incr segment} {
        set joint [expr {$left + 0.175 + $segment * 0.83}]
        set y [expr {$segment % 2 == 0 ? $pad_bottom : $pad_top}]
        rect m1 [expr {$joint - 0.125}] [expr {$y - 0.5}] [expr {$joint + 0.955}] [expr {$y + 0.5}]
    }
    return [list $end_x [expr {$left + 0.175}] $pad_top $pad_bottom]
}

# Odd count of segments of up to 20 um, so that a feed ends at the bottom
proc feed_segments {length} {
    set segments [expr {int(ceil($length / 20.0))}]
    if {$segments % 2 == 0} {
        incr segments
    }
    return $segments
}

# Place one R_cm unit turned a quarter, its heads left and right
# The units are 0.51 um long, because Magic draws the body 0.16 um shorter than l.
proc unit {name x y} {
    set params [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
    dict set params l 0.51
    dict set params guard 0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 $name {*}$params
    select cell $name
    rotate 90
    select clear
    centre $name $x $y
}

if {[catch {
    load lna_bias

    # MIM field
    # Columns 0 to 3 hold the decoupling units, column 4 the cascode filter units.
    set cell_width [expr {$decoupling_side + 1.86}]
    set cell_height [expr {$decoupling_side + 0.4}]
    set pitch_x [expr {$cell_width + $mim_gap}]
    set pitch_y [expr {$cell_height + $mim_gap}]
    set index 1
    for {set column 0} {$column < 4} {incr column} {
        for {set row 0} {$row < 4} {incr row} {
            mim xcdec$index $decoupling_side [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]
            incr index
        }
    }
    for {set row 0} {$row < 4} {incr row} {
        mim xccas[expr {$row + 1}] $cascode_side [expr {4 * $pitch_x}] [expr {$row * $pitch_y}]
    }
    set field_top [expr {3 * $pitch_y + $cell_height}]
    set field_right [expr {4 * $pitch_x + $cascode_side + 1.86}]
    set strip_y [expr {$field_top + $field_gap}]
    set strip_top [expr {$strip_y + $strip_height}]
    set mirror_y [expr {$strip_top + $channel_height}]

    # Gate filter units in the strip above columns 3 and 4
    mim xcgate1 $gate_side [expr {3 * $pitch_x}] $strip_y
    mim xcgate2 $gate_side [expr {4 * $pitch_x}] $strip_y

    # Join the bottom plates into one plane
    rect m3 0 0 $field_right [expr {$field_top + 2.0}]
    rect m3 [expr {3 * $pitch_x}] $field_top $field_right [expr {$strip_y + 1.0}]

    # Substrate tap under the plane's upper edge
    set tap_y [expr {$field_top + 0.9}]
    tap 0 $tap_y [expr {3 * $pitch_x - 0.4}] [expr {$tap_y + 0.7}]
    for {set x 2.0} {$x < $cluster_x + 13.0} {set x [expr {$x + 8.0}]} {
        via1 $x [expr {$tap_y + 0.35}]
        via2 $x [expr {$tap_y + 0.35}]
    }

    # Tie each column's top plates and bring them to their bars
    # ndec runs on metal4 just above the field, vcas above it.
    set ndec_y [expr {$field_top + 0.9}]
    set vcas_y [expr {$field_top + 2.4}]
    for {set column 0} {$column < 5} {incr column} {
        set x0 [expr {$column * $pitch_x + 1.4}]
        set side [expr {$column < 4 ? $decoupling_side : $cascode_side}]
        set x1 [expr {$column * $pitch_x + $side - 1.0}]
        set top [expr {$column < 4 ? $ndec_y + 0.4 : $vcas_y + 0.4}]
        rect m4 $x0 1.0 $x1 $top
    }
    hline m4 1.4 [expr {3 * $pitch_x + $decoupling_side - 1.0}] $ndec_y 0.8
    hline m4 [expr {$cluster_x - 2.3}] [expr {4 * $pitch_x + $cascode_side - 1.0}] $vcas_y 0.8

    # Strip: damping resistor at the left
    set params [sky130::sky130_fd_pr__res_generic_po_defaults]
    dict set params w $damping_width
    dict set params l $damping_length
    dict set params guard 0
    lassign [place sky130_fd_pr__res_generic_po xrdamp $params 0 0] damping_w damping_h
    set damping_y [expr {$strip_top - 1.5 - $damping_h}]
    corner xrdamp 0.5 $damping_y
    foreach x {3.5 5.5 7.5} {
        stack $x [expr {$damping_y + 1.0}] 4
    }
    rect m4 3.0 $ndec_y 8.0 [expr {$damping_y + 1.2}]
    set vdd_x 1.2
    via1 $vdd_x [expr {$damping_y + $damping_h - 1.0}]

    # Gate feeds, their first segments at iref and their last at gp and gn
    set iref_y [expr {$strip_top + 0.7}]
    foreach side {p n} {
        set x [dict get $feed_x $side]
        lassign [feed xrg$side $feed_length $x [expr {$strip_top - 0.3}] $feed_span] last first pad_top pad_bottom
        rect m1 [expr {$first - 0.16}] [expr {$pad_top - 0.9}] [expr {$first + 0.16}] [expr {$pad_top + 0.9}]
        stack $first $pad_top 4
        vline m4 $first $pad_top $iref_y 0.6
        dict set feed_end $side [list $last $pad_bottom]
    }

    # Replica and copy source resistors
    # Each string runs six units in series along its outer row and back along the inner
    # row, where the last unit and four in parallel alternate with vss joints.
    set unit_pitch 5.67
    set row_a [expr {$strip_y + 24.2}]
    set row_b [expr {$row_a - 6.73}]
    set row_b2 [expr {$strip_y + 10.0}]
    set row_a2 [expr {$row_b2 - 6.73}]
    set string_tap [expr {($row_b + $row_b2) / 2.0}]
    set first_x [expr {$resistor_x + 2.335}]
    set last_x [expr {$first_x + 4 * $unit_pitch}]
    foreach {prefix outer inner sign} [list rep $row_a $row_b 1 sh $row_a2 $row_b2 -1] {
        set parallel [expr {$prefix eq "rep" ? "ls" : "shl"}]
        set names [list x${prefix}5 x${prefix}4 x${prefix}3 x${prefix}2 x${prefix}1]
        set column 0
        foreach name $names {
            unit $name [expr {$first_x + $column * $unit_pitch}] $outer
            incr column
        }
        set names [list x${prefix}6 x${parallel}1 x${parallel}2 x${parallel}3 x${parallel}4]
        set column 0
        foreach name $names {
            unit $name [expr {$first_x + $column * $unit_pitch}] $inner
            incr column
        }

        # Join neighbours, turn at the left end, and take vss joints to the tap
        for {set column 0} {$column < 4} {incr column} {
            set x0 [expr {$first_x + $column * $unit_pitch + 0.23}]
            set x1 [expr {$x0 + $unit_pitch - 0.46}]
            foreach y [list $outer $inner] {
                rect m1 $x0 [expr {$y - 2.845}] $x1 [expr {$y + 2.845}]
            }
            if {$column % 2 == 1} {
                rect m1 $x0 [expr {min($string_tap, $inner)}] $x1 [expr {max($string_tap, $inner)}]
            }
        }
        rect m1 [expr {$first_x - 2.275}] [expr {min($outer, $inner)}] [expr {$first_x - 0.23}] [expr {max($outer, $inner)}]

        # Tie the nls joints on metal2 over the inner row
        set y [expr {$inner + $sign * 1.8}]
        set joints [list [expr {$first_x + $unit_pitch / 2.0}] [expr {$first_x + 2.5 * $unit_pitch}] [expr {$last_x + 1.25}]]
        foreach x $joints {
            via1 $x $y
        }
        hline m2 [lindex $joints 0] [lindex $joints 2] $y 0.32
    }
    tap [expr {$first_x - 2.6}] [expr {$string_tap - 0.35}] [expr {$last_x + 2.6}] [expr {$string_tap + 0.35}]
    set string_vss [expr {$first_x - 3.4}]
    rect m1 $string_vss $tap_y [expr {$string_vss + 0.5}] [expr {$string_tap + 0.35}]
    rect m1 $string_vss [expr {$string_tap - 0.35}] [expr {$first_x - 2.6}] [expr {$string_tap + 0.35}]

    # Cascoded replica, copy and level diode
    # Inner row: rinA, rinB, the four copy fingers and level. Cascode row: repA, repB and cc over
    # the first three. Each device's left stripe is its drain and leaves upward, its right stripe
    # is its source and leaves downward. Each copy leg joins its two fingers' middle stripes on
    # metal1.
    set inner_y [expr {$strip_y + 14.0}]
    set cascode_y [expr {$inner_y + 4.4}]
    set mid_y [expr {$inner_y + 2.2}]
    set top_y [expr {$cascode_y + 2.2}]
    set nsrc_y [expr {$inner_y - 2.2}]
    set nshift_y [expr {$inner_y - 3.1}]
    set x {}
    for {set column 0} {$column < 8} {incr column} {
        lappend x [expr {$cluster_x + $column * $column_pitch}]
    }
    lset x 7 [expr {[lindex $x 6] + 2.0}]
    lassign $x x0 x1 x2 x3 x4 x5 x6 x7
    foreach name {xmrina xmrinb xmcin1a xmcin1b xmcin2a xmcin2b xmlevel} column {0 1 2 3 4 5 6} {
        nfet $name 2 0.15 [lindex $x $column] $inner_y
    }
    foreach name {xmrepa xmrepb} column {0 1} {
        nfet $name 2 0.15 [lindex $x $column] $cascode_y sky130_fd_pr__nfet_01v8_lvt
    }
    nfet xmcc 2 0.15 $x2 $cascode_y

    # Take the stripes to their lines
    foreach column {0 1 2 4 6} {
        set left [expr {[lindex $x $column] - 0.22}]
        via1 $left [expr {$inner_y + 0.75}]
        vline m2 $left [expr {$inner_y + 0.75}] $mid_y 0.2
    }
    foreach column {0 1 3 5 6} {
        set right [expr {[lindex $x $column] + 0.22}]
        via1 $right [expr {$inner_y - 0.75}]
        vline m2 $right [expr {$inner_y - 0.75}] [expr {$column < 2 ? $nsrc_y : $nshift_y}] 0.2
    }
    # Label each leg's joint, because the stress bench probes it by name
    foreach column {2 4} net {ncopy1 ncopy2} {
        set right [expr {[lindex $x $column] + 0.105}]
        rect m1 $right [expr {$inner_y - 0.3}] [expr {$right + $column_pitch - 0.21}] [expr {$inner_y + 0.3}]
        label $net c m1
    }
    foreach column {0 1 2} {
        set left [expr {[lindex $x $column] - 0.22}]
        set right [expr {[lindex $x $column] + 0.22}]
        via1 $left [expr {$cascode_y + 0.75}]
        vline m2 $left [expr {$cascode_y + 0.75}] $top_y 0.2
        via1 $right [expr {$cascode_y - 0.75}]
        vline m2 $right [expr {$cascode_y - 0.75}] $mid_y 0.2
    }
    hline m2 [expr {$x0 - 0.32}] [expr {$x1 + 0.32}] $mid_y 0.3
    hline m2 [expr {$x2 - 0.32}] [expr {$x4 - 0.12}] $mid_y 0.3
    hline m2 [expr {$x6 - 0.32}] [expr {$x6 - 0.12}] $mid_y 0.3
    hline m2 [expr {$x0 - 1.0}] [expr {$x1 - 0.12}] $top_y 0.3
    hline m2 [expr {$x2 - 0.32}] [expr {$x2 + 0.9}] $top_y 0.3
    hline m2 [expr {$x0 - 4.2}] [expr {$x1 + 0.32}] $nsrc_y 0.3
    hline m2 [expr {$x0 - 5.0}] [expr {$x6 + 0.32}] $nshift_y 0.3

    # Tie the level diode's gate to its drain
    rect m1 [expr {$x6 - 0.335}] [expr {$inner_y + 0.8}] [expr {$x6 - 0.105}] [expr {$inner_y + 1.39}]
    rect m1 [expr {$x6 - 0.335}] [expr {$inner_y + 1.16}] [expr {$x6 + 0.145}] [expr {$inner_y + 1.39}]

    # Gate bars: iref under the inner row, vcas over the cascode row
    # The gate contacts at the other ends are tied too, or widened where they stand alone,
    # because a lone contact pad is under the metal1 minimum area.
    set iref_bar [expr {$inner_y - 1.275}]
    set vcas_bar [expr {$cascode_y + 1.275}]
    hline m1 [expr {$x0 - 0.145}] [expr {$x5 + 0.145}] [expr {$inner_y + 1.275}] 0.23
    hline m1 [expr {$x0 - 0.145}] [expr {$x2 + 0.145}] [expr {$cascode_y - 1.275}] 0.23
    hline m1 [expr {$x6 - 0.3}] [expr {$x6 + 0.3}] [expr {$inner_y - 1.275}] 0.23
    rect m1 [expr {$x0 - 1.06}] [expr {$iref_bar - 0.115}] [expr {$x5 + 0.145}] [expr {$iref_bar + 0.115}]
    rect m1 [expr {$x0 - 2.06}] [expr {$vcas_bar - 0.115}] [expr {$x2 + 0.145}] [expr {$vcas_bar + 0.115}]
    set iref_x [expr {$x0 - 0.9}]
    via1 $iref_x $iref_bar
    vline m2 $iref_x $iref_bar $iref_y 0.2
    via2 $iref_x $iref_y
    via3 $iref_x $iref_y
    set vcas_x [expr {$x0 - 1.9}]
    stack $vcas_x $vcas_bar 4
    vline m4 $vcas_x $vcas_y $vcas_bar 0.6

    # Tap column beside the level diode
    set tap_x [expr {$x7 + 1.6}]
    set cluster_top [expr {$top_y + 0.6}]
    # Run both tap columns down to the tap under the plane, so every source reaches vss on metal
    tap $tap_x $tap_y [expr {$tap_x + 0.7}] $cluster_top
    tap [expr {$x0 - 3.4}] $tap_y [expr {$x0 - 2.7}] $cluster_top

    # Level shift and cascode filter resistors, both tops at vraw
    set shift_x [expr {$tap_x + 2.0}]
    set filter_x [expr {$shift_x + 1.5}]
    set resistor_top [expr {$top_y + 0.6}]
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params guard 0
    dict set params l $shift_length
    set shift_height [lindex [place sky130_fd_pr__res_high_po_0p35 xrshift $params 0 0] 1]
    corner xrshift [expr {$shift_x - 0.175}] [expr {$resistor_top - $shift_height}]
    dict set params l $filter_length
    set filter_height [lindex [place sky130_fd_pr__res_high_po_0p35 xrcas $params 0 0] 1]
    corner xrcas [expr {$filter_x - 0.175}] [expr {$resistor_top - $filter_height}]
    set head [expr {$resistor_top - 0.5}]
    rect m1 [expr {$shift_x - 0.125}] [expr {$head - 0.5}] [expr {$filter_x + 0.125}] [expr {$head + 0.5}]
    set vraw_x [expr {($shift_x + $filter_x) / 2.0}]
    via1 $vraw_x $head

    # nlevel to the level shift's bottom, vcas to the filter's bottom
    set shift_bottom [expr {$resistor_top - $shift_height + 1.08}]
    set filter_bottom [expr {$resistor_top - $filter_height + 1.08}]
    via2 [expr {$x6 - 0.22}] $mid_y
    hline m3 [expr {$x6 - 0.22}] $shift_x $mid_y 0.5
    vline m3 $shift_x $mid_y $shift_bottom 0.5
    stack $shift_x $shift_bottom 3
    set vcas_line [expr {$cascode_y + 1.8}]
    hline m3 $vcas_x $filter_x $vcas_line 0.5
    vline m3 $filter_x $vcas_line $filter_bottom 0.5
    stack $filter_x $filter_bottom 3
    vline m3 $vcas_x $vcas_bar $vcas_line 0.5

    # Replica and copy sources to their strings
    set nsrc_x [expr {$x0 - 4.0}]
    set nshift_x [expr {$x0 - 4.8}]
    set pad_x1 [expr {$last_x + 0.75}]
    set pad_x2 [expr {$last_x + 1.75}]
    via2 $nsrc_x $nsrc_y
    hline m3 $nsrc_x $pad_x1 $nsrc_y 0.5
    vline m3 $pad_x1 $nsrc_y $row_a 0.5
    stack $pad_x1 $row_a 3
    via2 $nshift_x $nshift_y
    hline m3 $nshift_x $pad_x2 $nshift_y 0.5
    vline m3 $pad_x2 $nshift_y $row_a2 0.5
    stack $pad_x2 $row_a2 3

    # Gate filter top plates up to the iref bar
    foreach column {3 4} {
        rect m4 [expr {$column * $pitch_x + 1.4}] [expr {$strip_y + 1.0}] \
            [expr {$column * $pitch_x + $gate_side - 1.0}] [expr {$iref_y + 0.4}]
    }
    set feed_first [expr {[dict get $feed_x p] + 0.175}]
    hline m4 [expr {$feed_first - 0.3}] [expr {4 * $pitch_x + $gate_side - 1.0}] $iref_y 0.8

    # PMOS mirror side by side in one n-well
    set mirror_w [expr {$mirror_nf * 1.29 + 0.65}]
    set ps_x [expr {$mirror_x + $mirror_w + $mirror_gap}]
    pfet xmpd 480 1 $mirror_nf $mirror_x $mirror_y
    pfet xmps 480 1 $mirror_nf $ps_x $mirror_y
    set sense_x [expr {$ps_x + $mirror_w + 2.0}]
    pfet xmsenseoff 1 0.15 1 $sense_x [expr {$mirror_y + 4.0}]
    set well_right [expr {$sense_x + 6.9}]
    rect nwell [expr {$mirror_x - 0.2}] $mirror_y $well_right [expr {$mirror_y + 12.2}]
    ntap $mirror_x [expr {$mirror_y + 11.35}] [expr {$well_right - 0.3}] [expr {$mirror_y + 11.85}]

    # Drain and source tracks over each device
    set drain_y [expr {$mirror_y + 3.0}]
    set source_y [expr {$mirror_y + 8.0}]
    foreach origin [list $mirror_x $ps_x] {
        for {set stripe 0} {$stripe <= $mirror_nf} {incr stripe} {
            set sx [expr {$origin + 0.325 + $stripe * 1.29}]
            via1 $sx [expr {$stripe % 2 == 0 ? $source_y : $drain_y}]
        }
        set first [expr {$origin + 0.325}]
        set last [expr {$origin + 0.325 + $mirror_nf * 1.29}]
        hline m2 [expr {$first + 1.29}] [expr {$last - 1.29}] $drain_y 0.5
        hline m2 $first $last $source_y 0.5
    }

    # Join every gate along the top, and the diode side's drain to it in the gap
    set gate_y [expr {$mirror_y + 10.82}]
    hline m1 [expr {$mirror_x + 0.49}] [expr {$ps_x + $mirror_w - 0.49}] $gate_y 0.23
    set gap_x [expr {$mirror_x + $mirror_w + $mirror_gap / 2.0}]
    hline m2 [expr {$mirror_x + 1.29}] [expr {$gap_x + 0.1}] $drain_y 0.5
    vline m2 $gap_x $drain_y $gate_y 0.3
    via1 $gap_x $gate_y

    # Tie the sources to the n-well tap at both ends
    set tap_mid [expr {$mirror_y + 11.6}]
    hline m2 $vdd_x [expr {$mirror_x + 0.325}] $source_y 0.5
    vline m2 $vdd_x [expr {$damping_y + $damping_h - 1.0}] $tap_mid 0.3
    via1 $vdd_x $tap_mid
    rect m1 [expr {$vdd_x - 0.2}] [expr {$tap_mid - 0.25}] $mirror_x [expr {$tap_mid + 0.25}]
    set right_x [expr {$ps_x + $mirror_w + 0.6}]
    hline m2 [expr {$ps_x + $mirror_w - 0.325}] $right_x $source_y 0.5
    vline m2 $right_x $source_y $tap_mid 0.3
    via1 $right_x $tap_mid

    # nsense hold-off pfet: source up to the tap, drain down to the channel, gate to en
    set sense_left [expr {$sense_x + 0.325}]
    set sense_right [expr {$sense_x + 0.765}]
    set sense_mid [expr {$mirror_y + 5.0}]
    rect m1 [expr {$sense_x - 0.6}] [expr {$sense_mid + 0.2}] [expr {$sense_left + 0.115}] [expr {$sense_mid + 0.5}]
    rect m1 [expr {$sense_x - 0.6}] [expr {$sense_mid + 0.2}] [expr {$sense_x - 0.3}] $tap_mid
    set sense_gate [expr {$mirror_y + 4.18}]
    hline m1 [expr {$sense_x + 0.4}] [expr {$sense_x + 2.645}] $sense_gate 0.23
    via1 $sense_right $sense_mid
    hline m1 [expr {$sense_x + 0.245}] [expr {$sense_x + 0.845}] [expr {$mirror_y + 5.82}] 0.23

    # Start-up island between the level shift and the gate filter
    # The start-up pfet and the 4-finger copy of the mirror share an n-well. Below them the
    # long nfet that the reference sets ends on the substrate tap row. vdd and pbias come
    # down from the mirror's source track and gate line, on metal3 over the mirror and on
    # metal2 across the channel.
    set startup_x [expr {$filter_x + 1.9}]
    set startup_y [expr {$inner_y + 5.68}]
    set copy_x [expr {$startup_x + 2.0}]
    set copy_y [expr {$inner_y + 2.18}]
    pfet xmstart 2 0.5 1 $startup_x $startup_y
    pfet xmsensep 40 1 4 $copy_x $copy_y
    rect nwell [expr {$startup_x - 0.2}] [expr {$copy_y - 0.2}] [expr {$copy_x + 6.8}] [expr {$copy_y + 11.2}]
    ntap [expr {$copy_x + 6.1}] [expr {$copy_y + 1.4}] [expr {$copy_x + 6.6}] [expr {$copy_y + 9.85}]

    # Sources and the n-well tap on a vdd line
    set vdd_line [expr {$copy_y + 9.6}]
    foreach offset {0.325 2.905 5.485 6.35} {
        via1 [expr {$copy_x + $offset}] $vdd_line
    }
    set startup_source [expr {$startup_x + 1.115}]
    via1 $startup_source [expr {$startup_y + 1.7}]
    vline m2 $startup_source [expr {$startup_y + 1.7}] $vdd_line 0.2
    hline m2 $startup_source [expr {$copy_x + 6.35}] $vdd_line 0.3
    set riser_y [expr {$mirror_y + 0.48}]
    set vdd_riser [expr {$copy_x + 1.1}]
    via2 $vdd_riser $source_y
    vline m3 $vdd_riser $source_y $riser_y 0.3
    via2 $vdd_riser $riser_y
    vline m2 $vdd_riser $riser_y $vdd_line 0.3

    # Copy gates along the top, up to the mirror's gate line
    set copy_gate [expr {$copy_y + 10.82}]
    set pbias_riser [expr {$copy_x + 3.5}]
    hline m1 [expr {$copy_x + 0.49}] [expr {$copy_x + 5.32}] $copy_gate 0.23
    via1 $pbias_riser $copy_gate
    vline m2 $pbias_riser $copy_gate $riser_y 0.2
    via2 $pbias_riser $riser_y
    vline m3 $pbias_riser $riser_y $gate_y 0.3
    stack $pbias_riser $gate_y 3

    # Start-up drain on vraw, from the level shift's head
    rect m1 [expr {$filter_x + 0.125}] [expr {$head - 0.2}] [expr {$startup_x + 0.44}] [expr {$head + 0.2}]

    # Reference-set nfet, its source to the tap row and its gate up to the filter's top plate
    set sensen_x [expr {$copy_x + 3.0}]
    set sensen_y [expr {$strip_y + 6.6}]
    nfet xmsensen 0.42 6 $sensen_x $sensen_y
    rect m1 [expr {$sensen_x + 3.03}] [expr {$sensen_y - 0.21}] [expr {$sensen_x + 3.9}] [expr {$sensen_y + 0.21}]
    rect m1 [expr {$sensen_x + 3.6}] [expr {$tap_y + 0.35}] [expr {$sensen_x + 3.9}] [expr {$sensen_y + 0.21}]
    set sensen_gate [expr {$sensen_y + 0.465}]
    stack [expr {$sensen_x + 1.5}] $sensen_gate 4
    hline m4 [expr {$sensen_x + 1.5}] [expr {3 * $pitch_x + 2.0}] $sensen_gate 0.6

    # nsense: the copy's drains, the long nfet's drain and the start-up gate, out to the channel
    set nsense_y [expr {$copy_y + 1.4}]
    set nsense_x [expr {$copy_x + 7.0}]
    foreach offset {1.615 4.195} {
        via1 [expr {$copy_x + $offset}] $nsense_y
    }
    set startup_gate_x [expr {$startup_x + 0.72}]
    via1 $startup_gate_x [expr {$startup_y + 0.18}]
    vline m2 $startup_gate_x $nsense_y [expr {$startup_y + 0.18}] 0.2
    set sensen_drain [expr {$sensen_x - 3.145}]
    via1 $sensen_drain $sensen_y
    vline m2 $sensen_drain $sensen_y $nsense_y 0.2
    hline m2 $startup_gate_x $nsense_x $nsense_y 0.3

    # Channel under the mirror: vcas and nsense on metal3
    set channel_vcas [expr {$strip_top + 1.6}]
    set channel_nsense [expr {$strip_top + 2.6}]
    vline m3 $vcas_x $vcas_line $channel_vcas 0.5
    hline m3 $vcas_x [expr {$sense_x - 0.5}] $channel_vcas 0.5
    hline m3 $nsense_x $sense_right $channel_nsense 0.5
    via2 $nsense_x $channel_nsense
    vline m2 $nsense_x $nsense_y $channel_nsense 0.2
    via2 $sense_right $channel_nsense
    vline m2 $sense_right $channel_nsense $sense_mid 0.2

    # pbias and vraw down from the drain tracks
    set pbias_x [expr {($x2 + $x3) / 2.0}]
    vline m2 $pbias_x $top_y $drain_y 0.3
    vline m2 $vraw_x $head $drain_y 0.3
    hline m2 [expr {$vraw_x - 0.15}] [expr {$ps_x + 1.615}] $drain_y 0.5

    # Power-down devices
    # The inverter pfet and the mirror's pull-up stand in the n-well beside the nsense hold-off
    # pfet. The nfets sit between the well's corner and the gate filter's right unit, under
    # that unit's top plate (iref) on metal4.
    set pfet_y [expr {$mirror_y + 4.0}]
    set enp_x [expr {$sense_x + 2.645}]
    set offp_x [expr {$sense_x + 4.745}]
    pfet xmenp 1 0.15 1 [expr {$enp_x - 0.545}] $pfet_y
    pfet xmoffp 1 0.15 1 [expr {$offp_x - 0.545}] $pfet_y
    set pfet_gate [expr {$sense_mid - 0.82}]

    # Take both pfet sources up to the n-well tap
    foreach centre [list $enp_x $offp_x] {
        rect m1 [expr {$centre - 0.85}] [expr {$sense_mid + 0.2}] [expr {$centre - 0.105}] [expr {$sense_mid + 0.5}]
        rect m1 [expr {$centre - 0.85}] [expr {$sense_mid + 0.2}] [expr {$centre - 0.55}] $tap_mid
        hline m1 [expr {$centre - 0.3}] [expr {$centre + 0.3}] [expr {$sense_mid + 0.82}] 0.23
    }

    # Join the pfet gates to en down the right edge, and bring pbias over on metal3 from the
    # mirror's gate line
    set en_edge_x [expr {$field_right - 0.4}]
    set en_pfet_x [expr {$offp_x + 0.65}]
    hline m1 [expr {$enp_x - 0.145}] [expr {$en_pfet_x + 0.16}] $pfet_gate 0.23
    via1 $en_pfet_x $pfet_gate
    hline m2 $en_pfet_x $en_edge_x $pfet_gate 0.3
    vline m2 $en_edge_x $pfet_gate [expr {$strip_top - 6.2}] 0.3
    set pbias_via_x [expr {$ps_x + $mirror_w - 0.84}]
    stack $pbias_via_x $gate_y 3
    stack [expr {$offp_x + 0.22}] $sense_mid 3
    hline m3 $pbias_via_x [expr {$offp_x + 0.42}] $gate_y 0.4
    vline m3 [expr {$offp_x + 0.22}] $sense_mid [expr {$gate_y + 0.2}] 0.4

    # Power-down nfets in one row: iref sink, vcas pull-down, tap column and inverter nfet
    set off_y [expr {$strip_top - 1.8}]
    set offi_x [expr {$sense_x + 0.56}]
    set offc_x [expr {$sense_x + 2.36}]
    set column_x0 [expr {$sense_x + 3.26}]
    set column_x1 [expr {$column_x0 + 0.7}]
    set enn_x [expr {$sense_x + 4.86}]
    set enb_y [expr {$off_y + 1.7}]
    nfet xmoffi 4 0.15 $offi_x $off_y sky130_fd_pr__nfet_01v8 2
    nfet xmoffc 1 0.15 $offc_x $off_y
    nfet xmenn 0.5 0.15 $enn_x $off_y
    tap $column_x0 [expr {$off_y - 2.85}] $column_x1 [expr {$off_y + 1.3}]

    # Join the iref sink's two gates round its left side
    set ring_x [expr {$offi_x - 0.985}]
    rect m1 [expr {$offi_x - 1.1}] [expr {$off_y - 1.39}] [expr {$offi_x - 0.095}] [expr {$off_y - 1.16}]
    rect m1 [expr {$offi_x - 1.1}] [expr {$off_y - 1.39}] [expr {$offi_x - 0.87}] [expr {$enb_y + 0.16}]
    rect m1 [expr {$offi_x - 1.1}] [expr {$off_y + 1.16}] [expr {$offi_x + 0.385}] [expr {$off_y + 1.39}]
    via1 $ring_x $enb_y

    # iref sink: middle stripe up to the top plate, outer stripes to vss on metal2
    via1 $offi_x [expr {$off_y + 0.6}]
    via2 $offi_x [expr {$off_y + 0.6}]
    via3 $offi_x [expr {$off_y + 0.6}]
    foreach stripe [list [expr {$offi_x - 0.48}] [expr {$offi_x + 0.48}] [expr {$offc_x + 0.22}]] {
        via1 $stripe [expr {$off_y - 0.3}]
    }
    hline m2 [expr {$offi_x - 0.48}] [expr {$offc_x + 0.22}] [expr {$off_y - 0.3}] 0.3
    rect m1 [expr {$offc_x + 0.105}] [expr {$off_y - 0.2}] $column_x0 [expr {$off_y + 0.2}]
    rect m1 $column_x1 [expr {$off_y - 0.2}] [expr {$enn_x - 0.105}] [expr {$off_y + 0.2}]

    # vcas pull-down drain up to the channel's vcas line
    set offc_drain [expr {$offc_x - 0.22}]
    stack $offc_drain [expr {$off_y + 0.25}] 3
    vline m3 $offc_drain [expr {$off_y + 0.25}] $channel_vcas 0.5
    hline m3 [expr {$sense_x - 0.5}] $offc_drain $channel_vcas 0.5
    hline m1 [expr {$offc_x - 0.3}] [expr {$offc_x + 0.3}] [expr {$off_y - 0.775}] 0.23
    rect m1 [expr {$offc_x - 0.145}] [expr {$off_y + 0.66}] [expr {$offc_x + 0.145}] [expr {$enb_y + 0.16}]
    via1 $offc_x $enb_y

    # enb from both inverter drains to the two pull-down gates
    set enn_drain [expr {$enn_x + 0.22}]
    via1 $enn_drain $off_y
    vline m2 $enn_drain $off_y $enb_y 0.2
    set enp_drain [expr {$enp_x + 0.22}]
    via1 $enp_drain $sense_mid
    vline m2 $enp_drain $sense_mid $enb_y 0.2
    hline m2 $ring_x $enn_drain $enb_y 0.3

    # Inverter nfet gate to en
    set enn_gate [expr {$off_y + 0.525}]
    hline m1 [expr {$enn_x - 0.3}] [expr {$enn_x + 0.3}] [expr {$off_y - 0.525}] 0.23
    hline m1 [expr {$enn_x - 0.145}] [expr {$enn_x + 0.91}] $enn_gate 0.23
    via1 [expr {$enn_x + 0.75}] $enn_gate
    hline m2 [expr {$enn_x + 0.75}] $en_edge_x $enn_gate 0.3

    # vss on metal3 from the plane, up beside the gate filter's right unit to the tap column
    # The turn keeps 1.34 um from the unit's MIM, which Magic counts as unrelated metal3.
    set vss_x0 [expr {$field_right - 1.6}]
    set vss_x1 [expr {$field_right - 0.6}]
    rect m3 $vss_x0 [expr {$strip_y + 0.5}] $vss_x1 [expr {$off_y - 1.2}]
    rect m3 $column_x0 [expr {$off_y - 2.0}] $vss_x1 [expr {$off_y - 1.2}]
    stack [expr {($column_x0 + $column_x1) / 2.0}] [expr {$off_y - 1.6}] 3

    # Label the ports in the schematic's order, and the probed inner nets
    set iref_left [expr {$feed_first - 0.3}]
    pin iref 1 m4 $iref_left [expr {$iref_y - 0.4}] [expr {$iref_left + 0.8}] [expr {$iref_y + 0.4}]
    foreach side {p n} index {2 3} {
        lassign [dict get $feed_end $side] fx fy
        pin g$side $index m1 [expr {$fx - 0.125}] [expr {$fy - 0.5}] [expr {$fx + 0.125}] [expr {$fy + 0.5}]
    }
    set vcas_right [expr {4 * $pitch_x + $cascode_side - 1.0}]
    pin vcas 4 m4 [expr {$vcas_right - 0.8}] [expr {$vcas_y - 0.4}] $vcas_right [expr {$vcas_y + 0.4}]
    set en_pin_y [expr {$off_y - 4.0}]
    pin en 5 m2 [expr {$field_right - 0.8}] [expr {$en_pin_y - 0.4}] $field_right [expr {$en_pin_y + 0.4}]
    pin vdd 6 m1 $mirror_x [expr {$mirror_y + 11.35}] [expr {$mirror_x + 1.0}] [expr {$mirror_y + 11.85}]
    pin vss 7 m1 0 $tap_y 1.0 [expr {$tap_y + 0.7}]
    foreach {net x0 y0 x1 y1} [list \
        pbias [expr {$mirror_x + 10.0}] [expr {$drain_y - 0.25}] [expr {$mirror_x + 11.0}] [expr {$drain_y + 0.25}] \
        vraw [expr {$ps_x + 10.0}] [expr {$drain_y - 0.25}] [expr {$ps_x + 11.0}] [expr {$drain_y + 0.25}]] {
        box values [um $x0] [um $y0] [um $x1] [um $y1]
        label $net c m2
    }

    # Measure the block
    # Write the GDS, then check it
    write_checked lna_bias
    quit -noprompt
} message]} {
    puts "layout: lna_bias failed: $message"
    exit 1
}
