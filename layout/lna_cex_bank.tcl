# poplna C_ex bank layout

source layout/shapes.tcl

# Sizes
# These must equal the W, L and l of cells/lna_cex_bank.spice.
set fixed_side 2.8
set unit_side 3.72
set switch_width 17.5
set hold_length 110

# Unit array
# Each entry is row, column, instance and bit. The units sit common-centroid in the middle
# of a 5 x 5 grid, and every other site holds a dummy.
set units {
    3 1 xc2a 2   3 2 xc1a 1   3 3 xc2b 2
                 2 2 xc0 0
    1 1 xc2c 2   1 2 xc1b 1   1 3 xc2d 2
}
set sites 5
set mim_gap 1.2

# Switch-node bars on metal3 under the array
# The top bar keeps 1.34 um from the MIMs (capm.11).
set bar_top -1.5
set bar_pitch 0.9
set bar_width 0.5

# Switches and hold resistors
set segment_pitch 0.83
set segment_max 20.0
set gate_pitch 0.6
set ring_width 0.5
set ring_space 1.0

proc via1 {x y} {via via1 $x $y 0.26 {m1 0.03 m2 0.03}}
proc via3 {x y} {via via3 $x $y 0.32 {m3 0.09 m4 0.09}}

# The metal2 pad is no wider than a riser, so risers can pass 0.16 um apart
proc via2 {x y} {
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    via via2 $x $y 0.28 {m3 0.11}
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

proc mim {name side x y} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $side
    dict set params l $side
    return [place sky130_fd_pr__cap_mim_m3_1 $name $params $x $y]
}

# Move a placed instance so that its drawn extent starts at a corner
proc corner {name x y} {
    select cell $name
    move to [um $x] [um $y]
    select clear
}

# Land a vertical on its bit's bar
# A vertical close to a via already on that bar joins it on metal2, because two via2 cuts
# there would be too close (via2.2).
proc land {bit x} {
    global bar_y bar_vias bar_extent
    set y [dict get $bar_y $bit]
    foreach other [dict get $bar_vias $bit] {
        if {abs($other - $x) < 0.5} {
            rect m2 [expr {min($x, $other) - 0.16}] [expr {$y - 0.19}] [expr {max($x, $other) + 0.16}] [expr {$y + 0.19}]
            return
        }
    }
    via2 $x $y
    dict lappend bar_vias $bit $x
    lassign [dict get $bar_extent $bit] low high
    dict set bar_extent $bit [list [expr {min($low, $x - 0.25)}] [expr {max($high, $x + 0.25)}]]
}

# Join a unit's bottom plate to its switch-node track
proc unit_via {x y} {
    via2 $x $y
}

if {[catch {
    load lna_cex_bank

    # Fill the grid with dummies, then the units
    set site [dict create]
    for {set row 0} {$row < $sites} {incr row} {
        for {set column 0} {$column < $sites} {incr column} {
            dict set site $row $column [list [format xdummy%d%d $row $column] dummy]
        }
    }
    foreach {row column name bit} $units {
        dict set site $row $column [list $name $bit]
    }

    # Place the array from its lower-left corner
    lassign [mim xdummy00 $unit_side 0 0] cell_width cell_height
    corner xdummy00 0 0
    set pitch_x [to_grid [expr {$cell_width + $mim_gap}]]
    set pitch_y [to_grid [expr {$cell_height + $mim_gap}]]
    dict for {row columns} $site {
        dict for {column entry} $columns {
            if {$row > 0 || $column > 0} {
                mim [lindex $entry 0] $unit_side [expr {$column * $pitch_x + $cell_width / 2.0}] \
                    [expr {$row * $pitch_y + $cell_height / 2.0}]
            }
        }
    }
    set array_width [expr {$sites * $pitch_x - $mim_gap}]

    # Cell geometry from its lower-left corner
    # The generator draws the MIM 0.2 um inside the bottom plate, the top plate over its
    # contact, and a via3 strip to the bottom plate at the right-hand end.
    set plate_low 0.395
    set plate_high [expr {$unit_side + 0.005}]
    set strip_high [expr {$cell_width - 0.02}]
    set centre_y [expr {$cell_height / 2.0}]
    set track_x [expr {$unit_side + 0.55}]

    # Short each dummy's plates and chain the dummies on their bottom plates
    dict for {row columns} $site {
        dict for {column entry} $columns {
            if {[lindex $entry 1] ne "dummy"} {
                continue
            }
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            rect m4 [expr {$x + $plate_high - 0.5}] [expr {$y + $centre_y - 0.5}] \
                [expr {$x + $strip_high}] [expr {$y + $centre_y + 0.5}]
            if {[dict exists $site $row [expr {$column + 1}]] &&
                [lindex [dict get $site $row [expr {$column + 1}]] 1] eq "dummy"} {
                rect m3 [expr {$x + $cell_width - 0.1}] [expr {$y + $centre_y - 0.5}] \
                    [expr {$x + $pitch_x + 0.1}] [expr {$y + $centre_y + 0.5}]
            }
            if {[dict exists $site [expr {$row + 1}] $column] &&
                [lindex [dict get $site [expr {$row + 1}] $column] 1] eq "dummy"} {
                rect m3 [expr {$x + $cell_width - 1.0}] [expr {$y + $cell_height - 0.1}] \
                    [expr {$x + $cell_width}] [expr {$y + $pitch_y + 0.1}]
            }
        }
    }

    # Run g on metal4 rails in the gaps above rows 1 and 2
    # Each top plate reaches the rail beside it, and xc0 reaches both.
    set rail_low 0.35
    set rail_high 0.85
    set rail_left [expr {$pitch_x + $plate_low}]
    set rail_right [expr {3 * $pitch_x + $plate_high}]
    foreach row {1 2} {
        set y [expr {$row * $pitch_y + $cell_height}]
        rect m4 $rail_left [expr {$y + $rail_low}] $rail_right [expr {$y + $rail_high}]
    }
    foreach {row column name bit} $units {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        if {$row <= 2} {
            rect m4 [expr {$x + $plate_low}] [expr {$y + $plate_high - 0.5}] \
                [expr {$x + $plate_high}] [expr {$y + $cell_height + $rail_high}]
        }
        if {$row >= 2} {
            rect m4 [expr {$x + $plate_low}] [expr {$y - $mim_gap + $rail_low}] \
                [expr {$x + $plate_high}] [expr {$y + $plate_low + 0.5}]
        }
    }

    # Place the fixed MIM beside the array and bring g in from the lower rail
    set fixed_x0 [expr {$array_width + 1.4}]
    lassign [mim xcf $fixed_side 0 0] fixed_width fixed_height
    corner xcf $fixed_x0 0
    set fixed_right [expr {$fixed_x0 + $fixed_width}]
    set rail_y [expr {$pitch_y + $cell_height}]
    set plate_x [expr {$fixed_x0 + $plate_low + 0.5}]
    rect m4 $rail_right [expr {$rail_y + $rail_low}] [expr {$plate_x + 1.0}] [expr {$rail_y + $rail_high}]
    rect m4 [expr {$fixed_x0 + $plate_low}] [expr {$fixed_side / 2.0}] [expr {$plate_x + 1.0}] \
        [expr {$rail_y + $rail_high}]

    # Give each bit of a column a track under the bottom plates' right-hand ends
    set tracks {}
    foreach {row column name bit} $units {
        if {[lsearch -exact $tracks [list $column $bit]] < 0} {
            lappend tracks [list $column $bit]
        }
    }
    set tracks [lsort -integer -index 0 [lsort -integer -index 1 $tracks]]
    set track_at [dict create]
    set previous -1
    foreach track $tracks {
        lassign $track column bit
        set slot [expr {$column == $previous ? $slot + 1 : 0}]
        set previous $column
        dict set track_at $column $bit [expr {$column * $pitch_x + $track_x + 0.6 * $slot}]
    }

    # Order the switches by column, then track, then unit
    set order {}
    foreach track $tracks {
        lassign $track column bit
        foreach {row unit_column name unit_bit} $units {
            if {$unit_column == $column && $unit_bit == $bit} {
                lappend order [list $name $bit]
            }
        }
    }

    # Centre the switch row under the array, one hold resistor of series segments per switch
    set segments [expr {max(4, 2 * int(ceil($hold_length / (2.0 * $segment_max))))}]
    set segment_length [expr {double($hold_length) / $segments}]
    set slice [expr {$segments * $segment_pitch}]
    set count [llength $order]
    set core_centre [expr {2 * $pitch_x + $cell_width / 2.0}]
    set first_x [expr {$core_centre - (($count - 1) * $slice + ($segments - 1) * $segment_pitch) / 2.0}]
    set last_x [expr {$first_x + ($count - 1) * $slice}]

    # Stack the bars so that a track passing a foreign switch ends above that switch's bar
    set above {}
    set index 0
    foreach entry $order {
        lassign $entry name bit
        set x [expr {$first_x + $index * $slice}]
        dict for {column bits} $track_at {
            dict for {track_bit track_position} $bits {
                if {$track_bit != $bit && abs($track_position - $x) < 0.62} {
                    lappend above [list $track_bit $bit]
                }
            }
        }
        incr index
    }
    set bar_order {}
    foreach candidate {{0 1 2} {0 2 1} {1 0 2} {1 2 0} {2 0 1} {2 1 0}} {
        set fits 1
        foreach pair $above {
            if {[lsearch $candidate [lindex $pair 0]] > [lsearch $candidate [lindex $pair 1]]} {
                set fits 0
            }
        }
        if {$fits} {
            set bar_order $candidate
            break
        }
    }
    if {$bar_order eq {}} {
        error "no order of the bars clears every track"
    }

    # Heights under the array: bars, s, the ring's top, switches, gate buses, resistors
    set bar_y [dict create]
    set bar_vias [dict create 0 {} 1 {} 2 {}]
    set bar_extent [dict create]
    set index 0
    foreach bit $bar_order {
        dict set bar_y $bit [expr {$bar_top - $bar_width / 2.0 - $index * $bar_pitch}]
        dict set bar_extent $bit [list 1e9 -1e9]
        incr index
    }
    set s_y [expr {$bar_top - $bar_width / 2.0 - $index * $bar_pitch}]
    set ring_top [expr {$s_y - $bar_width / 2.0 - 0.5}]
    set finger [expr {$switch_width / 2.0}]
    set switch_y [expr {$ring_top - $ring_width - 0.6 - $finger / 2.0 - 0.39}]
    set top_pad [expr {$switch_y + $finger / 2.0 + 0.16}]
    set bottom_pad [expr {$switch_y - $finger / 2.0 - 0.16}]
    set via_y [expr {$switch_y + $finger / 2.0 - 0.3}]
    set gate_y [dict create]
    foreach bit {0 1 2} {
        dict set gate_y $bit [expr {$bottom_pad - 0.83 - $bit * $gate_pitch}]
    }
    set hold_top [expr {$bottom_pad - 1.43 - 2 * $gate_pitch}]

    # Join the units' bottom plates to the tracks and run each track to its bar
    foreach {row column name bit} $units {
        unit_via [dict get $track_at $column $bit] [expr {$row * $pitch_y + $centre_y}]
    }
    dict for {column bits} $track_at {
        dict for {bit x} $bits {
            set top -1e9
            foreach {row unit_column name unit_bit} $units {
                if {$unit_column == $column && $unit_bit == $bit} {
                    set top [expr {max($top, $row * $pitch_y + $centre_y)}]
                }
            }
            rect m2 [expr {$x - 0.15}] [dict get $bar_y $bit] [expr {$x + 0.15}] $top
            land $bit $x
        }
    }

    # Place the hold resistors, both ends of each at the top
    # A contact pad ends 0.03 um inside the drawn extent and is 2.1 um long.
    # Three more segments at the right-hand end feed the gate buses, one per bit.
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l $segment_length
    dict set params nx [expr {$segments * $count + 3}]
    dict set params guard 0
    set hold_height [lindex [place sky130_fd_pr__res_high_po_0p35 xhold $params 0 0] 1]
    set hold_bottom [expr {$hold_top - $hold_height}]
    corner xhold [expr {$first_x - 0.175}] $hold_bottom
    set pad_top [expr {$hold_top - 1.08}]
    set pad_bottom [expr {$hold_bottom + 1.08}]

    set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set params w $finger
    dict set params l 0.15
    dict set params nf 2
    dict set params guard 0

    set index 0
    foreach entry $order {
        lassign $entry name bit
        set x [expr {$first_x + $index * $slice}]
        set last [expr {$x + ($segments - 1) * $segment_pitch}]
        place sky130_fd_pr__nfet_01v8 [string map {xc xm} $name] $params $x $switch_y

        # Take the drain up to its bar and the sources up to s
        via1 $x $via_y
        rect m2 [expr {$x - 0.16}] $via_y [expr {$x + 0.16}] [dict get $bar_y $bit]
        land $bit $x
        foreach side {-0.48 0.48} {
            via1 [expr {$x + $side}] $via_y
            rect m2 [expr {$x + $side - 0.16}] $via_y [expr {$x + $side + 0.16}] $s_y
            via2 [expr {$x + $side}] $s_y
        }

        # Loop both gate contacts round the right-hand side and down to the bit's gate bus
        set gate [dict get $gate_y $bit]
        rect m1 [expr {$x + 0.095}] $top_pad [expr {$x + 1.03}] [expr {$top_pad + 0.23}]
        rect m1 [expr {$x - 0.385}] [expr {$bottom_pad - 0.23}] [expr {$x + 1.03}] $bottom_pad
        rect m1 [expr {$x + 0.8}] [expr {$gate - 0.16}] [expr {$x + 1.03}] [expr {$top_pad + 0.23}]
        via1 [expr {$x + 0.915}] $gate

        # Take the resistor's first segment up to the drain on metal4, its last up to s on metal3
        via1 $x $pad_top
        via2 $x $pad_top
        via3 $x $pad_top
        rect m4 [expr {$x - 0.2}] $pad_top [expr {$x + 0.2}] $via_y
        via2 $x $via_y
        via3 $x $via_y
        via1 $last $pad_top
        via2 $last $pad_top
        rect m3 [expr {$last - 0.25}] $pad_top [expr {$last + 0.25}] $s_y

        # Join the segments in series, alternately at the bottom and the top
        for {set segment 0} {$segment < $segments - 1} {incr segment} {
            set left [expr {$x + $segment * $segment_pitch}]
            set y [expr {$segment % 2 == 0 ? $pad_bottom : $pad_top}]
            rect m1 [expr {$left - 0.125}] [expr {$y - 0.5}] [expr {$left + $segment_pitch + 0.125}] [expr {$y + 0.5}]
        }
        incr index
    }
    set row_left [expr {$first_x - 0.8}]
    set feed_x [expr {$last_x + $segments * $segment_pitch}]
    set row_right [expr {$feed_x + 2 * $segment_pitch + 0.25}]

    # Draw the bars and the gate buses
    dict for {bit extent} $bar_extent {
        lassign $extent low high
        if {$low < $high} {
            set y [dict get $bar_y $bit]
            rect m3 $low [expr {$y - $bar_width / 2.0}] $high [expr {$y + $bar_width / 2.0}]
        }
    }
    # Feed each gate bus through its own segment from the bit's pin
    # The lowest bus takes the nearest segment, so no riser crosses another bus. The
    # resistor lets the gates follow the channel at RF; tied to the code line instead, the
    # on switches put their channel capacitance from s to ground, and with Ls that made
    # the input resistance negative near 9 GHz.
    dict for {bit y} $gate_y {
        set x [expr {$feed_x + (2 - $bit) * $segment_pitch}]
        rect m2 $row_left [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
        rect m2 [expr {$x - 0.16}] $pad_top [expr {$x + 0.16}] [expr {$y + 0.15}]
        via1 $x $pad_top
        via1 $x $pad_bottom
        pin b$bit [expr {$bit + 3}] m2 [expr {$x - 0.16}] [expr {$pad_bottom - 0.5}] \
            [expr {$x + 0.16}] [expr {$pad_bottom + 0.19}]
    }

    # Run s along under the bars and up into the fixed MIM's bottom plate
    set s_low [expr {$s_y - $bar_width / 2.0}]
    set s_high [expr {$s_y + $bar_width / 2.0}]
    rect m3 [expr {$first_x - 0.73}] $s_low [expr {max($fixed_right, $row_right)}] $s_high
    rect m3 [expr {$fixed_right - 1.0}] $s_low $fixed_right 0.5

    # Ring the switches and resistors with substrate taps
    set ring_left [expr {$row_left - $ring_space - $ring_width}]
    set ring_right [expr {$row_right + $ring_space + $ring_width}]
    set ring_bottom [expr {$hold_bottom - $ring_space - $ring_width}]
    tap $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top
    tap [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top
    tap $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}]
    tap $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top

    # Tie the dummies to the ring through a tab under the corner dummy
    set x [expr {$ring_left + $ring_width / 2.0}]
    rect m3 [expr {min($x - 0.25, 0)}] -0.8 [expr {max($x + 0.25, 0.6)}] 0.5
    via2 $x -0.55
    rect m2 [expr {$x - 0.15}] [expr {$ring_top - $ring_width / 2.0}] [expr {$x + 0.15}] -0.55
    via1 $x [expr {$ring_top - $ring_width / 2.0}]

    # Label the other ports
    set y [expr {$rail_y + ($rail_low + $rail_high) / 2.0}]
    pin g 1 m4 [expr {$fixed_x0 - 0.8}] [expr {$y - 0.25}] [expr {$fixed_x0 - 0.3}] [expr {$y + 0.25}]
    pin s 2 m3 [expr {$fixed_right - 1.0}] $s_low $fixed_right $s_high
    pin vss 6 m1 $ring_left $ring_bottom [expr {$ring_left + $ring_width}] [expr {$ring_bottom + $ring_width}]

    # Write the GDS, then check it
    write_checked lna_cex_bank
    quit -noprompt
} message]} {
    puts "layout: lna_cex_bank failed: $message"
    exit 1
}
