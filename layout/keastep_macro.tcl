# Keastep macro layout

# List every port in the schematic's order with its LEF direction and use
set keastep_ports {
    vin   input  analog
    vcm   input  analog
    iref  input  analog
    en    input  signal
    phi1  input  signal
    phi1e input  signal
    phi2  input  signal
    phi1b input  signal
    phi2b input  signal
    phij  input  signal
    out   output analog
    vdda  inout  power
    dvdd  inout  power
    vss   inout  ground
}

# List the supply straps from the top edge down, with their widths
set keastep_straps {dvdd 5.0 vss 5.0 vdda 5.0}
set strap_gap 2.0

# Place an instance with its bounding box's lower left corner at x y
proc place {cell name orientation x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell $orientation
    identify $name
    set bounds [box values]
    select clear
    return $bounds
}

# Return the box of a port of an instance, as name/port
# findlabel leaves the box alone when it finds nothing, so start it far away.
proc port_box {label} {
    box -9999um -9999um -9999um -9999um
    findlabel $label
    set bounds [box values]
    if {[lindex $bounds 0] == -9999} {
        error "no label $label"
    }
    return $bounds
}

# Return the centre of a port of an instance
proc port_x {label} {
    lassign [port_box $label] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}

proc port_y {label} {
    lassign [port_box $label] x0 y0 x1 y1
    return [expr {($y0 + $y1) / 2.0}]
}

# Draw a 0.5 pF MIM unit centred on x y, its bottom plate's strip on the given side (top or bottom)
proc mim {name x y side} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 15.7 l 15.7
    select cell $name
    clockwise [expr {$side eq "top" ? 270 : 90}]
    move to [q [expr {$x - 8.05}]]um [q [expr {$y - 8.78}]]um
    select clear
}

# Draw a via4 with its metal4 and metal5 pads
proc via4 {x y} {
    rect metal4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# Stack vias from metal level low to level high at x y
# A metal3 landing between two vias needs a larger pad for its minimum area.
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        if {$level == 4} {
            via4 $x $y
        } else {
            via $level $x $y
        }
        if {$level == 3 && $low < 3} {
            rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

# Draw a horizontal or a vertical wire of width w on its centre line
proc hwire {layer x0 x1 y w} {
    rect $layer [expr {min($x0, $x1) - $w / 2.0}] [expr {$y - $w / 2.0}] [expr {max($x0, $x1) + $w / 2.0}] [expr {$y + $w / 2.0}]
}

proc vwire {layer x y0 y1 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y0, $y1) - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {max($y0, $y1) + $w / 2.0}]
}

proc draw_keastep {} {
    load keastep
    box 0um 0um 0um 0um
    set right_edge 174.0

    # Set the capacitor array: six columns of two rows, strips on the outer edges
    # Columns 1 to 3 hold the signal units, Cf Cs2 Cs over Cs Cs2 Cf, so the
    # three capacitors share one centroid. Columns 0, 4 and 5 hold the vcm
    # units, which stand as the dummy edges. x joins the top plates through
    # the two gaps between the signal columns and the gap between the rows,
    # and leaves through the gap left of Cs2, up to the switches and down to inn.
    # The gaps beside Cs2 are 1 um wider than the others, so that a vss line
    # fits 1.34 um from both capm (rule capm.11) and shields p2 from p and out.
    set col_pitch 17.7
    set shield_pitch 18.7
    set join_x 40.0
    set cx(1) [expr {$join_x - $shield_pitch / 2.0}]
    set cx(0) [expr {$cx(1) - $col_pitch}]
    set cx(2) [expr {$join_x + $shield_pitch / 2.0}]
    set cx(3) [expr {$cx(2) + $shield_pitch}]
    set cx(4) [expr {$cx(3) + $col_pitch}]
    set cx(5) [expr {$cx(4) + $col_pitch}]
    set array_bottom 45.0
    set row_b [expr {$array_bottom + 8.78}]
    set row_t [expr {$row_b + 17.56 + 1.2}]
    set array_top [expr {$row_t + 8.78}]
    set mid_y [expr {($row_b + $row_t) / 2.0}]
    foreach {name col row} {
        cvcm1 0 b  cs_a 1 b  cs2_a 2 b  cf_a 3 b  cvcm3 4 b  cvcm5 5 b
        cvcm2 0 t  cf_b 1 t  cs2_b 2 t  cs_b 3 t  cvcm4 4 t  cvcm6 5 t
    } {
        if {$row eq "t"} {
            mim $name $cx($col) $row_t top
        } else {
            mim $name $cx($col) $row_b bottom
        }
    }
    set gap12 [expr {($cx(1) + $cx(2)) / 2.0}]
    set gap23 [expr {($cx(2) + $cx(3)) / 2.0}]
    set gap45 [expr {($cx(4) + $cx(5)) / 2.0}]

    # Place the OTA on its side below the array, inn under the gap left of Cs2
    set ota_y 9.0
    place keastep_ota ota 90 0 $ota_y
    set ota_x [expr {$join_x - [port_x ota/inn]}]
    select cell ota
    move to [q $ota_x]um [q $ota_y]um
    select clear
    set ota_right [expr {$ota_x + 121.965}]

    # Place the switches above the array, gate sides facing gate sides
    # From the left the row holds the out, x, p2 and p groups in the order of
    # the plates they meet, so their lines never cross. Each gap between gate
    # sides carries the drops of both cells' phase lines.
    set row_y [expr {$array_top + 4.5}]
    set width(keastep_tgate) 13.36
    set width(keastep_tgate_dummy) 10.48
    set width(keastep_tgate_clamp) 9.52
    set x 5.0
    foreach {name cell orientation space} {
        clamp_out keastep_tgate_clamp 0 1.5
        reset     keastep_tgate       h 4.0
        dummy     keastep_tgate_dummy 0 1.5
        clamp_x   keastep_tgate_clamp h 6.0
        join      keastep_tgate_dummy 0 1.5
        clamp_p2  keastep_tgate_clamp h 6.0
        phi2b     keastep_tgate       0 1.5
        phi1b     keastep_tgate       h 6.0
        phi1      keastep_tgate       0 1.5
        phi2      keastep_tgate       h 6.0
        clamp_p   keastep_tgate_clamp 0 0.0
    } {
        set left($name) $x
        set right($name) [expr {$x + $width($cell)}]
        place $cell $name $orientation $x $row_y
        set x [expr {$right($name) + $space}]
    }
    set row_top [expr {$row_y + 25.43}]
    set row_right $right(clamp_p)

    # Place the bias upside down right of the array, its tracks' ends towards the array
    # Its top stays 3.6 um under the array's, so that the lines to its enable
    # pins pass below the channel over the array.
    set bias_x [expr {$cx(5) + 14.05}]
    set bias_y [expr {$array_top - 30.92}]
    place keastep_bias bias 180 $bias_x $bias_y

    # Place the vin2 gates and the clamp on vin2 in a column right of the bias
    # The two gates stand below the bias's vdda line, and the clamp between its
    # vss line and the iref line, under clamp_p, so that its vcm terminal drops
    # straight from clamp_p's. The gates face their vin2 and vin terminals
    # towards the bias, so both risers pass left of the clamp.
    set feed_x [expr {$left(clamp_p) - 4.92}]
    set feed_y 1.0
    set feed_pitch 27.5
    set clamp_y [expr {$bias_y + 12.6}]
    place keastep_tgate vin2_2 h $feed_x $feed_y
    lassign [place keastep_tgate vin2_1 h $feed_x [expr {$feed_y + $feed_pitch}]] x0 y0 x1 feed_top
    place keastep_tgate_clamp clamp_vin2 0 $left(clamp_p) $clamp_y
    lassign [port_box bias/vdda] x0 y0 x1 y1
    if {$feed_top > $y0 - 0.5} {
        error "the vin2 gates reach the bias's vdda line"
    }
    lassign [port_box bias/vss] x0 y0 x1 y1
    if {$clamp_y < $y1 + 2.0} {
        error "the clamp on vin2 reaches the bias's vss line"
    }

    # Place the drivers above the switches, inputs on the left and outputs on the right
    # Each small driver sits beside a driver, its dvdd track in line with the
    # driver's, and faces its outputs left towards the phase columns. The
    # drivers' right edges stand at drive_right, so that the phase columns,
    # the small drivers and their input risers end 1.5 um inside the right edge.
    set line_count 14
    set ring_y0 [expr {$row_top + 1.45 + $line_count * 0.8 + 0.75}]
    set width(keastep_driver) 91.3
    set drive_right 132.565
    set drive_x [expr {$drive_right - $width(keastep_driver)}]
    set drive_y [expr {$ring_y0 + 2.0}]
    set y $drive_y
    foreach name {phi1e phi2 phi1 enable} small {phi1b phi2b phij ""} {
        lassign [place keastep_driver drive_$name 0 $drive_x $y] x0 y0 x1 y1
        if {abs($x1 - $drive_right) > 0.001} {
            error "the $name driver ends at $x1 um, not at $drive_right um"
        }
        if {$small ne ""} {
            set small_y($small) [expr {$y + 5.4}]
        }
        set y [expr {$y1 + 1.0}]
    }
    set drive_top [expr {$y - 1.0}]
    set small_x [expr {$drive_right + 1.5 + $line_count * 0.9 + 1.2}]
    foreach small {phi1b phi2b phij} {
        lassign [place keastep_driver_small drive_$small 0 $small_x $small_y($small)] x0 y0 x1 y1
        set small_right $x1
    }
    set top_edge [expr {$drive_top + 3.5}]

    puts "keastep: wiring x"

    # Join the six top plates of the signal units on metal4
    # The bus between the rows and the fills of the gaps beside Cs2 cover the
    # same edges of Cs and Cf, so both see the same wiring.
    rect metal4 [expr {$cx(1) - 7.655}] [expr {$row_b + 8.385}] [expr {$cx(3) + 7.655}] [expr {$row_t - 8.385}]
    foreach {before after} {1 2 2 3} {
        rect metal4 [expr {$cx($before) + 7.655}] [expr {$row_b - 6.925}] [expr {$cx($after) - 7.655}] [expr {$row_t + 6.925}]
    }

    # Couple x to p and to p2 below the bottom row by as much as the reset gate and the wiring couple x to out
    # Cxo is wiring and does not follow the MIM. A replica of it on each input
    # plate (metal4 on x over metal3 on the plate) keeps both gains at every
    # capacitance corner, and make extract prints all three couplings.
    set replica_top [expr {$row_b - 8.76 - 0.4}]
    set replica_bottom 36.1
    set replica_p 14.615
    set replica_p2 5.445
    rect metal4 [expr {$join_x - $replica_p}] $replica_bottom [expr {$join_x + $replica_p2}] $replica_top
    rect metal3 [expr {$join_x - $replica_p - 0.5}] [expr {$replica_bottom - 0.3}] [expr {$cx(1) + 8.05}] [expr {$array_bottom + 0.1}]
    rect metal3 [expr {$cx(2) - 8.05}] [expr {$replica_bottom - 0.3}] [expr {$join_x + $replica_p2 + 0.5}] [expr {$array_bottom + 0.1}]

    # Take x down through the gap to the replica and on to inn
    rect metal4 [expr {$join_x - 0.46}] [expr {$replica_top - 0.2}] [expr {$join_x + 0.46}] [expr {$row_b - 6.0}]
    set x_stack_y [expr {$replica_bottom - 0.8}]
    stack $join_x $x_stack_y 2 4
    vwire metal4 $join_x $x_stack_y $replica_bottom 0.4
    lassign [port_box ota/inn] x0 y0 x1 y1
    rect metal2 $x0 $y0 $x1 [expr {$x_stack_y + 0.2}]

    # Set the channel lines between the array and the switches
    # p, p2 and out run on metal2 below x, which runs on metal4, and every
    # vertical is metal3. Each group of switches sits over the lines of its
    # own net, so no line crosses another.
    set p_line_y [expr {$array_top + 0.6}]
    set shield_line_y [expr {$array_top + 1.4}]
    set p2_line_y [expr {$array_top + 2.2}]
    set out_line_y [expr {$array_top + 2.5}]
    set x_line_y [expr {$array_top + 3.5}]

    # Take x up through the gap to its line and join the switches' x terminals to it
    rect metal4 [expr {$join_x - 0.46}] [expr {$row_t + 6.0}] [expr {$join_x + 0.46}] [expr {$x_line_y + 0.2}]
    set x_ends [list $join_x]
    foreach label {reset/a dummy/a dummy/b clamp_x/a join/a} {
        lassign [port_box $label] x0 y0 x1 y1
        set middle [expr {($x0 + $x1) / 2.0}]
        rect metal3 $x0 [expr {$x_line_y - 0.2}] $x1 $y0
        via 3 $middle $x_line_y
        lappend x_ends $middle
    }
    hwire metal4 [tcl::mathfunc::min {*}$x_ends] [tcl::mathfunc::max {*}$x_ends] $x_line_y 0.4

    puts "keastep: wiring p, p2 and out"

    # Join each group's terminals on its line and drop the line onto its plate's strip edge
    # The drops land on the metal3 of the top row's plates, beside the strips.
    set out_left 2.6
    foreach {net line_y drop_x labels} [list \
        out $out_line_y [expr {$cx(1) - 7.0}] {reset/b clamp_out/a} \
        p2 $p2_line_y [expr {$cx(2) + 7.0}] {join/b clamp_p2/a phi2b/a phi1b/a} \
        p $p_line_y [expr {$cx(3) + 7.0}] {phi1/a phi2/a clamp_p/a} \
    ] {
        set ends [list $drop_x]
        foreach label $labels {
            lassign [port_box $label] x0 y0 x1 y1
            set middle [expr {($x0 + $x1) / 2.0}]
            rect metal3 $x0 [expr {$line_y - 0.2}] $x1 $y0
            via 2 $middle $line_y
            lappend ends $middle
        }
        if {$net eq "out"} {
            lappend ends $out_left
        }
        hwire metal2 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $line_y 0.4
        via 2 $drop_x $line_y
        rect metal3 [expr {$drop_x - 0.2}] [expr {$array_top - 0.4}] [expr {$drop_x + 0.2}] [expr {$line_y + 0.2}]
        set line_end($net) [tcl::mathfunc::max {*}$ends]
    }

    # Run a vss line between the p and p2 lines, from the gap right of Cs2 past the phi1b gate
    # It takes vss from the row's rail between clamp_p2 and phi2b.
    hwire metal2 $gap23 [expr {$right(phi1b) + 1.5}] $shield_line_y 0.4
    set tie_x [expr {($right(clamp_p2) + $left(phi2b)) / 2.0}]
    lassign [port_box reset/vss] x0 y0 x1 y1
    via 1 $tie_x $shield_line_y
    vwire metal1 $tie_x $shield_line_y [expr {($y0 + $y1) / 2.0}] 0.4

    # Join the plates of each input capacitor under the array
    # The vias sit in the plates' outer margins, clear of the capm. p2 runs
    # under its own plates. p passes Cs2 below the array, halfway up a vss
    # floor on metal2 that reaches from p2's lower via down to x's stack and
    # covers Cs2's replica plate, because the extractor counts the fringe of
    # a plate up to 8 um away.
    set top_via [expr {$row_t + 7.7}]
    set bottom_via [expr {$row_b - 7.7}]
    set p2_bottom_via [expr {$row_b - 7.5}]
    set floor_bottom [expr {$x_stack_y + 0.5}]
    set floor_top [expr {$p2_bottom_via - 0.5}]
    set p_join_y [expr {($floor_bottom + $floor_top) / 2.0}]
    set p2_x [expr {$cx(2) + 3.0}]
    via 2 $p2_x $top_via
    via 2 $p2_x $p2_bottom_via
    vwire metal2 $p2_x $top_via $p2_bottom_via 0.4
    set p_top_x [expr {$cx(3) - 3.0}]
    set p_bottom_x [expr {$cx(1) - 3.0}]
    foreach {px py} [list $p_top_x $top_via $p_bottom_x $bottom_via] {
        via 2 $px $py
        via 1 $px $py
        vwire metal1 $px $py $p_join_y 0.4
    }
    hwire metal1 $p_top_x $p_bottom_x $p_join_y 0.4
    rect metal2 [expr {$gap12 - 1.0}] $floor_bottom [expr {$p_top_x - 1.0}] $floor_top

    # Guard p's join from vtail, which runs on metal1 below it, with vss on metal1 tied to the floor
    set guard_low [expr {$floor_bottom + 0.5}]
    hwire metal1 [expr {$p_bottom_x - 1.5}] [expr {$p_top_x + 1.5}] $guard_low 0.4
    foreach x [list [expr {$gap12 - 0.5}] [expr {$p_top_x - 1.5}]] {
        via 1 $x $guard_low
    }

    # Run a vss line up each gap beside Cs2, between its plates and those of p and out
    # The left line goes on down between the replica plates to x's stack, and
    # the right one up to the vss line between the p and p2 lines. The floor
    # under Cs2 joins them.
    set floor_via_y [expr {$array_bottom - 0.4}]
    rect metal3 [expr {$gap12 - 0.15}] [expr {$x_stack_y + 0.55}] [expr {$gap12 + 0.15}] $array_top
    rect metal3 [expr {$gap23 - 0.15}] [expr {$floor_via_y - 0.19}] [expr {$gap23 + 0.15}] $shield_line_y
    via 2 $gap12 $floor_via_y
    via 2 $gap23 $shield_line_y

    # Guard the ends of the plates' strips across the right gap with vss on metal4, where no riser of x passes
    set guard_y [expr {$array_top + 0.4}]
    stack $gap23 $floor_via_y 2 4
    stack $gap23 $guard_y 3 4
    rect metal4 [expr {$gap23 - 0.6}] [expr {$floor_via_y - 0.2}] [expr {$gap23 + 0.6}] [expr {$array_bottom + 0.7}]
    rect metal4 [expr {$gap23 - 0.6}] [expr {$array_top - 0.7}] [expr {$gap23 + 0.6}] [expr {$guard_y + 0.2}]

    # Take out from the OTA down to the port, along the bottom and up both sides
    # The left side meets the switches' line, and the right side, round the
    # OTA's far end, meets the strip of the lower Cf.
    set wrap_y 2.5
    set wrap_x [expr {$ota_right + 2.1}]
    set low_line_y 38.0
    set cf_x [expr {$cx(3) + 4.0}]
    lassign [port_box ota/out] x0 y0 x1 y1
    set ota_out [expr {($x0 + $x1) / 2.0}]
    rect metal2 $x0 0 $x1 $y1
    via 2 $ota_out $wrap_y
    hwire metal3 $out_left $wrap_x $wrap_y 0.4
    stack $out_left $wrap_y 3 4
    vwire metal4 $out_left $wrap_y $out_line_y 0.4
    stack $out_left $out_line_y 2 4
    vwire metal3 $wrap_x $wrap_y $low_line_y 0.4
    via 3 $wrap_x $low_line_y
    hwire metal4 $wrap_x $cf_x $low_line_y 0.4
    vwire metal4 $cf_x $low_line_y [expr {$row_b - 8.5}] 0.48
    set port_shape(out) [list metal2 $x0 0 $x1 0.4]

    puts "keastep: wiring vcm and vin"

    # Take vcm from the OTA's inp down to the port and up on metal5 over the first column
    set vcm_x $cx(0)
    set vcm_low 5.5
    set vcm_bus_y [expr {$row_y + 16.0}]
    lassign [port_box ota/inp] x0 y0 x1 y1
    rect metal2 $x0 [expr {$vcm_low - 0.2}] $x1 $y1
    hwire metal2 [expr {($x0 + $x1) / 2.0}] $vcm_x $vcm_low 0.4
    rect metal2 [expr {$vcm_x - 0.2}] 0 [expr {$vcm_x + 0.2}] $vcm_low
    set port_shape(vcm) [list metal2 [expr {$vcm_x - 0.2}] 0 [expr {$vcm_x + 0.2}] 0.4]
    stack $vcm_x $vcm_low 2 5
    vwire metal5 $vcm_x $vcm_low $vcm_bus_y 1.6

    # Join the top plates of the vcm units and tie them to the metal5 lines
    rect metal4 [expr {$cx(0) - 7.655}] [expr {$row_b + 8.385}] [expr {$cx(0) + 7.655}] [expr {$row_t - 8.385}]
    via4 $cx(0) $mid_y
    rect metal4 [expr {$cx(4) - 7.655}] [expr {$row_b + 8.385}] [expr {$cx(5) + 7.655}] [expr {$row_t - 8.385}]
    rect metal4 [expr {$gap45 - 1.195}] [expr {$row_b - 6.925}] [expr {$gap45 + 1.195}] [expr {$row_t + 6.925}]
    via4 $gap45 $mid_y
    vwire metal5 $gap45 $mid_y $vcm_bus_y 1.6

    # Raise the switches' vcm terminals to a metal5 line over the row
    set vcm_ends [list $vcm_x $gap45]
    foreach label {clamp_out/b clamp_x/b clamp_p2/b phi2b/b phi2/b clamp_p/b} {
        lassign [port_box $label] x0 y0 x1 y1
        set middle [expr {($x0 + $x1) / 2.0}]
        rect metal3 $x0 $y0 $x1 [expr {max($y1, $vcm_bus_y + 0.2)}]
        stack $middle $vcm_bus_y 3 5
        lappend vcm_ends $middle
    }
    hwire metal5 [tcl::mathfunc::min {*}$vcm_ends] [tcl::mathfunc::max {*}$vcm_ends] $vcm_bus_y 1.6

    # Take vin from the phi1 gate to the right edge on metal4
    set vin_y [expr {$row_y + 18.0}]
    lassign [port_box phi1/b] x0 y0 x1 y1
    set vin_x [expr {($x0 + $x1) / 2.0}]
    via 3 $vin_x $vin_y
    rect metal4 [expr {$vin_x - 0.2}] [expr {$vin_y - 0.2}] $right_edge [expr {$vin_y + 0.2}]
    set port_shape(vin) [list metal4 [expr {$right_edge - 0.4}] [expr {$vin_y - 0.2}] $right_edge [expr {$vin_y + 0.2}]]

    puts "keastep: wiring vin2"

    # Set the channel lines of vin and vin2 right of the p2 group, vin2 below vin
    # vin2 runs from the phi1b gate, vin from the phi1 gate, each to its own
    # riser in the column, so the two never cross, and neither passes x, out
    # or a p2 line. vin2 crosses only the riser from the p2 line to the phi1b gate.
    set vin2_line_y [expr {$array_top + 2.6}]
    set vin_line_y [expr {$array_top + 3.5}]

    # Drop vin from the phi1 gate and vin2 from the phi1b gate to their lines
    foreach {label line_y} [list phi1/b $vin_line_y phi1b/b $vin2_line_y] {
        lassign [port_box $label] x0 y0 x1 y1
        set middle [expr {($x0 + $x1) / 2.0}]
        rect metal3 $x0 [expr {$line_y - 0.2}] $x1 $y0
        via 3 $middle $line_y
        set line_start($label) $middle
    }

    # Raise the column's vin and vin2 terminals to their lines, joining both gates on each riser
    foreach {net terminal line_y start} [list \
        vin a $vin_line_y $line_start(phi1/b) \
        vin2 b $vin2_line_y $line_start(phi1b/b) \
    ] {
        lassign [port_box vin2_1/$terminal] x0 y0 x1 y1
        lassign [port_box vin2_2/$terminal] lx0 ly0 lx1 ly1
        if {abs($lx0 - $x0) > 0.001} {
            error "the vin2 gates' $terminal terminals are not in line"
        }
        set riser($net) [expr {($x0 + $x1) / 2.0}]
        rect metal3 $x0 $ly0 $x1 [expr {$line_y + 0.2}]
        via 3 $riser($net) $line_y
        hwire metal4 $start $riser($net) $line_y 0.4
    }

    # Tie the clamp's vin2 terminal to the riser between its NMOS and PMOS rings, clear of its gate pins
    lassign [port_box clamp_vin2/a] x0 y0 x1 y1
    set middle [expr {($x0 + $x1) / 2.0}]
    set stub_y [expr {$clamp_y + 4.67}]
    via 2 $riser(vin2) $stub_y
    hwire metal2 $riser(vin2) $middle $stub_y 0.4
    via 2 $middle $stub_y

    # Drop vcm from clamp_p to the clamp on vin2 below it
    lassign [port_box clamp_p/b] x0 y0 x1 y1
    lassign [port_box clamp_vin2/b] bx0 by0 bx1 by1
    if {abs($bx0 - $x0) > 0.001} {
        error "the clamp on vin2 is not under clamp_p"
    }
    rect metal3 $x0 $by0 $x1 $y0

    puts "keastep: wiring the bias"

    # Drop vtail, vcasn and vcasp from the bias's tracks to the OTA's pins
    # vtail crosses under x's stub to inn on metal1, and the other two reach
    # their pins on metal2. vcasp's pin lies under the bias, so it drops there.
    set bias_lines {vtail 2.0 35.3 vcasn 1.0 34.4 vcasp 0.0 34.4}
    foreach {net offset line_y} $bias_lines {
        lassign [port_box bias/$net] x0 y0 x1 y1
        set track_y [expr {($y0 + $y1) / 2.0}]
        lassign [port_box ota/$net] px0 py0 px1 py1
        set pin_x [expr {($px0 + $px1) / 2.0}]
        if {$net eq "vcasp"} {
            set drop_x $pin_x
        } else {
            set drop_x [expr {$bias_x - 1.5 - $offset}]
            rect metal2 [expr {$drop_x - 0.2}] $y0 $x0 $y1
        }
        via 2 $drop_x $track_y
        vwire metal3 $drop_x $track_y $line_y 0.4
        via 2 $drop_x $line_y
        if {$net eq "vtail"} {
            via 1 $drop_x $line_y
            hwire metal1 $drop_x $pin_x $line_y 0.4
            via 1 $pin_x $line_y
        } else {
            hwire metal2 $drop_x $pin_x $line_y 0.4
        }
        rect metal2 $px0 $py0 $px1 [expr {$line_y + 0.2}]
    }

    # Take iref from the bias to the right edge on metal4
    lassign [port_box bias/iref] x0 y0 x1 y1
    set iref_x [expr {$x1 - 1.0}]
    set iref_y [expr {($y0 + $y1) / 2.0}]
    stack $iref_x $iref_y 1 4
    rect metal4 [expr {$iref_x - 0.2}] [expr {$iref_y - 0.2}] $right_edge [expr {$iref_y + 0.2}]
    set port_shape(iref) [list metal4 [expr {$right_edge - 0.4}] [expr {$iref_y - 0.2}] $right_edge [expr {$iref_y + 0.2}]]

    # Tie the vcm units' bottom plates to vss: the first column to the left bus, the last two to the bias
    set vss_x 0.5
    foreach y [list $row_b $row_t] {
        hwire metal3 $vss_x [expr {$cx(0) - 7.5}] $y 1.0
        rect metal3 [expr {$cx(4) + 7.5}] [expr {$y - 1.0}] [expr {$cx(5) - 7.5}] [expr {$y + 1.0}]
    }
    rect metal3 [expr {$cx(5) - 8.05}] [expr {$row_b + 8.5}] [expr {$cx(5) + 8.05}] [expr {$row_t - 8.5}]
    lassign [port_box bias/vss] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    set tab_x [expr {$cx(5) + 8.9}]
    rect metal3 [expr {$cx(5) + 7.5}] [expr {$y - 0.4}] [expr {$tab_x + 0.4}] [expr {$y + 0.4}]
    via 2 $tab_x $y
    rect metal2 $tab_x $y0 $x0 $y1

    puts "keastep: wiring the phases"

    # Set a column beside the drivers and a line above the switches for every phase net
    set nets {phi1e_n phi1e_p phi2_n phi2_p phi1_n phi1_p bias_enb bias_en phi1b_n phi1b_p phi2b_n phi2b_p phij_n phij_p}
    set index 0
    foreach net $nets {
        set column($net) [expr {$drive_right + 1.5 + $index * 0.9}]
        set line($net) [expr {$row_top + 1.45 + $index * 0.8}]
        incr index
    }

    # Run each driver's outputs out to their columns and down to their lines
    foreach {driver on onb} {
        phi1e phi1e_n phi1e_p phi2 phi2_n phi2_p phi1 phi1_n phi1_p enable bias_en bias_enb
        phi1b phi1b_n phi1b_p phi2b phi2b_n phi2b_p phij phij_n phij_p
    } {
        foreach pin {on onb} net [list $on $onb] {
            lassign [port_box drive_$driver/$pin] x0 y0 x1 y1
            set y [expr {($y0 + $y1) / 2.0}]
            if {$x1 < $column($net)} {
                rect metal2 $x1 $y0 [expr {$column($net) + 0.2}] $y1
            } else {
                rect metal2 [expr {$column($net) - 0.2}] $y0 $x0 $y1
            }
            via 2 $column($net) $y
            vwire metal3 $column($net) $y $line($net) 0.4
            via 3 $column($net) $line($net)
            lappend reach($net) $column($net)
        }
    }

    # List each gap's drops as net and x, and the gate pins that each drop feeds
    # A pin is fed by a metal2 stub at the given height above the row, inside the pin's span.
    set gaps [list \
        [expr {$left(clamp_out) - 2.6}] bias_enb {clamp_out/on 2.0} \
        [expr {$left(clamp_out) - 1.4}] bias_en {clamp_out/onb 7.8} \
        [expr {$right(reset) + 1.3}] phi1e_n {reset/on 5.0 dummy/onb 20.0} \
        [expr {$right(reset) + 2.7}] phi1e_p {dummy/on 5.0 reset/onb 17.0} \
        [expr {$right(clamp_x) + 1.2}] bias_enb {clamp_x/on 2.0} \
        [expr {$right(clamp_x) + 2.3}] bias_en {clamp_x/onb 7.8} \
        [expr {$right(clamp_x) + 3.7}] phij_p {join/onb 17.0} \
        [expr {$right(clamp_x) + 4.8}] phij_n {join/on 5.0} \
        [expr {$right(clamp_p2) + 1.2}] bias_enb {clamp_p2/on 2.0} \
        [expr {$right(clamp_p2) + 2.3}] bias_en {clamp_p2/onb 7.8} \
        [expr {$right(clamp_p2) + 3.7}] phi2b_p {phi2b/onb 17.0} \
        [expr {$right(clamp_p2) + 4.8}] phi2b_n {phi2b/on 5.0} \
        [expr {$right(phi1b) + 1.2}] phi1b_n {phi1b/on 5.0} \
        [expr {$right(phi1b) + 2.3}] phi1b_p {phi1b/onb 17.0} \
        [expr {$right(phi1b) + 3.7}] phi1_p {phi1/onb 17.0} \
        [expr {$right(phi1b) + 4.8}] phi1_n {phi1/on 5.0} \
        [expr {$right(phi2) + 1.2}] phi2_n {phi2/on 5.0} \
        [expr {$right(phi2) + 2.3}] phi2_p {phi2/onb 17.0} \
        [expr {$right(phi2) + 3.7}] bias_en {clamp_p/onb 7.8} \
        [expr {$right(phi2) + 4.8}] bias_enb {clamp_p/on 2.0} \
    ]
    foreach {drop_x net pins} $gaps {
        set lowest $line($net)
        foreach {label stub} $pins {
            set stub_y [expr {$row_y + $stub}]
            set lowest [expr {min($lowest, $stub_y)}]
            lassign [port_box $label] x0 y0 x1 y1
            set pin_x [expr {($x0 + $x1) / 2.0}]
            via 2 $drop_x $stub_y
            hwire metal2 $drop_x $pin_x $stub_y 0.3
        }
        vwire metal3 $drop_x $lowest $line($net) 0.4
        via 3 $drop_x $line($net)
        lappend reach($net) $drop_x
    }

    # Take bias_en and bias_enb down the right side to the bias on metal4 lines over it
    set enable_y [expr {$bias_y + 28.1}]
    set index 0
    foreach {net pin} {bias_en en bias_enb enb} {
        set drop_x [expr {$row_right + 0.7 + $index * 0.9}]
        set low_y [expr {$enable_y + $index * 0.8}]
        lassign [port_box bias/$pin] x0 y0 x1 y1
        set pin_x [expr {($x0 + $x1) / 2.0}]
        if {$pin eq "enb"} {
            via 2 $pin_x [expr {($y0 + $y1) / 2.0}]
            vwire metal3 $pin_x [expr {($y0 + $y1) / 2.0}] $low_y 0.4
        } else {
            rect metal3 $x0 [expr {$y1 - 0.5}] $x1 [expr {$low_y + 0.2}]
        }
        via 3 $pin_x $low_y
        hwire metal4 $pin_x $drop_x $low_y 0.4
        via 3 $drop_x $low_y
        vwire metal3 $drop_x $low_y $line($net) 0.4
        via 3 $drop_x $line($net)
        lappend reach($net) $drop_x
        set right_drop($net) $drop_x
        incr index
    }

    # Take phij_n and phij_p down the right side to the vin2 gates and their clamp
    # The stubs come from the right, at heights where the pin that they pass is
    # not drawn, and each clamp stub runs clear of the clamp's metal2 buses.
    set right_drop(phij_n) [expr {$row_right + 0.7 + $index * 0.9}]
    incr index
    set right_drop(phij_p) [expr {$row_right + 0.7 + $index * 0.9}]
    set feed_pins(phij_p) [list \
        vin2_2/on [expr {$feed_y + 5.0}] \
        vin2_1/on [expr {$feed_y + $feed_pitch + 5.0}] \
        clamp_vin2/onb [expr {$clamp_y + 9.45}] \
    ]
    set feed_pins(phij_n) [list \
        vin2_2/onb [expr {$feed_y + 17.0}] \
        vin2_1/onb [expr {$feed_y + $feed_pitch + 17.0}] \
        clamp_vin2/on [expr {$clamp_y + 0.85}] \
    ]
    foreach net {phij_p phij_n} {
        set drop_x $right_drop($net)
        set lowest $line($net)
        foreach {label stub_y} $feed_pins($net) {
            lassign [port_box $label] x0 y0 x1 y1
            via 2 $drop_x $stub_y
            hwire metal2 $drop_x [expr {($x0 + $x1) / 2.0}] $stub_y 0.3
            set lowest [expr {min($lowest, $stub_y)}]
        }
        vwire metal3 $drop_x $lowest $line($net) 0.4
        via 3 $drop_x $line($net)
        lappend reach($net) $drop_x
    }

    # Draw the lines, each from its column to its farthest drop
    foreach net $nets {
        hwire metal4 [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)] $line($net) 0.4
    }

    # Shield the switches from the lines with a vdda strip under them
    set shield_y [expr {$row_top + 0.6}]
    rect metal4 [expr {$left(clamp_out) - 4.0}] [expr {$shield_y - 0.3}] [expr {$row_right + 0.3}] [expr {$shield_y + 0.3}]

    puts "keastep: wiring the supplies"

    # Set the vertical buses: vss at the left edge, dvdd beside it, vdda at the right edge
    set dvdd_x 2.2
    set strap_x [expr {$right_edge - 2.5}]
    set vdda_x [expr {$right_edge - 0.5}]

    # Join the switches' vdda rails along the top of the row, clamps included
    lassign [port_box reset/vdda] x0 vdda_y0 x1 vdda_y1
    set rail_vdda [expr {($vdda_y0 + $vdda_y1) / 2.0}]
    rect metal1 [expr {$left(clamp_out) + 0.3}] $vdda_y0 $vdda_x $vdda_y1
    foreach clamp {clamp_out clamp_x clamp_p2 clamp_p} {
        lassign [port_box $clamp/vdda] x0 y0 x1 y1
        set middle [expr {($x0 + $x1) / 2.0}]
        rect metal1 [expr {$middle - 0.25}] $y0 [expr {$middle + 0.25}] $vdda_y1
    }

    # Tie the shield to the vdda rail between the gaps
    foreach cell {reset dummy join phi2b phi1b phi1 phi2} {
        stack [expr {$left($cell) + 6.0}] $shield_y 1 4
        rect metal1 [expr {$left($cell) + 5.8}] $vdda_y0 [expr {$left($cell) + 6.2}] $shield_y
    }

    # Join the switches' vss rails along the bottom of the row
    lassign [port_box reset/vss] x0 vss_y0 x1 vss_y1
    set rail_vss [expr {($vss_y0 + $vss_y1) / 2.0}]
    rect metal1 $vss_x $vss_y0 $strap_x $vss_y1

    # Draw the vdda bus up to the top edge and tie the OTA, the bias and the switch row to it
    rect metal3 [expr {$vdda_x - 0.5}] 15.0 [expr {$vdda_x + 0.5}] $top_edge
    lassign [port_box ota/vdda] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    hwire metal1 $x0 $vdda_x $y 0.6
    stack $vdda_x $y 1 3
    lassign [port_box bias/vdda] x0 y0 x1 y1
    rect metal2 $x1 $y0 $vdda_x $y1
    via 2 $vdda_x [expr {($y0 + $y1) / 2.0}]
    stack $vdda_x $rail_vdda 1 3

    # Draw the right vss strap from the foot of the vin2 column to the switch row
    lassign [port_box vin2_2/vss] x0 y0 x1 y1
    vwire metal3 $strap_x [expr {($y0 + $y1) / 2.0}] $rail_vss 1.0
    lassign [port_box bias/vss] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    rect metal2 $x1 $y0 $strap_x $y1
    via 2 $strap_x $y
    stack $strap_x $rail_vss 1 3

    # Tie the rails of the vin2 column to the vdda bus and the right vss strap
    foreach cell {vin2_2 vin2_1 clamp_vin2} {
        foreach pin {vdda vss} x [list $vdda_x $strap_x] {
            lassign [port_box $cell/$pin] x0 y0 x1 y1
            rect metal1 $x1 $y0 $x $y1
            stack $x [expr {($y0 + $y1) / 2.0}] 1 3
        }
    }

    # Draw the vss bus and tie the OTA's tail end and the switch row to it
    rect metal3 [expr {$vss_x - 0.5}] 1.0 [expr {$vss_x + 0.5}] $top_edge
    lassign [port_box ota/vss] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    hwire metal1 $vss_x $x1 $y 0.6
    stack $vss_x $y 1 3
    stack $vss_x $rail_vss 1 3

    puts "keastep: wiring the drivers"

    # Draw the dvdd bus and tie every driver's rails and input to its bus or its input line
    rect metal3 [expr {$dvdd_x - 0.5}] [expr {$drive_y - 2.0}] [expr {$dvdd_x + 0.5}] $top_edge
    set input_x 3.8
    foreach {driver input} {enable en phi1 phi1 phi2 phi2 phi1e phi1e} {
        foreach pin {vss dvdd} x [list $vss_x $dvdd_x] {
            lassign [port_box drive_$driver/$pin] x0 y0 x1 y1
            rect metal2 $x $y0 $x0 $y1
            via 2 $x [expr {($y0 + $y1) / 2.0}]
        }
        lassign [port_box drive_$driver/in] x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2.0}]
        rect metal2 [expr {$input_x - 0.2}] $y0 $x0 $y1
        via 2 $input_x $y
        rect metal3 [expr {$input_x - 0.2}] [expr {$y - 0.2}] [expr {$input_x + 0.2}] $top_edge
        set port_shape($input) [list metal3 [expr {$input_x - 0.2}] [expr {$top_edge - 0.4}] [expr {$input_x + 0.2}] $top_edge]
        set input_x [expr {$input_x + 1.0}]
    }

    # Draw a substrate tie ring round the drivers, on vss
    set ring_x0 [expr {$drive_x - 2.3}]
    set ring_x1 [expr {$small_right + 0.9}]
    set ring_y1 [expr {$drive_top + 1.8}]
    foreach {x0 y0 x1 y1} [list \
        $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + 0.53}] \
        $ring_x0 [expr {$ring_y1 - 0.53}] $ring_x1 $ring_y1 \
        $ring_x0 $ring_y0 [expr {$ring_x0 + 0.53}] $ring_y1 \
        [expr {$ring_x1 - 0.53}] $ring_y0 $ring_x1 $ring_y1 \
    ] {
        rect psd $x0 $y0 $x1 $y1
        rect li [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
        rect psc [expr {$x0 + 0.18}] [expr {$y0 + 0.18}] [expr {$x1 - 0.18}] [expr {$y1 - 0.18}]
        rect mcon [expr {$x0 + 0.18}] [expr {$y0 + 0.18}] [expr {$x1 - 0.18}] [expr {$y1 - 0.18}]
        rect metal1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    }
    set y [expr {$ring_y0 + 10.0}]
    hwire metal1 $vss_x [expr {$ring_x0 + 0.3}] $y 0.6
    stack $vss_x $y 1 3

    # Feed each small driver's dvdd from its neighbour's track, its vss from the ring, and raise its input
    # The input risers stand right of the ring and rise to the top edge, 2 um
    # apart, because each couples its edges into the next, which only the kit
    # buffer outside holds.
    set input_x [expr {$ring_x1 + 0.65}]
    foreach small {phi1b phi2b phij} driver {phi1e phi2 phi1} {
        lassign [port_box drive_$small/dvdd] x0 y0 x1 y1
        lassign [port_box drive_$driver/dvdd] dx0 dy0 dx1 dy1
        if {abs(($y0 + $y1) - ($dy0 + $dy1)) > 0.01} {
            error "the $small driver's dvdd track is not in line with the $driver driver's"
        }
        rect metal2 $dx1 $y0 $x0 $y1
        lassign [port_box drive_$small/vss] x0 y0 x1 y1
        set ring_x [expr {$ring_x1 - 0.265}]
        rect metal2 $x1 $y0 [expr {$ring_x + 0.2}] $y1
        via 1 $ring_x [expr {($y0 + $y1) / 2.0}]
        lassign [port_box drive_$small/in] x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2.0}]
        rect metal2 $x1 $y0 [expr {$input_x + 0.2}] $y1
        via 2 $input_x $y
        rect metal3 [expr {$input_x - 0.2}] [expr {$y - 0.2}] [expr {$input_x + 0.2}] $top_edge
        set port_shape($small) [list metal3 [expr {$input_x - 0.2}] [expr {$top_edge - 0.4}] [expr {$input_x + 0.2}] $top_edge]
        set input_x [expr {$input_x + 2.0}]
    }

    # Label the inner nets that benches probe, so they keep their names in any extraction
    foreach net $nets {
        set x [expr {$column($net) - 0.2}]
        tag $net metal4 [expr {$x - 0.4}] [expr {$line($net) - 0.2}] $x [expr {$line($net) + 0.2}]
    }
    tag x metal4 [expr {$join_x - 0.3}] [expr {$x_line_y - 0.2}] [expr {$join_x + 0.3}] [expr {$x_line_y + 0.2}]
    tag p metal2 [expr {$line_end(p) - 1.0}] [expr {$p_line_y - 0.2}] $line_end(p) [expr {$p_line_y + 0.2}]
    tag p2 metal2 [expr {$line_end(p2) - 1.0}] [expr {$p2_line_y - 0.2}] $line_end(p2) [expr {$p2_line_y + 0.2}]
    tag vin2 metal4 [expr {$riser(vin2) - 1.0}] [expr {$vin2_line_y - 0.2}] $riser(vin2) [expr {$vin2_line_y + 0.2}]
    foreach {net offset line_y} $bias_lines {
        lassign [port_box bias/$net] x0 y0 x1 y1
        tag $net metal2 [expr {$x0 - 0.5}] $y0 $x0 $y1
    }

    puts "keastep: drawing the supply straps"

    # Stack the supply straps on metal5 down from the top edge, each across the whole width
    # Every supply bus runs on metal3 to the top edge, so each strap crosses its
    # own bus and takes a via stack there, pulled in to keep its pads inside.
    # The straps stay over the drivers, away from the phase lines and from x,
    # p and out in the switch row. Each port label covers its whole strap,
    # because Magic's LEF pin stops at the first via under a smaller label.
    global keastep_straps strap_gap
    array set bus_x [list vss $vss_x dvdd $dvdd_x vdda $vdda_x]
    set top $top_edge
    foreach {net strap_width} $keastep_straps {
        set bottom [expr {$top - $strap_width}]
        if {$bottom < $drive_y} {
            error "the $net strap reaches below the drivers"
        }
        rect metal5 0 $bottom $right_edge $top
        set y [expr {($bottom + $top) / 2.0}]
        set x [expr {min(max($bus_x($net), 0.8), $right_edge - 0.8)}]
        hwire metal3 $bus_x($net) $x $y 0.4
        stack $x $y 3 5
        set port_shape($net) [list metal5 0 $bottom $right_edge $top]
        puts [format "keastep: %s strap on metal5 from y %.2f to %.2f" $net $bottom $top]
        set top [expr {$bottom - $strap_gap}]
    }

    puts "keastep: making the ports"

    # Make the ports in the schematic's order, each with its LEF direction and use
    global keastep_ports
    set names {}
    foreach {net class use} $keastep_ports {
        if {![info exists port_shape($net)]} {
            error "port $net is listed but not drawn"
        }
        pin $net {*}$port_shape($net)
        port $net class $class
        port $net use $use
        lappend names $net
    }
    foreach net [array names port_shape] {
        if {$net ni $names} {
            error "port $net is drawn but has no direction or use"
        }
    }
    puts [format "== keastep: %.2f by %.2f um, %.0f um²" $right_edge $top_edge [expr {$right_edge * $top_edge}]]
}
