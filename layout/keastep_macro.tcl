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

# Draw a MIM capacitor with its bottom plate's lower left corner at x y
# Flipped, the bottom plate's contact strip is on the left and the top plate on the right.
proc mim {name x y flipped} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 22.21 l 22.21
    select cell $name
    if {$flipped} {
        sideways
    }
    move to [q $x]um [q $y]um
    select clear
}

# Return the left and right edges of a MIM's top plate and of its strip
proc mim_top {x flipped} {
    if {$flipped} {
        return [list [expr {$x + 1.855}] [expr {$x + 23.675}]]
    }
    return [list [expr {$x + 0.395}] [expr {$x + 22.215}]]
}

proc mim_strip {x flipped} {
    if {$flipped} {
        return [list [expr {$x + 0.02}] [expr {$x + 0.5}]]
    }
    return [list [expr {$x + 23.57}] [expr {$x + 24.05}]]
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

    # Set the capacitor row, left to right: vcm, Cf, Cs, vcm, vcm
    # Cf and Cs face each other with their top plates, so x sits between
    # them, and each has a vcm capacitor on the far side of its strip.
    set caps_x 8.0
    set caps_y 40.0
    set cap_pitch 25.57
    set index 0
    foreach {name flipped} {cvcm1 0 cf 1 cs 0 cvcm2 1 cvcm3 0} {
        set cap_x($name) [expr {$caps_x + $index * $cap_pitch}]
        mim $name $cap_x($name) $caps_y $flipped
        lassign [mim_top $cap_x($name) $flipped] top_left($name) top_right($name)
        lassign [mim_strip $cap_x($name) $flipped] strip_left($name) strip_right($name)
        incr index
    }
    set plate_bottom [expr {$caps_y + 0.395}]
    set plate_top [expr {$caps_y + 22.215}]
    set caps_top [expr {$caps_y + 22.61}]
    set join [expr {$cap_x(cs) - 0.75}]

    # Place the OTA on its side below the capacitors, inn under the join of Cf and Cs
    set ota_y 9.0
    place keastep_ota ota 90 0 $ota_y
    set ota_x [expr {$join - [port_x ota/inn]}]
    select cell ota
    move to [q $ota_x]um [q $ota_y]um
    select clear
    set ota_top [expr {$ota_y + 24.0}]

    # Place the switches above the capacitors, with each signal side over its plate
    # Gate sides face gate sides and signal sides face signal sides, so the
    # phase lines come down only between gate sides.
    set row_y 72.0
    set width(keastep_tgate) 13.36
    set width(keastep_tgate_dummy) 10.48
    set width(keastep_tgate_clamp) 9.52
    set left(reset) [expr {$strip_left(cf) - 0.2}]
    set left(clamp_out) [expr {$left(reset) - 1.5 - $width(keastep_tgate_clamp)}]
    set left(dummy) [expr {$left(reset) + $width(keastep_tgate) + 4.0}]
    set left(clamp_x) [expr {$left(dummy) + $width(keastep_tgate_dummy) + 1.5}]
    set left(clamp_p) [expr {$left(clamp_x) + $width(keastep_tgate_clamp) + 4.0}]
    set left(phi2) [expr {$left(clamp_p) + $width(keastep_tgate_clamp) + 1.5}]
    set left(phi1) [expr {$left(phi2) + $width(keastep_tgate) + 6.0}]
    foreach {name cell orientation} {
        clamp_out keastep_tgate_clamp 0
        reset     keastep_tgate       h
        dummy     keastep_tgate_dummy 0
        clamp_x   keastep_tgate_clamp h
        clamp_p   keastep_tgate_clamp 0
        phi2      keastep_tgate       h
        phi1      keastep_tgate       0
    } {
        place $cell $name $orientation $left($name) $row_y
    }
    set row_top [expr {$row_y + 25.43}]
    set row_right [expr {$left(phi1) + $width(keastep_tgate)}]

    # Place the bias upside down beside the last vcm capacitor, its tracks towards the OTA
    set bias_x [expr {$cap_x(cvcm3) + 24.07 + 4.65}]
    set bias_y 35.0
    place keastep_bias bias 180 $bias_x $bias_y

    # Place the drivers above the switches, inputs on the left and outputs on the right
    set drive_x 12.0
    set drive_y 108.0
    set y $drive_y
    foreach name {phi1e phi2 phi1 enable} {
        lassign [place keastep_driver drive_$name 0 $drive_x $y] x0 y0 x1 y1
        set drive_right $x1
        set y [expr {$y1 + 1.0}]
    }
    set drive_top [expr {$y - 1.0}]
    set right_edge 174.0
    set top_edge [expr {$drive_top + 3.5}]

    puts "keastep: wiring x"

    # Join the top plates of Cf and Cs over the gap between them
    rect metal4 [expr {$top_right(cf) - 0.5}] $plate_bottom [expr {$top_left(cs) + 0.5}] $plate_top

    # Bring x down to inn on metal4, metal3 and metal2
    lassign [port_box ota/inn] x0 y0 x1 y1
    set x_via_y [expr {$ota_top + 4.5}]
    rect metal2 $x0 $y0 $x1 [expr {$x_via_y + 0.2}]
    stack $join $x_via_y 2 4
    rect metal4 [expr {$join - 0.3}] [expr {$x_via_y - 0.2}] [expr {$join + 0.3}] [expr {$plate_bottom + 0.5}]

    # Couple x to p under Cs by as much as the reset gate and the wiring couple x to out
    # Cxo is wiring and does not follow the MIM, so trimming Cf would hold the
    # gain only at one capacitance corner. This replica (metal4 on x over
    # metal3 on p) adds the same wiring to Cs, and make extract prints both.
    set replica_height 5.75
    set replica_y [expr {$caps_y - $replica_height}]
    rect metal3 $cap_x(cs) $replica_y [expr {$cap_x(cs) + 24.0}] [expr {$caps_y + 0.2}]
    rect metal4 [expr {$join + 0.3}] $replica_y [expr {$strip_left(cs) - 0.5}] [expr {$plate_bottom + 0.4}]

    # Drop the switches' x terminals onto the plates
    set x_tab_y [expr {$caps_top + 3.0}]
    foreach label {reset/a dummy/a dummy/b clamp_x/a} {
        lassign [port_box $label] x0 y0 x1 y1
        set middle [expr {($x0 + $x1) / 2.0}]
        rect metal3 $x0 [expr {$x_tab_y - 0.2}] $x1 $y0
        via 3 $middle $x_tab_y
        rect metal4 [expr {$middle - 0.2}] [expr {$plate_top - 0.3}] [expr {$middle + 0.2}] [expr {$x_tab_y + 0.2}]
    }

    puts "keastep: wiring out and p"

    # Join the out terminals of the reset gate and its clamp to the strip of Cf
    set out_tab_y [expr {$caps_top + 5.0}]
    foreach label {reset/b clamp_out/a} {
        lassign [port_box $label] x0 y0 x1 y1
        set middle [expr {($x0 + $x1) / 2.0}]
        rect metal3 $x0 [expr {$out_tab_y - 0.2}] $x1 $y0
        via 3 $middle $out_tab_y
        lappend out_ends $middle
    }
    hwire metal4 [lindex $out_ends 0] [lindex $out_ends 1] $out_tab_y 0.4
    rect metal4 $strip_left(cf) [expr {$caps_y + 22.0}] $strip_right(cf) [expr {$out_tab_y + 0.2}]

    # Take out from the OTA down to the port, and round the OTA's tail end up to the strip of Cf
    set out_x [expr {($strip_left(cf) + $strip_right(cf)) / 2.0}]
    set wrap_x [expr {$ota_x - 2.1}]
    set wrap_y 2.5
    lassign [port_box ota/out] x0 y0 x1 y1
    set ota_out [expr {($x0 + $x1) / 2.0}]
    rect metal2 $x0 0 $x1 $y1
    via 2 $ota_out $wrap_y
    hwire metal3 $wrap_x $ota_out $wrap_y 0.4
    vwire metal3 $wrap_x $wrap_y [expr {$ota_top + 5.0}] 0.4
    via 3 $wrap_x [expr {$ota_top + 5.0}]
    hwire metal4 $wrap_x $out_x [expr {$ota_top + 5.0}] 0.4
    vwire metal4 $out_x [expr {$ota_top + 5.0}] [expr {$caps_y + 0.3}] 0.48
    set port_shape(out) [list metal2 $x0 0 $x1 0.4]

    # Join the p terminals of the sampling, hold and clamp gates to the strip of Cs
    set p_tab_y [expr {$caps_top + 4.0}]
    set p_ends [list [expr {($strip_left(cs) + $strip_right(cs)) / 2.0}]]
    foreach label {clamp_p/a phi2/a phi1/a} {
        lassign [port_box $label] x0 y0 x1 y1
        set middle [expr {($x0 + $x1) / 2.0}]
        rect metal3 $x0 [expr {$p_tab_y - 0.2}] $x1 $y0
        via 3 $middle $p_tab_y
        lappend p_ends $middle
    }
    hwire metal4 [tcl::mathfunc::min {*}$p_ends] [tcl::mathfunc::max {*}$p_ends] $p_tab_y 0.4
    rect metal4 $strip_left(cs) [expr {$caps_y + 22.0}] $strip_right(cs) [expr {$p_tab_y + 0.2}]

    puts "keastep: wiring vcm and vin"

    # Take vcm from the OTA's inp down to the port and up on metal5 between the last two capacitors
    set vcm_x [expr {$cap_x(cvcm3) - 0.75}]
    set vcm_low 5.5
    set vcm_bus_y 88.0
    lassign [port_box ota/inp] x0 y0 x1 y1
    rect metal2 $x0 [expr {$vcm_low - 0.2}] $x1 $y1
    hwire metal2 [expr {($x0 + $x1) / 2.0}] $vcm_x $vcm_low 0.4
    rect metal2 [expr {$vcm_x - 0.2}] 0 [expr {$vcm_x + 0.2}] $vcm_low
    set port_shape(vcm) [list metal2 [expr {$vcm_x - 0.2}] 0 [expr {$vcm_x + 0.2}] 0.4]
    stack $vcm_x $vcm_low 2 5
    vwire metal5 $vcm_x $vcm_low $vcm_bus_y 1.6

    # Join the top plates of the last two capacitors and tie them to the metal5 line
    rect metal4 [expr {$top_right(cvcm2) - 0.5}] [expr {$plate_bottom + 4.0}] [expr {$top_left(cvcm3) + 0.5}] [expr {$plate_top - 4.0}]
    via4 $vcm_x [expr {$caps_y + 11.3}]

    # Tie the first capacitor's top plate up to the vcm line on a metal4 tab
    set tab_x [expr {$cap_x(cvcm1) + 7.0}]
    set tab_y [expr {$caps_top + 3.0}]
    rect metal4 [expr {$tab_x - 0.59}] [expr {$plate_top - 0.5}] [expr {$tab_x + 0.59}] [expr {$tab_y + 0.59}]
    via4 $tab_x $tab_y
    vwire metal5 $tab_x $tab_y $vcm_bus_y 1.6
    hwire metal5 $tab_x $vcm_x $vcm_bus_y 1.6

    # Raise the switches' vcm terminals to the vcm line
    foreach label {clamp_out/b clamp_x/b clamp_p/b phi2/b} {
        lassign [port_box $label] x0 y0 x1 y1
        set middle [expr {($x0 + $x1) / 2.0}]
        rect metal3 $x0 $y0 $x1 [expr {max($y1, $vcm_bus_y + 0.2)}]
        stack $middle $vcm_bus_y 3 5
    }

    # Take vin from the sampling gate to the right edge on metal4
    set vin_y 90.0
    lassign [port_box phi1/b] x0 y0 x1 y1
    via 3 [expr {($x0 + $x1) / 2.0}] $vin_y
    rect metal4 [expr {($x0 + $x1) / 2.0 - 0.2}] [expr {$vin_y - 0.2}] $right_edge [expr {$vin_y + 0.2}]
    set port_shape(vin) [list metal4 [expr {$right_edge - 0.4}] [expr {$vin_y - 0.2}] $right_edge [expr {$vin_y + 0.2}]]

    puts "keastep: wiring the bias"

    # Drop vtail, vcasn and vcasp from the bias's tracks to the OTA's pins
    # vtail crosses under the x stub on metal1, and the other two reach their pins on metal2.
    set bias_lines {vtail 2.0 36.5 vcasn 1.0 35.0 vcasp 0.0 35.0}
    foreach {net offset line_y} $bias_lines {
        lassign [port_box bias/$net] x0 y0 x1 y1
        set track_y [expr {($y0 + $y1) / 2.0}]
        lassign [port_box ota/$net] px0 py0 px1 py1
        set pin_x [expr {($px0 + $px1) / 2.0}]
        if {$net eq "vcasp"} {
            set drop_x $pin_x
        } else {
            set drop_x [expr {$bias_x - 1.5 - $offset}]
        }
        rect metal2 [expr {$drop_x - 0.2}] $y0 $x0 $y1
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

    puts "keastep: wiring the phases"

    # Set a column beside the drivers and a line above the switches for every phase net
    # bias_enb and bias_en go on down to the bias, so their columns stand over its enb pin.
    set nets {phi1e_n phi1e_p phi2_n phi2_p phi1_n phi1_p bias_enb bias_en}
    lassign [port_box bias/enb] enb_x0 enb_y0 enb_x1 enb_y1
    set index 0
    foreach net $nets {
        if {$index < 6} {
            set column($net) [expr {$drive_right + 1.5 + $index * 0.9}]
        } else {
            set column($net) [expr {$enb_x0 + 0.4 + ($index - 6) * 0.9}]
        }
        set line($net) [expr {$row_top + 1.45 + $index * 0.8}]
        incr index
    }

    # Run each driver's outputs out to their columns and down to their lines
    foreach {driver on onb} {phi1e phi1e_n phi1e_p phi2 phi2_n phi2_p phi1 phi1_n phi1_p enable bias_en bias_enb} {
        foreach pin {on onb} net [list $on $onb] {
            lassign [port_box drive_$driver/$pin] x0 y0 x1 y1
            set y [expr {($y0 + $y1) / 2.0}]
            rect metal2 $x1 $y0 [expr {$column($net) + 0.2}] $y1
            via 2 $column($net) $y
            vwire metal3 $column($net) $y $line($net) 0.4
            via 3 $column($net) $line($net)
        }
    }

    # List each gap's drops as net and x, and the gate pins that each drop feeds
    # A pin is fed by a metal2 stub at the given height, inside the pin's span.
    set gaps [list \
        [expr {$left(clamp_out) - 2.6}] {bias_enb} {clamp_out/on 74.0} \
        [expr {$left(clamp_out) - 1.4}] {bias_en} {clamp_out/onb 79.8} \
        [expr {$left(dummy) - 2.7}] {phi1e_n} {reset/on 77.0 dummy/onb 92.0} \
        [expr {$left(dummy) - 1.3}] {phi1e_p} {dummy/on 77.0 reset/onb 89.0} \
        [expr {$left(clamp_p) - 2.7}] {bias_enb} {clamp_x/on 74.0 clamp_p/on 74.0} \
        [expr {$left(clamp_p) - 1.3}] {bias_en} {clamp_x/onb 79.8 clamp_p/onb 79.8} \
        [expr {$left(phi1) - 4.8}] {phi2_n} {phi2/on 77.0} \
        [expr {$left(phi1) - 3.7}] {phi2_p} {phi2/onb 89.0} \
        [expr {$left(phi1) - 2.3}] {phi1_p} {phi1/onb 89.0} \
        [expr {$left(phi1) - 1.2}] {phi1_n} {phi1/on 77.0} \
    ]
    foreach {drop_x net pins} $gaps {
        set lowest $line($net)
        foreach {label stub_y} $pins {
            set lowest [expr {min($lowest, $stub_y)}]
            lassign [port_box $label] x0 y0 x1 y1
            set pin_x [expr {($x0 + $x1) / 2.0}]
            via 2 $drop_x $stub_y
            hwire metal2 $drop_x $pin_x $stub_y 0.3
        }
        vwire metal3 $drop_x $lowest $line($net) 0.4
        via 3 $drop_x $line($net)
        lappend reach($net) $drop_x $column($net)
    }

    # Draw the lines, each from its column to its farthest drop
    foreach net $nets {
        hwire metal4 [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)] $line($net) 0.4
    }

    # Shield the switches from the lines with a vdda strip under them
    set shield_y [expr {$row_top + 0.6}]
    rect metal4 [expr {$left(clamp_out) - 4.0}] [expr {$shield_y - 0.3}] [expr {$row_right + 2.0}] [expr {$shield_y + 0.3}]

    # Take bias_en and bias_enb on down to the bias
    set enable_y [expr {$caps_top + 2.0}]
    vwire metal3 $column(bias_enb) $enable_y $line(bias_enb) 0.4
    via 2 $column(bias_enb) $enable_y
    rect metal2 [expr {$column(bias_enb) - 0.2}] $enb_y0 [expr {$column(bias_enb) + 0.2}] $enable_y
    lassign [port_box bias/en] x0 y0 x1 y1
    vwire metal3 $column(bias_en) $enable_y $line(bias_en) 0.4
    via 3 $column(bias_en) $enable_y
    hwire metal4 $column(bias_en) [expr {($x0 + $x1) / 2.0}] $enable_y 0.4
    via 3 [expr {($x0 + $x1) / 2.0}] $enable_y
    rect metal3 $x0 [expr {$y1 - 0.5}] $x1 [expr {$enable_y + 0.2}]

    puts "keastep: wiring the supplies"

    # Set the vertical buses: vss at the left edge, dvdd beside it, vdda at the right edge
    set vss_x 0.5
    set dvdd_x 2.2
    set strap_x [expr {$right_edge - 2.5}]
    set vdda_x [expr {$right_edge - 0.5}]

    # Join the switches' vdda rails along the top of the row, clamps included
    lassign [port_box reset/vdda] x0 vdda_y0 x1 vdda_y1
    set rail_vdda [expr {($vdda_y0 + $vdda_y1) / 2.0}]
    rect metal1 [expr {$left(clamp_out) + 0.3}] $vdda_y0 $vdda_x $vdda_y1
    foreach clamp {clamp_out clamp_x clamp_p} {
        lassign [port_box $clamp/vdda] x0 y0 x1 y1
        set middle [expr {($x0 + $x1) / 2.0}]
        rect metal1 [expr {$middle - 0.25}] $y0 [expr {$middle + 0.25}] $vdda_y1
    }

    # Tie the shield to the vdda rail between the gaps
    foreach cell {reset dummy phi2 phi1} {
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

    # Draw the right vss strap from the bias to the switch row, and tie the last capacitors to the bias
    lassign [port_box bias/vss] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    vwire metal3 $strap_x $y $rail_vss 1.0
    rect metal2 $x1 $y0 $strap_x $y1
    via 2 $strap_x $y
    stack $strap_x $rail_vss 1 3
    rect metal2 [expr {$cap_x(cvcm3) + 22.8}] $y0 $x0 $y1
    via 2 [expr {$cap_x(cvcm3) + 23.0}] $y
    rect metal3 [expr {$cap_x(cvcm2) + 23.7}] [expr {$caps_y + 1.0}] [expr {$cap_x(cvcm3) + 0.4}] [expr {$caps_y + 3.0}]

    # Draw the vss bus and tie the OTA's tail end, the first capacitor and the switch row to it
    rect metal3 [expr {$vss_x - 0.5}] 1.0 [expr {$vss_x + 0.5}] $top_edge
    lassign [port_box ota/vss] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    hwire metal1 $vss_x $x1 $y 0.6
    stack $vss_x $y 1 3
    hwire metal3 $vss_x [expr {$cap_x(cvcm1) + 0.5}] [expr {$caps_y + 11.3}] 1.0
    stack $vss_x $rail_vss 1 3

    puts "keastep: wiring the drivers"

    # Draw the dvdd bus and tie every driver's rails and input to its bus or its input line
    rect metal3 [expr {$dvdd_x - 0.5}] 106.0 [expr {$dvdd_x + 0.5}] $top_edge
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
    set ring_y0 [expr {$row_top + 8.6}]
    set ring_x1 [expr {$column(bias_en) + 1.6}]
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

    # Label the inner nets that benches probe, so they keep their names in any extraction
    foreach net $nets {
        set x [expr {$column($net) - 0.2}]
        tag $net metal4 [expr {$x - 0.4}] [expr {$line($net) - 0.2}] $x [expr {$line($net) + 0.2}]
    }
    tag x metal4 [expr {$join - 0.3}] [expr {$plate_bottom + 1.0}] [expr {$join + 0.3}] [expr {$plate_bottom + 2.0}]
    tag p metal4 [expr {$strip_right(cs) + 1.0}] [expr {$p_tab_y - 0.2}] [expr {$strip_right(cs) + 2.0}] [expr {$p_tab_y + 0.2}]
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
}
