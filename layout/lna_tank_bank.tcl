# poplna output tank bank layout

source layout/shapes.tcl

# Sizes
# These must equal the W, L and l of cells/lna_tank_bank.spice. Each switch is drawn as two
# halves of 20 fingers, whose parallel widths LVS adds to the schematic's 80 um.
set fixed_side 13.0
set unit_side 10.8
set hold_side 22.4
set switch_finger 2.0
set switch_nf 20
set hold_segment 10.0
set divider_length 19.5
set tcm_width 5.0
set tcm_length 10.3

# Differential axis at x = 0
# The outp half lies at negative x and the outn half is its mirror image. A unit row holds,
# from the axis outwards, the switch, a substrate tap, the hold resistor, the MIM and the
# output rail.
set stripe_pitch 0.48
set half_pitch 10.5
set gate_bar_x 1.16
set tap_x 1.9
set hold_x 3.8
set segment_pitch 0.83
set mim_inner_x 5.6
set rail_x 19.1
set rail_width 1.5
set supply_x 21.5

# Bit gates and the enable line
# Heights run outwards from the unit as in proc bit.
set series_x 5.1
set series_u 13.1
set pulldown_x -5.2
set supply_u 12.0
set enable_u 12.6
set enable_x 21.1

# Rows from the top
# Bit 0 sits above unit 1 and bit 1 below unit 2, so no code or hold line passes another
# unit. The fixed MIMs sit between the units as two halves of opposite orientation, so
# each output carries one top and one bottom plate.
set row_unit1 0.0
set row_fixed_p -18.0
set row_fixed_n -33.67
set row_unit2a -52.0
set row_unit2b -74.5
set switch_reach 10.2

# Paint a rectangle and its mirror image about the axis
proc mirror {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
}

proc via1 {x y} {via via1 $x $y 0.26 {m1 0.03 m2 0.03}}
proc via2 {x y} {via via2 $x $y 0.28 {m2 0.06 m3 0.11}}
proc via3 {x y} {via via3 $x $y 0.32 {m3 0.09 m4 0.09}}

# Label an inner net on metal at a point
proc label_net {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# Place a generated device with its drawn extent centred on a point
# Each one is made away from the others first, because Magic refuses an instance that
# lands exactly on another of the same cell.
set placed 0
proc place {device name params x y {turn {}}} {
    global placed
    incr placed
    set spare [expr {1000 + 50 * $placed}]
    box values [um $spare] 1000um [um $spare] 1000um
    magic::gencell sky130::$device $name {*}$params
    if {$turn ne {}} {
        select cell $name
        {*}$turn
        select clear
    }
    lassign [centre $name $x $y] width height
    return [list [to_grid $width] [to_grid $height]]
}

proc mim {name side x y {turn {}}} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $side
    dict set params l $side
    return [place sky130_fd_pr__cap_mim_m3_1 $name $params $x $y $turn]
}

proc high_po {name length count x y} {
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l $length
    dict set params nx $count
    dict set params guard 0
    return [place sky130_fd_pr__res_high_po_0p35 $name $params $x $y]
}

# Paint a rectangle given by heights outwards from a unit's centre
proc outward {layer x0 u0 x1 u1 y side} {
    set y0 [expr {$y + $side * $u0}]
    set y1 [expr {$y + $side * $u1}]
    rect $layer $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
}

# Give the end contact of a high_po segment as its centre height
# The contact's metal1 runs from 0.03 to 2.135 um inside the resistor's end.
proc head {y length end} {
    set half [expr {$length / 2.0 + 2.08}]
    return [expr {$y + $end * ($half - 1.08)}]
}

# Draw one unit: switch halves, taps, hold resistors, MIMs and their joins
# The hold resistors' free ends face the unit's hold line, above the row (side 1) or
# below it (side -1).
proc unit {index y side} {
    global switch_finger switch_nf stripe_pitch half_pitch gate_bar_x tap_x hold_x \
        segment_pitch mim_inner_x rail_x unit_side hold_segment switch_reach

    # Switch halves on the axis, turned so that the fingers run across it
    # The a-side node takes the even stripes of the upper half and the odd stripes of the
    # lower half, so both nodes have 21 stripes, two of them outermost.
    set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set params w $switch_finger
    dict set params l 0.15
    dict set params nf $switch_nf
    dict set params guard 0
    foreach {half offset} {a 1 b -1} {
        set centre_y [expr {$y + $offset * $half_pitch / 2.0}]
        place sky130_fd_pr__nfet_01v8 xms$index$half $params 0 $centre_y {rotate 90}
        for {set stripe 0} {$stripe <= $switch_nf} {incr stripe} {
            set stripe_y [expr {$centre_y + ($stripe - $switch_nf / 2.0) * $stripe_pitch}]
            set even [expr {$stripe % 2 == 0}]
            set x [expr {($even == ($offset > 0)) ? -0.55 : 0.55}]
            via1 $x $stripe_y
        }
    }
    set low [expr {$y - $switch_reach}]
    set high [expr {$y + $switch_reach}]
    mirror m2 0.3 $low 1.3 $high
    mirror m1 $gate_bar_x $low [expr {$gate_bar_x + 0.23}] $high

    # Tie the bars across the axis, because each finger is contacted at one end only
    foreach edge [list [expr {$low - 0.38}] $y [expr {$high + 0.38}]] {
        set bar_right [expr {$gate_bar_x + 0.23}]
        rect m1 [expr {-$bar_right}] [expr {$edge - 0.115}] $bar_right [expr {$edge + 0.115}]
        if {$edge < $low} {
            mirror m1 $gate_bar_x [expr {$edge - 0.115}] $bar_right $low
        } elseif {$edge > $high} {
            mirror m1 $gate_bar_x $high $bar_right [expr {$edge + 0.115}]
        }
    }

    # Substrate taps beside the switch
    tap [expr {-$tap_x - 0.5}] $low [expr {-$tap_x}] $high
    tap $tap_x $low [expr {$tap_x + 0.5}] $high

    # Hold resistors, two segments in series on each side
    set edge [expr {$y + $side * $switch_reach}]
    set length [expr {$hold_segment + 4.16}]
    set centre_y [expr {$edge - $side * $length / 2.0}]
    high_po xrha$index $hold_segment 2 [expr {-$hold_x}] $centre_y
    high_po xrhb$index $hold_segment 2 $hold_x $centre_y
    set inner [expr {$hold_x - $segment_pitch / 2.0}]
    set outer [expr {$hold_x + $segment_pitch / 2.0}]
    set free [head $centre_y $hold_segment $side]
    set joined [head $centre_y $hold_segment [expr {-$side}]]
    mirror m1 [expr {$inner - 0.125}] [expr {$joined - 0.5}] [expr {$outer + 0.125}] [expr {$joined + 0.5}]

    # Join the inner free ends to the switch nodes on metal2
    foreach x [list [expr {-$inner}] $inner] {
        via1 $x $free
    }
    mirror m2 [expr {$inner - 0.16}] [expr {min($free, $y)}] [expr {$inner + 0.16}] [expr {max($free, $y)}]
    mirror m2 0.3 [expr {$y - 3.0}] [expr {$mim_inner_x + 1.5}] [expr {$y + 3.0}]

    # Name the switch nodes, which LVS cannot tell apart from the other unit 2's
    label_net a$index m2 -2.9 $y
    label_net b$index m2 2.9 $y

    # Take the outer free ends to the hold line on metal3
    set line [expr {$y + $side * ($switch_reach + 0.7)}]
    foreach x [list [expr {-$outer}] $outer] {
        stack $x $free 3
    }
    mirror m3 [expr {$outer - 0.25}] [expr {min($free, $line)}] [expr {$outer + 0.25}] [expr {max($free, $line)}]
    rect m3 [expr {-$outer - 0.25}] [expr {$line - 0.25}] [expr {$outer + 0.25}] [expr {$line + 0.25}]

    # MIMs with their bottom plates towards the axis
    set centre_x [expr {$mim_inner_x + ($unit_side + 1.86) / 2.0}]
    mim xca$index $unit_side [expr {-$centre_x}] $y
    mim xcb$index $unit_side $centre_x $y sideways
    mirror via2 [expr {$mim_inner_x + 0.15}] [expr {$y - 2.5}] [expr {$mim_inner_x + 1.3}] [expr {$y + 2.5}]

    # Join the top plates to the output rails
    set plate [expr {$mim_inner_x + $unit_side + 1.86 - 0.395}]
    mirror m4 [expr {$plate - 0.5}] [expr {$y - 4.0}] $rail_x [expr {$y + 4.0}]
    return $line
}

# Draw one bit: gate, hold divider and hold MIM beside its units
# Heights run outwards from the unit's centre (side 1 above, -1 below): the bit devices at
# 14 um, the vss bus at 15.2 to 15.7 um and the hold MIM's centre at 28.4 um. The bit
# devices' gates take the unit's gate bars. Returns the code pin's height.
proc bit {index y side} {
    global gate_bar_x tap_x hold_side divider_length switch_reach supply_x \
        series_x series_u pulldown_x supply_u enable_u enable_x
    set at [list apply {{y side u} {expr {$y + $side * $u}}} $y $side]

    # Bit devices, n device left of the axis, p device in its well right of it
    set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set params w 0.5
    dict set params l 0.15
    dict set params guard 0
    place sky130_fd_pr__nfet_01v8 xmn$index $params -3.2 [{*}$at 14.0]
    set params [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set params w 1
    dict set params l 0.15
    place sky130_fd_pr__pfet_01v8 xmp$index $params 3.2 [{*}$at 14.0]

    # Take the unit's gate bars round to the far gate contacts
    set bar [{*}$at $switch_reach]
    foreach {x reach link} {-1 0.525 -3.345 1 0.82 3.345} {
        set pad [{*}$at [expr {14.0 + $reach}]]
        set edge [expr {$x * $gate_bar_x}]
        set low [expr {min($bar, $pad - 0.115)}]
        set high [expr {max($bar, $pad + 0.115)}]
        rect m1 [expr {min($edge, $edge + $x * 0.23)}] $low [expr {max($edge, $edge + $x * 0.23)}] $high
        rect m1 [expr {min($link, $edge)}] [expr {$pad - 0.115}] [expr {max($link, $edge)}] [expr {$pad + 0.115}]
    }

    # Tie the n source to the unit's tap
    set tap_top [{*}$at 11.8]
    set tap_bend [{*}$at 11.6]
    set stripe [{*}$at 14.0]
    rect m1 -4.2 [expr {$stripe - 0.15}] -3.305 [expr {$stripe + 0.15}]
    set bus_near [{*}$at 15.2]
    set bus_far [{*}$at 15.7]
    rect m1 -4.2 [expr {min($bus_near, $tap_bend)}] -3.9 [expr {max($bus_near, $tap_bend)}]
    rect m1 -4.2 [expr {min($tap_top, $tap_bend)}] [expr {-$tap_x}] [expr {max($tap_top, $tap_bend)}]
    rect m1 [expr {-$tap_x - 0.5}] [expr {min($bar, $tap_top)}] [expr {-$tap_x}] [expr {max($bar, $tap_top)}]

    # Widen the unused near gate contacts to the least metal1 area
    foreach {x reach} {-3.2 0.525 3.2 0.82} {
        set pad [{*}$at [expr {14.0 - $reach}]]
        rect m1 [expr {$x - 0.3}] [expr {$pad - 0.115}] [expr {$x + 0.3}] [expr {$pad + 0.115}]
    }

    # Join the drains on metal2 and run the line out to the divider
    set drain [{*}$at 13.72]
    via1 -2.98 [{*}$at 14.0]
    via1 2.98 $drain
    rect m2 -15.575 [expr {$drain - 0.16}] 3.14 [expr {$drain + 0.16}]
    label_net t${index}b m2 -8.0 $drain

    # Series pfet in the bit pfet's well, without a ring of its own
    # A ring would come within 0.525 um of the hold resistors' implant. The bit pfet's
    # ring, once tied to the left series source instead of its own, holds the well at vdd.
    set params [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set params w 3
    dict set params nf 2
    dict set params l 0.15
    dict set params guard 0
    place sky130_fd_pr__pfet_01v8 xmpg$index $params $series_x [{*}$at $series_u]
    outward nwell 2.145 [expr {$series_u - 2.0}] [expr {$series_x + 0.805}] 15.595 $y $side
    set low [expr {$series_u - 0.1}]
    set high [expr {$series_u + 0.1}]
    outward li 4.0 $low [expr {$series_x - 0.5}] $high $y $side

    # Take the series sources out to the supply rail
    set source [{*}$at $supply_u]
    via1 [expr {$series_x - 0.48}] $source
    via1 [expr {$series_x + 0.48}] $source
    rect m2 [expr {$series_x - 0.64}] [expr {$source - 0.16}] [expr {$supply_x + 1.0}] [expr {$source + 0.16}]

    # Join the p source to the series drain
    set source [{*}$at 14.28]
    via1 3.42 $source
    via1 $series_x $source
    rect m2 3.26 [expr {$source - 0.16}] [expr {$series_x + 0.16}] [expr {$source + 0.16}]

    # Take the series gates round the right source, one contact above and one below
    # The bars span both contact positions, because the generated cell is not mirrored
    # with the bit.
    set top [expr {$series_u + 1.82}]
    set bottom [expr {$series_u - 1.82}]
    set right [expr {$series_x + 1.69}]
    foreach u [list $top $bottom] {
        outward m1 [expr {$series_x - 0.385}] [expr {$u - 0.115}] $right [expr {$u + 0.115}] $y $side
    }
    outward m1 [expr {$right - 0.23}] [expr {$bottom - 0.115}] $right [expr {$top + 0.115}] $y $side

    # Pull-down left of the bit nfet, source to the vss bus
    set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set params w 0.5
    dict set params l 0.15
    dict set params guard 0
    place sky130_fd_pr__nfet_01v8 xmng$index $params $pulldown_x [{*}$at 14.0]
    set x [expr {$pulldown_x - 0.22}]
    outward m1 [expr {$x - 0.78}] 13.85 [expr {$x + 0.115}] 14.15 $y $side
    outward m1 [expr {$x - 0.78}] 13.85 [expr {$x - 0.48}] 15.45 $y $side
    via1 [expr {$pulldown_x + 0.22}] [{*}$at 14.0]
    outward m1 [expr {$pulldown_x - 0.3}] 14.41 [expr {$pulldown_x + 0.3}] 14.64 $y $side

    # Run enb across the bit on metal2 to both gating gates
    set line [{*}$at $enable_u]
    rect m2 [expr {$pulldown_x - 0.16}] [expr {$line - 0.16}] [expr {$enable_x + 0.16}] [expr {$line + 0.16}]
    via1 $enable_x $line
    via1 [expr {$right - 0.115}] $line
    via1 $pulldown_x $line
    outward m1 [expr {$pulldown_x - 0.115}] $enable_u [expr {$pulldown_x + 0.115}] 13.475 $y $side

    # Hold MIM on the axis, bottom plate to a tap on its right
    set plate [{*}$at 28.4]
    mim xch$index $hold_side 0 $plate
    set reach [expr {$hold_side / 2.0 - 3.0}]
    set low [expr {$plate - $reach}]
    set high [expr {$plate + $reach}]
    tap 12.5 $low 13.0 $high
    rect m1 12.5 [expr {min($low, $high, $bus_near)}] 13.0 [expr {max($low, $high, $bus_near)}]
    rect m3 11.9 $low 13.0 $high
    rect m2 12.5 $low 13.0 $high
    rect via2 12.55 [expr {$low + 0.1}] 12.95 [expr {$high - 0.1}]
    rect via1 12.55 [expr {$low + 0.1}] 12.95 [expr {$high - 0.1}]

    # Take the unit's hold line up the axis into the top plate
    set line [{*}$at [expr {$switch_reach + 0.7}]]
    set turn [{*}$at 15.3]
    rect m3 -0.3 [expr {min($line, $turn)}] 0.3 [expr {max($line, $turn)}]
    via3 0 $turn
    label_net h$index m3 0 [expr {($line + $turn) / 2.0}]
    rect m4 -0.3 [expr {min($turn, $plate)}] 0.3 [expr {max($turn, $plate)}]

    # Divider left of the MIM, upper resistor on the outside
    set length [expr {$divider_length + 4.16}]
    set centre [{*}$at [expr {16.5 + $length / 2.0}]]
    high_po xrd$index $divider_length 2 -15.0 $centre
    set near [head $centre $divider_length [expr {-$side}]]
    set far [head $centre $divider_length $side]
    via1 -15.415 $near
    rect m2 -15.575 [expr {min($drain, $near)}] -15.255 [expr {max($drain, $near)}]
    tap -16.0 [expr {min($bus_near, $bus_far)}] -14.0 [expr {max($bus_near, $bus_far)}]
    rect m1 -14.71 [expr {min($near, $bus_far)}] -14.46 [expr {max($near, $bus_far)}]

    # Run vss under the hold MIM from the n source to the taps of the divider and the MIM
    rect m1 -14.0 [expr {min($bus_near, $bus_far)}] 13.0 [expr {max($bus_near, $bus_far)}]
    rect m1 -15.54 [expr {$far - 0.5}] -14.46 [expr {$far + 0.5}]
    stack -15.0 $far 4
    rect m4 -15.25 [expr {$far - 0.45}] -11.2 [expr {$far + 0.45}]
    return [{*}$at 12.0]
}

if {[catch {
    load lna_tank_bank

    # Units
    unit 1 $row_unit1 1
    set line2a [unit 2a $row_unit2a -1]
    set line2b [unit 2b $row_unit2b -1]

    # Fixed MIM halves
    set fixed_width [lindex [mim xcfixp $fixed_side 0 $row_fixed_p] 0]
    mim xcfixn $fixed_side 0 $row_fixed_n sideways
    set plate [expr {$fixed_width / 2.0 - 0.395}]
    set strip [expr {$fixed_width / 2.0 - 0.5}]
    foreach {y direction} [list $row_fixed_p 1 $row_fixed_n -1] {
        if {$direction > 0} {
            rect m4 [expr {-$rail_x}] [expr {$y - 4.0}] [expr {-$plate + 0.5}] [expr {$y + 4.0}]
            rect m4 $strip [expr {$y - 4.0}] $rail_x [expr {$y + 4.0}]
        } else {
            rect m4 [expr {$plate - 0.5}] [expr {$y - 4.0}] $rail_x [expr {$y + 4.0}]
            rect m4 [expr {-$rail_x}] [expr {$y - 4.0}] [expr {-$strip}] [expr {$y + 4.0}]
        }
    }

    # Bits, and the second unit's gate bars and hold line joined across the gap
    set pin0 [bit 0 $row_unit1 1]
    set pin1 [bit 1 $row_unit2b -1]
    mirror m1 $gate_bar_x [expr {$row_unit2b + $switch_reach}] [expr {$gate_bar_x + 0.23}] \
        [expr {$row_unit2a - $switch_reach}]
    rect m3 -0.3 $line2b 0.3 $line2a

    # Join the units' taps on metal1, so every vss terminal reaches the pin through metal
    mirror m1 $tap_x [expr {$row_unit2b + $switch_reach}] [expr {$tap_x + 0.5}] \
        [expr {$row_unit2a - $switch_reach}]
    mirror m1 $tap_x [expr {$row_unit2a + $switch_reach}] [expr {$tap_x + 0.5}] \
        [expr {$row_unit1 - $switch_reach}]

    # Output rails
    set rail_top [expr {$row_unit1 + 4.0}]
    set rail_bottom [expr {$row_unit2b - 4.0}]
    mirror m4 $rail_x $rail_bottom [expr {$rail_x + $rail_width}] $rail_top

    # R_tcm beside the first hold MIM, supply at its far end
    set params [sky130::sky130_fd_pr__res_generic_po_defaults]
    dict set params w $tcm_width
    dict set params l $tcm_length
    dict set params guard 0
    set tcm_y [expr {$row_unit1 + 28.0}]
    place sky130_fd_pr__res_generic_po xrtcm $params 16.5 $tcm_y
    set supply_head [expr {$tcm_y + 6.23}]
    rect via1 14.6 [expr {$supply_head - 0.5}] 18.4 [expr {$supply_head + 0.5}]
    rect m2 14.5 [expr {$supply_head - 0.6}] [expr {$supply_x + 1.0}] [expr {$supply_head + 0.6}]

    # Enable inverter right of the first hold MIM, n device in a tap ring of its own
    set y [expr {$row_unit1 + 18.0}]
    set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set params w 0.5
    dict set params l 0.15
    place sky130_fd_pr__nfet_01v8 xmne $params 15.2 $y
    set params [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set params w 1
    dict set params l 0.15
    place sky130_fd_pr__pfet_01v8 xmpe $params 18.3 $y

    # Tie the n source to its ring and to the hold MIM's tap
    rect li 14.4 [expr {$y - 0.1}] 14.9 [expr {$y + 0.1}]
    rect m1 12.9 [expr {$y - 0.15}] 14.98 [expr {$y + 0.15}]

    # Tie the p source to its ring and take it to the supply rail
    rect li 18.55 [expr {$y - 0.1}] 19.05 [expr {$y + 0.1}]
    via1 18.52 [expr {$y + 0.28}]
    rect m2 18.36 [expr {$y + 0.12}] [expr {$supply_x + 1.0}] [expr {$y + 0.44}]

    # Join the drains and take enb down the right side to both bits
    rect m1 15.305 [expr {$y - 0.15}] 18.195 [expr {$y + 0.15}]
    via1 18.08 [expr {$y - 0.28}]
    rect m2 17.92 [expr {$y - 0.44}] [expr {$enable_x + 0.16}] [expr {$y - 0.12}]
    via1 $enable_x [expr {$y - 0.28}]
    set x0 [expr {$enable_x - 0.15}]
    rect m1 $x0 [expr {$row_unit2b - $enable_u - 0.16}] [expr {$x0 + 0.3}] [expr {$y - 0.12}]

    # Join the gates below the devices
    set en_y [expr {$y - 1.6}]
    rect m1 15.085 $en_y 15.315 [expr {$y - 0.5}]
    rect m1 18.185 $en_y 18.415 [expr {$y - 0.82}]

    # Widen the unused upper gate contacts to the least metal1 area
    rect m1 14.9 [expr {$y + 0.41}] 15.5 [expr {$y + 0.64}]
    rect m1 18.0 [expr {$y + 0.705}] 18.6 [expr {$y + 0.935}]

    # Supply rails on both sides, joined above the first bit
    set supply_top [expr {$row_unit1 + 41.5}]
    set supply_bottom [expr {$row_unit2b - 14.44}]
    mirror m2 $supply_x $supply_bottom [expr {$supply_x + 1.0}] $supply_top
    rect m2 [expr {-$supply_x - 1.0}] [expr {$supply_top - 0.5}] [expr {$supply_x + 1.0}] $supply_top

    # Label the ports in the schematic's order
    set y $row_fixed_p
    pin outp 1 m4 [expr {-$rail_x - $rail_width}] [expr {$y - 0.5}] [expr {-$rail_x}] [expr {$y + 0.5}]
    pin outn 2 m4 $rail_x [expr {$y - 0.5}] [expr {$rail_x + $rail_width}] [expr {$y + 0.5}]
    set y [expr {$tcm_y - 6.23}]
    pin tcm 3 m1 14.5 [expr {$y - 0.5}] 18.5 [expr {$y + 0.5}]
    set x [expr {-$gate_bar_x - 0.23}]
    pin t0 4 m1 $x [expr {$pin0 - 0.5}] [expr {-$gate_bar_x}] [expr {$pin0 + 0.5}]
    pin t1 5 m1 $x [expr {$pin1 - 0.5}] [expr {-$gate_bar_x}] [expr {$pin1 + 0.5}]
    pin en 6 m1 15.085 $en_y 18.415 [expr {$en_y + 0.23}]
    set y $row_fixed_n
    pin vdd 7 m2 $supply_x [expr {$y - 0.5}] [expr {$supply_x + 1.0}] [expr {$y + 0.5}]
    pin vss 8 m1 [expr {-$tap_x - 0.5}] [expr {$row_unit1 - 0.5}] [expr {-$tap_x}] [expr {$row_unit1 + 0.5}]

    # Write the GDS, then check it
    write_checked lna_tank_bank
    quit -noprompt
} message]} {
    puts "layout: lna_tank_bank failed: $message"
    exit 1
}
