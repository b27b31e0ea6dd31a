# poplna macro layout

source layout/shapes.tcl

# Leaf placements: orientation and the point where each leaf's own origin lands
# The core sits at the origin with its p side up. Each C_ex bank is turned a quarter so
# that the edge holding g and s faces the core, and the n bank is the half-turn image of
# the p bank, as the core's n side is of its p side. The tank bank is turned a quarter so
# that its differential axis lies on the core's axis, outp above and outn below. The bias
# block is turned half a revolution, which puts its gate feeds next to the core.
set bank_x 6.0
set bank_y 53.36
set bias_x -44.47
set bias_y 113.04
set tank_x 154.3
set placements [list \
    Xcore lna_core 0 0 0 \
    Xcex_p lna_cex_bank 90 $bank_x $bank_y \
    Xcex_n lna_cex_bank 270 [expr {-$bank_x}] [expr {-$bank_y}] \
    Xbias lna_bias 180 $bias_x $bias_y \
    Xtank lna_tank_bank 90 $tank_x 0]

# Route heights
# The top gap between the core and the p bank holds outp low and the p gate feed above
# it. The bottom gap is the half-turn image.
set out_y 9.4
set gate_y 12.8
set rail_y 19.85
set jog_x 40.8
set channel_x -39.4
set feed_y 3.4
set bus_top 60.0
set bus_bottom -61.0
set enable_y -61.0

proc via1 {x y} {via via1 $x $y 0.26 {m1 0.03 m2 0.03}}
proc via2 {x y} {via via2 $x $y 0.28 {m2 0.06 m3 0.11}}
proc via3 {x y} {via via3 $x $y 0.32 {m3 0.09 m4 0.09}}

# The metal5 pad keeps the least metal5 area
proc via4 {x y} {via via4 $x $y 1.18 {m4 0 m5 0.41}}

# Stack contacts at a point from one metal up to another
proc lift {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via$level $x $y
    }
}

# Paint a wire of a given width between two points on one axis
proc wire {layer x0 y0 x1 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# Paint a path through a list of corners
proc path {layer width points} {
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        wire $layer $x0 $y0 $x1 $y1 $width
    }
}

# Paint a wire, its half-turn image about the origin, and report both lengths
proc twin_path {name image layer width points} {
    path $layer $width $points
    set turned {}
    foreach {x y} $points {
        lappend turned [expr {-$x}] [expr {-$y}]
    }
    path $layer $width $turned
    report $name $layer $points
    report $image $layer $turned
}

# Print a route's layer and drawn length
proc report {name layer points} {
    set length 0.0
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        set length [expr {$length + abs($x1 - $x0) + abs($y1 - $y0)}]
    }
    puts [format "route: %s %s %.1f um" $name $layer $length]
}

# Label a port on a metal rectangle and print its centre
proc place_pin {name index layer x0 y0 x1 y1} {
    pin $name $index $layer $x0 $y0 $x1 $y1
    puts [format "pin: %s %.2f %.2f %s" $name [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] $layer]
}

# Label a port on a square metal pad centred on a point
proc pad_pin {name index layer x y size} {
    set half [expr {$size / 2.0}]
    place_pin $name $index $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

if {[catch {
    # Read the drawn leaves
    # Cells keep their GDS as written, and a generated device met again under the same name
    # is the same device, so the first copy serves every leaf.
    gds readonly true
    gds noduplicates true
    foreach leaf {lna_core lna_cex_bank lna_tank_bank lna_bias} {
        gds read build/layout/$leaf.gds
    }
    load lna_macro

    # Place the leaves, each use named as the schematic's instance
    foreach {name cell orientation x y} $placements {
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
        identify $name
        select clear
    }

    # Join the sources to the banks' s bars on metal3
    set source_top [expr {$bank_y - 38.76 + 0.5}]
    twin_path srcp srcn m3 0.8 [list 2.8 9.0 2.8 $source_top]

    # Take the gates up to metal5 above the core and over to the banks' g on metal4
    # The bank's g drops to the fixed MIM 2.8 to 3.5 um inside its edge.
    set drop_x [expr {$bank_x + 4.7}]
    set drop_y [expr {$bank_y - 35.3}]
    twin_path inp_core inn_core m3 0.4 [list 4.5 9.0 4.5 $gate_y]
    foreach side {1 -1} {
        set x [expr {$side * 4.5}]
        set y [expr {$side * $gate_y}]
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        lift $x $y 3 5
    }
    twin_path inp_bank inn_bank m4 1.18 [list 4.5 $gate_y $drop_x $gate_y $drop_x $drop_y]

    # Bring the outputs up to metal5 at the core's edge
    foreach side {1 -1} {
        set x [expr {-$side * 1.0}]
        set y [expr {$side * $out_y}]
        rect m3 [expr {$x - 0.4}] [expr {$side * 9.0}] [expr {$x + 0.4}] [expr {$y + 0.25 * $side}]
        lift $x $y 3 5
    }

    # Run the outputs along the gaps, then across the tank's end to the start of its rails
    # The tank's rails begin 36.4 um inside its end, so both outputs cross that end on
    # metal5 and drop onto the rails.
    set rail_start [expr {$tank_x - 78.5}]
    set land_x [expr {$rail_start + 0.8}]
    foreach side {1 -1} name {outp outn} {
        set points [list [expr {-$side * 1.0}] [expr {$side * $out_y}] $jog_x [expr {$side * $out_y}] \
            $jog_x [expr {$side * $rail_y}] $land_x [expr {$side * $rail_y}]]
        path m5 1.6 $points
        report $name m5 $points
        via4 $land_x [expr {$side * $rail_y}]
    }

    # Lift the bias block's gate feeds
    set gp_x [expr {$bias_x - 15.995}]
    set gn_x [expr {$bias_x - 20.995}]
    foreach x [list $gp_x $gn_x] {
        rect m1 [expr {$x - 0.16}] -0.5 [expr {$x + 0.16}] 0.5
        lift $x 0 1 5
    }

    # Run the gate feeds out to the channel and along the gaps to the core's gate stacks
    set gp_points [list $gp_x 0 $gp_x $feed_y $channel_x $feed_y $channel_x $gate_y 4.5 $gate_y]
    set gn_points [list $gn_x 0 $gn_x [expr {-$feed_y}] $channel_x [expr {-$feed_y}] \
        $channel_x [expr {-$gate_y}] -4.5 [expr {-$gate_y}]]
    path m5 1.6 $gp_points
    path m5 1.6 $gn_points
    report gp m5 $gp_points
    report gn m5 $gn_points

    # Extend the bias block's vcas line on metal4 and lift it past the gate feeds
    # The line is stretched from its end at 54.2 um to a riser at 9.19 um, in the block's
    # own frame, which climbs to the feeds' height between the damping resistor's tap and
    # the first feed.
    set line_y [expr {$bias_y - 107.22}]
    set riser_x [expr {$bias_x - 9.19}]
    wire m4 [expr {$bias_x - 54.3}] $line_y $riser_x $line_y 0.8
    wire m4 $riser_x $line_y $riser_x 0 0.6
    via4 $riser_x 0

    # Run vcas on metal5 between the feeds into the core's cascode gate strap
    via4 0 0
    set vcas_points [list $riser_x 0 0 0]
    path m5 1.6 $vcas_points
    report vcas_bias m4 [list [expr {$bias_x - 54.3}] $line_y $riser_x $line_y $riser_x 0]
    report vcas m5 $vcas_points

    # Tie the banks' substrate rings to the core's on metal1
    foreach side {1 -1} {
        set x [expr {-$side * 8.0}]
        rect m1 [expr {$x - 0.5}] [expr {min($side * 8.6, $side * 16.2)}] [expr {$x + 0.5}] \
            [expr {max($side * 8.6, $side * 16.2)}]
    }

    # Lift the core's scm and vss_rf, the tank bank's codes and tcm, and the bias block's iref
    foreach {x y from} [list 16.18 0 1 22.61 0 1 [expr {$tank_x + 11.75}] 1.275 1 \
        [expr {$tank_x - 86.25}] 1.275 1 [expr {$tank_x + 21.77}] -16.5 1 \
        [expr {$bias_x - 12.775}] [expr {$bias_y - 137.12}] 4] {
        if {$from == 1} {
            rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
        lift $x $y $from 5
    }

    # Run vss from the bias block's substrate tap over the p bank to the tank bank's hold MIM tap
    # The tap is reached through the bottom plate contact of the tank's second hold MIM, on
    # metal4 under the outputs' metal5.
    set tap_y [expr {$bias_y - 106.07}]
    rect m1 [expr {$bias_x - 0.1}] [expr {$tap_y - 0.35}] [expr {$channel_x - 3.1}] [expr {$tap_y + 0.35}]
    lift [expr {$channel_x - 3.6}] $tap_y 1 5
    set vss_x 34.1
    set vss_points [list [expr {$channel_x - 3.6}] $tap_y [expr {$channel_x - 3.6}] $bus_top $vss_x $bus_top]
    path m5 2.0 $vss_points
    via4 $vss_x $bus_top
    set strip_y -11.87
    wire m4 $vss_x $bus_top $vss_x $strip_y 1.2
    wire m4 $vss_x $strip_y [expr {$tank_x - 113.0}] $strip_y 0.48
    report vss m5 $vss_points

    # Run vdd under the n bank from the bias block's n-well tap to the tank bank's supply rail
    set vdd_bias_x [expr {$bias_x - 3.0}]
    set vdd_bias_y [expr {$bias_y - 151.52}]
    set vdd_tank_x [expr {$tank_x - 33.67}]
    rect m1 [expr {$vdd_bias_x - 0.16}] [expr {$vdd_bias_y - 0.16}] [expr {$vdd_bias_x + 0.16}] [expr {$vdd_bias_y + 0.16}]
    lift $vdd_bias_x $vdd_bias_y 1 5
    lift $vdd_tank_x -22.0 2 5
    set vdd_points [list $vdd_bias_x $vdd_bias_y $vdd_bias_x $bus_bottom $vdd_tank_x $bus_bottom $vdd_tank_x -22.0]
    path m5 2.0 $vdd_points
    report vdd m5 $vdd_points

    # Run en round the bottom from the bias block's far edge to the tank bank's enable inverter
    set en_bias_x [expr {$bias_x - 138.015}]
    set en_bias_y [expr {$bias_y - 130.62}]
    set en_outer [expr {$en_bias_x - 1.8}]
    set en_tank_x [expr {$tank_x + 16.515}]
    rect m2 [expr {$en_outer - 0.4}] [expr {$en_bias_y - 0.4}] [expr {$en_bias_x + 0.2}] [expr {$en_bias_y + 0.4}]
    via2 $en_outer $en_bias_y
    rect m1 [expr {$en_tank_x - 0.16}] -16.91 [expr {$en_tank_x + 0.16}] -16.59
    lift $en_tank_x -16.75 1 3
    set en_points [list $en_outer $en_bias_y $en_outer $enable_y $en_tank_x $enable_y $en_tank_x -16.75]
    path m3 0.4 $en_points
    report en m3 $en_points

    # Join each code line of the two banks round the bottom of the n bank
    # The p bank's lines leave its left end and the n bank's its right end, in opposite
    # order, so the n bank's risers are on metal3 and cross the bottom lines.
    foreach bit {0 1 2} {
        set stub [expr {53.36 - (34.195 + 0.83 * (2 - $bit))}]
        set left [expr {-38.2 + 0.6 * (2 - $bit)}]
        set right [expr {37.0 + 0.8 * $bit}]
        set bottom [expr {-58.4 - 0.9 * $bit}]
        path m2 0.32 [list [expr {$bank_x - 39.8}] $stub $left $stub $left $bottom $right $bottom]
        path m2 0.32 [list [expr {39.8 - $bank_x}] [expr {-$stub}] $right [expr {-$stub}]]
        via2 $right [expr {-$stub}]
        via2 $right $bottom
        wire m3 $right [expr {-$stub}] $right $bottom 0.3
    }

    # Cut the substrate under the core and both banks
    # Its taps then form vss_rf, apart from the substrate that the bias block and the tank
    # bank tap as vss.
    rect isosub -37.0 -57.2 37.0 57.2

    # Label the ports in the schematic's order
    place_pin inp 1 m5 [expr {$channel_x - 0.8}] 7.0 [expr {$channel_x + 0.8}] 9.0
    place_pin inn 2 m5 [expr {$channel_x - 0.8}] -9.0 [expr {$channel_x + 0.8}] -7.0
    place_pin srcp 3 m3 2.4 10.5 3.2 11.5
    place_pin srcn 4 m3 -3.2 -11.5 -2.4 -10.5
    pad_pin scm 5 m5 16.18 0 2.0
    place_pin outp 6 m5 55.0 [expr {$rail_y - 0.8}] 57.0 [expr {$rail_y + 0.8}]
    place_pin outn 7 m5 55.0 [expr {-$rail_y - 0.8}] 57.0 [expr {-$rail_y + 0.8}]
    pad_pin tcm 8 m5 [expr {$tank_x + 21.77}] -16.5 2.0
    pad_pin iref 9 m5 [expr {$bias_x - 12.775}] [expr {$bias_y - 137.12}] 2.0
    foreach bit {0 1 2} {
        set y [expr {-58.4 - 0.9 * $bit}]
        place_pin cex$bit [expr {10 + $bit}] m2 -1.0 [expr {$y - 0.16}] 1.0 [expr {$y + 0.16}]
    }
    pad_pin tank0 13 m5 [expr {$tank_x + 11.75}] 1.275 2.0
    pad_pin tank1 14 m5 [expr {$tank_x - 86.25}] 1.275 2.0
    place_pin en 15 m3 -1.0 [expr {$enable_y - 0.2}] 1.0 [expr {$enable_y + 0.2}]
    place_pin vdd 16 m5 -1.0 [expr {$bus_bottom - 1.0}] 1.0 [expr {$bus_bottom + 1.0}]
    place_pin vss 17 m5 -1.0 [expr {$bus_top - 1.0}] 1.0 [expr {$bus_top + 1.0}]
    pad_pin vss_rf 18 m5 22.61 0 2.0

    # Name the inner nets that LVS cannot tell apart
    # The leaves label these nodes for the same reason, but their labels do not survive
    # flattening, so each is labelled again in the top cell under its flat name.
    foreach {net layer x y} [list \
        xbias_ncopy1 m1 [expr {$bias_x - 60.25}] [expr {$bias_y - 122.42}] \
        xbias_ncopy2 m1 [expr {$bias_x - 63.25}] [expr {$bias_y - 122.42}] \
        xtank_a2a m2 [expr {$tank_x - 52.0}] 2.9 \
        xtank_b2a m2 [expr {$tank_x - 52.0}] -2.9 \
        xtank_a2b m2 [expr {$tank_x - 74.5}] 2.9 \
        xtank_b2b m2 [expr {$tank_x - 74.5}] -2.9] {
        box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
        label $net c $layer
    }

    # Write the GDS, then check it
    write_checked lna_macro
    quit -noprompt
} message]} {
    puts "layout: lna_macro failed: $message"
    exit 1
}
