# Keastep core layout

# Place the outputs under build, whatever folder Magic starts in
set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build mag] [file join $root build gds]
cd [file join $root build mag]
foreach old [glob -nocomplain *.mag *.ext] { file delete $old }
units microns
snap internal

# Round a coordinate to the 5 nm grid
proc q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

proc pin {net layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
    port make
}

proc tag {net layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
}

# Draw a via with its landing pads
proc via {level x y} {
    switch $level {
        1 { set cut 0.13; set pad 0.16; set lower metal1; set upper metal2 }
        2 { set cut 0.14; set pad 0.19; set lower metal2; set upper metal3 }
        3 { set cut 0.16; set pad 0.20; set lower metal3; set upper metal4 }
    }
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Draw a horizontal metal2 bus of 0.4 um
proc bus {x0 x1 y} {
    rect metal2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}

# Draw a vertical metal3 riser of 0.4 um between two via2
proc riser {x y0 y1} {
    rect metal3 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
    via 2 $x $y0
    via 2 $x $y1
}

# Place a kit transistor with its guard ring centred on x y
proc device {kind name x y w l nf args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf $nf {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [q [expr {$x - ($x1 - $x0) / 2.0}]]um [q [expr {$y - ($y1 - $y0) / 2.0}]]um
    select clear
}

# Return the centre of source or drain strip k
proc strip {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# Return the half height of a guard ring with gate contacts at both ends
proc ring {kind w} {
    return [expr {$w / 2.0 + ($kind eq "nfet" ? 0.87 : 0.915)}]
}

# Tie the contacted side of a row of guard rings with metal1, reach extra beyond it
proc tie {kind y w side x0 x1 {extra 0.0}} {
    set edge [ring $kind $w]
    if {$side eq "top"} {
        rect metal1 $x0 [expr {$y + $edge - 0.2}] $x1 [expr {$y + $edge + 0.03 + $extra}]
    } else {
        rect metal1 $x0 [expr {$y - $edge - 0.03 - $extra}] $x1 [expr {$y - $edge + 0.2}]
    }
}

# Join the gate contacts at one end of a device and drop a via1 at xv
# The kit's gate contacts sit 0.16 um (nfet) or 0.205 um (pfet) beyond the diffusion.
proc gate {kind x y w l nf side xv} {
    set edge [expr {$w / 2.0 + ($kind eq "nfet" ? 0.16 : 0.205)}]
    if {$side eq "top"} {
        set y0 [expr {$y + $edge}]
    } else {
        set y0 [expr {$y - $edge - 0.32}]
    }
    rect metal1 [strip $x $l $nf 0] $y0 [strip $x $l $nf $nf] [expr {$y0 + 0.32}]
    via 1 $xv [expr {$y0 + 0.16}]
    return [expr {$y0 + 0.16}]
}

proc draw_keastep_ota {} {
    load keastep_ota
    box 0um 0um 0um 0um

    # Set the row centres, bottom to top
    set y0 0.0
    set y1 21.0
    set y2 40.0
    set y3 62.8
    set y4 86.0
    set y5 101.85

    # Draw the tail M0 with its sources on vss
    device nfet m0 0 $y0 20 0.5 8 viagb 100
    tie nfet $y0 20 bottom -3.0 3.0 1.1
    bus -10.25 10.25 -6.0
    bus -3.4 3.4 4.0
    for {set k 0} {$k <= 8} {incr k} {
        via 1 [strip 0 0.5 8 $k] [expr {$k % 2 ? 4.0 : -6.0}]
    }
    set vtail_y [gate nfet 0 $y0 20 0.5 8 top -2.8]
    bus -12.0 -2.5 $vtail_y

    # Draw the input pair, ABBA over BAAB, with dummies at the row ends
    set columns {-7.5 -4.5 -1.5 1.5 4.5 7.5}
    set rows [list $y1 {dummy a b b a dummy} $y2 {dummy b a a b dummy}]
    set unit 0
    foreach {y pattern} $rows {
        tie nfet $y 16 bottom -10.25 10.25
        bus -5.3 5.3 [expr {$y - 4.0}]
        bus -5.3 5.3 $y
        bus -5.3 5.3 [expr {$y + 4.0}]
        foreach x $columns side $pattern {
            incr unit
            device nfet u$unit $x $y 16 1 1 viagb 100
            set outer [expr {$x < 0 ? $x - 0.645 : $x + 0.645}]
            set inner [expr {$x < 0 ? $x + 0.645 : $x - 0.645}]
            switch $side {
                dummy {
                    # Short the dummy's gate, source and drain to its tied ring
                    rect metal1 [expr {$x - 0.76}] [expr {$y - [ring nfet 16] + 0.1}] \
                        [expr {$x + 0.76}] [expr {$y + 8.39}]
                }
                a {
                    via 1 $outer [expr {$y - 4.0}]
                    via 1 $inner $y
                    set inp_y($y) [gate nfet $x $y 16 1 1 top $x]
                }
                b {
                    via 1 $outer [expr {$y - 4.0}]
                    via 1 $inner [expr {$y + 4.0}]
                    set inn_y($y) [gate nfet $x $y 16 1 1 bottom $x]
                }
            }
        }
    }
    bus -4.9 12.0 $inp_y($y1)
    bus -12.0 1.9 $inn_y($y1)
    bus -1.9 6.7 $inp_y($y2)
    bus -6.7 4.9 $inn_y($y2)

    # Join the tail and the pair rows
    riser 0 4.0 [expr {$y1 - 4.0}]
    riser 0 [expr {$y1 - 4.0}] [expr {$y2 - 4.0}]
    riser -3.0 $y1 $y2
    riser 3.0 [expr {$y1 + 4.0}] [expr {$y2 + 4.0}]
    riser -6.3 $inn_y($y1) $inn_y($y2)
    riser 6.3 $inp_y($y1) $inp_y($y2)

    # Draw the NMOS cascodes M3 and M4 as a mirror pair
    tie nfet $y3 24 bottom -10.25 10.25
    foreach name {m3 m4} x {-3.7 3.7} {
        device nfet $name $x $y3 24 1 4 viagb 100
        bus [expr {$x - 2.8}] [expr {$x + 2.8}] [expr {$y3 - 6.0}]
        bus [expr {$x - 1.5}] [expr {$x + 1.5}] [expr {$y3 + 6.0}]
        for {set k 0} {$k <= 4} {incr k} {
            via 1 [strip $x 1 4 $k] [expr {$k % 2 ? $y3 + 6.0 : $y3 - 6.0}]
        }
        set vcasn_y [gate nfet $x $y3 24 1 4 top $x]
    }
    bus -12.0 4.0 $vcasn_y
    riser -3.0 $y2 [expr {$y3 - 6.0}]
    riser 3.0 [expr {$y2 + 4.0}] [expr {$y3 - 6.0}]

    # Draw the PMOS cascodes M5 and M6 as a mirror pair
    tie pfet $y4 14 top -10.25 10.25
    foreach name {m5 m6} x {-3.0 3.0} {
        device pfet $name $x $y4 14 0.5 4 viagt 100
        bus [expr {$x - 1.0}] [expr {$x + 1.0}] [expr {$y4 - 3.0}]
        bus [expr {$x - 1.8}] [expr {$x + 1.8}] [expr {$y4 + 3.0}]
        for {set k 0} {$k <= 4} {incr k} {
            via 1 [strip $x 0.5 4 $k] [expr {$k % 2 ? $y4 - 3.0 : $y4 + 3.0}]
        }
        set vcasp_y [gate pfet $x $y4 14 0.5 4 top $x]
    }
    bus -12.0 3.3 $vcasp_y
    bus 3.0 12.0 [expr {$y4 - 3.0}]
    riser -3.0 [expr {$y3 + 6.0}] [expr {$y4 - 3.0}]
    riser 3.0 [expr {$y3 + 6.0}] [expr {$y4 - 3.0}]

    # Interleave the mirror units of M7 and M8 about one centroid
    set columns {-8.75 -6.25 -3.75 -1.25 1.25 3.75 6.25 8.75}
    set pattern {m7 m8 m8 m7 m7 m8 m8 m7}
    bus -8.6 8.6 [expr {$y5 - 2.0}]
    bus -6.1 6.1 [expr {$y5 + 1.0}]
    bus -10.25 10.25 [expr {$y5 + 4.0}]
    foreach x $columns side $pattern {
        incr unit
        device pfet u$unit $x $y5 12 0.5 1 viagt 100
        set outer [expr {$x < 0 ? $x - 0.395 : $x + 0.395}]
        set inner [expr {$x < 0 ? $x + 0.395 : $x - 0.395}]
        via 1 $outer [expr {$y5 + 4.0}]
        via 1 $inner [expr {$side eq "m7" ? $y5 - 2.0 : $y5 + 1.0}]
        set d5_y [gate pfet $x $y5 12 0.5 1 bottom $x]
    }
    bus -9.0 9.0 $d5_y
    riser -3.0 [expr {$y4 - 3.0}] $d5_y
    riser -4.4 [expr {$y4 + 3.0}] [expr {$y5 - 2.0}]
    riser 4.4 [expr {$y4 + 3.0}] [expr {$y5 + 1.0}]

    # Merge the PMOS wells into one
    rect nwell -10.4 77.5 10.4 109.2

    # Draw the supply rails and the spines that tie the rings
    tie pfet $y5 12 top -10.25 10.25 0.57
    rect metal1 -10.25 -12.6 10.25 -12.0
    set vdda_y0 [expr {$y5 + [ring pfet 12] - 0.2}]
    set vdda_y1 [expr {$y5 + [ring pfet 12] + 0.6}]
    foreach x {-10.0 10.0} {
        rect metal1 [expr {$x - 0.25}] -12.6 [expr {$x + 0.25}] [expr {$y3 - [ring nfet 24] + 0.2}]
        rect metal1 [expr {$x - 0.25}] [expr {$y4 + [ring pfet 14] - 0.2}] [expr {$x + 0.25}] $vdda_y1
        via 1 $x -6.0
        via 1 $x [expr {$y5 + 4.0}]
    }

    # Shield inn with grounded metal3 beside it and metal4 over it
    foreach x {-7.4 -5.2} {
        rect metal3 [expr {$x - 0.2}] -6.2 [expr {$x + 0.2}] [expr {$inn_y($y2) + 0.6}]
        via 2 $x -6.0
    }
    rect metal4 -12.0 [expr {$inn_y($y1) - 0.6}] 2.3 [expr {$inn_y($y1) + 0.6}]
    rect metal4 -7.6 [expr {$inn_y($y1) - 0.6}] -5.0 [expr {$inn_y($y2) + 0.6}]
    rect metal4 -7.6 [expr {$inn_y($y2) - 0.6}] 5.3 [expr {$inn_y($y2) + 0.6}]
    foreach x {-7.4 -5.2} {
        foreach y [list $inn_y($y1) 22.0 $inn_y($y2)] {
            via 3 $x $y
        }
    }

    # Label the inner nets that benches probe
    tag tail metal2 -3.4 3.8 3.4 4.2
    tag d1 metal2 -5.3 [expr {$y1 - 0.2}] 5.3 [expr {$y1 + 0.2}]
    tag d2 metal2 -5.3 [expr {$y1 + 3.8}] 5.3 [expr {$y1 + 4.2}]
    tag d5 metal2 -5.2 [expr {$y3 + 5.8}] -2.2 [expr {$y3 + 6.2}]
    tag s5 metal2 -4.8 [expr {$y4 + 2.8}] -1.2 [expr {$y4 + 3.2}]
    tag s6 metal2 1.2 [expr {$y4 + 2.8}] 4.8 [expr {$y4 + 3.2}]

    # Make the ports in the schematic's order
    pin inp metal2 11.6 [expr {$inp_y($y1) - 0.2}] 12.0 [expr {$inp_y($y1) + 0.2}]
    pin inn metal2 -12.0 [expr {$inn_y($y1) - 0.2}] -11.6 [expr {$inn_y($y1) + 0.2}]
    pin out metal2 11.6 [expr {$y4 - 3.2}] 12.0 [expr {$y4 - 2.8}]
    pin vtail metal2 -12.0 [expr {$vtail_y - 0.2}] -11.6 [expr {$vtail_y + 0.2}]
    pin vcasn metal2 -12.0 [expr {$vcasn_y - 0.2}] -11.6 [expr {$vcasn_y + 0.2}]
    pin vcasp metal2 -12.0 [expr {$vcasp_y - 0.2}] -11.6 [expr {$vcasp_y + 0.2}]
    pin vdda metal1 -10.25 $vdda_y0 10.25 $vdda_y1
    pin vss metal1 -10.25 -12.6 10.25 -12.0
}

proc draw_keastep_bias {} {
    puts "keastep_bias: placing devices"

    load keastep_bias

    # Set the channel tracks between the NMOS and PMOS rows
    set track_y0 17.6
    set pitch 0.7
    set index 0
    foreach net {vss nb nc vtail vcasn vcasp vbp vdda} {
        set track($net) [expr {$track_y0 + $index * $pitch}]
        incr index
    }

    # Set the rows and their ties
    set nmos_bottom 2.0
    set ptap_y 16.665
    set ntap_y 24.165
    set pmos_bottom 24.85

    # List name, type, w, l, centre x, diffusion bottom, left net and right net
    # Type n has the gate contact below and runs its strips up into the
    # channel, and type p runs them down from above.
    set devices [subst {
        DB0   n  10    1    1.2   $nmos_bottom  vss    vss
        XMR   n  10    1    3.6   $nmos_bottom  iref   vss
        XMB   n  10    1    6.0   $nmos_bottom  nb     vss
        XNP1  n  10    1    8.4   $nmos_bottom  nc     vss
        XNP2  n  10    1    10.8  $nmos_bottom  nc     vss
        DB1   n  10    1    13.2  $nmos_bottom  vss    vss
        XSB   n  0.5   0.5  15.6  $nmos_bottom  nb     vbp
        XSC   n  4     0.5  17.6  $nmos_bottom  nc     vcasp
        XDT   n  1     0.5  19.6  $nmos_bottom  vss    vtail
        XNT   n  14    0.5  21.6  $nmos_bottom  vtail  vss
        XNC   n  2.9   3.5  25.0  $nmos_bottom  vcasn  vss
        DA0   p  2     0.5  1.0   $pmos_bottom  vdda   vdda
        XPB   p  2     0.5  3.0   $pmos_bottom  vbp    vdda
        XPT1  p  2     0.5  5.0   $pmos_bottom  vtail  vdda
        XPT2  p  2     0.5  7.0   $pmos_bottom  vtail  vdda
        XPN1  p  2     0.5  9.0   $pmos_bottom  vcasn  vdda
        XPN2  p  2     0.5  11.0  $pmos_bottom  vcasn  vdda
        XPN3  p  2     0.5  13.0  $pmos_bottom  vcasn  vdda
        DA1   p  2     0.5  15.0  $pmos_bottom  vdda   vdda
        XUB   p  0.42  0.25 17.0  $pmos_bottom  vbp    vdda
        XUC   p  2     0.5  19.0  $pmos_bottom  vcasp  vdda
        XPC   p  1.15  0.5  21.0  $pmos_bottom  vcasp  vdda
    }]

    foreach {name type w l x bottom left right} $devices {
        set top [expr {$bottom + $w}]
        set half [expr {$l / 2.0}]

        # Place the generator so that its diffusion lands at x, bottom
        switch $type {
            n {
                set x0 [expr {$x - $half - 0.29}]
                set y0 [expr {$bottom - 0.44}]
                box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
                magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 0 topc 0 botc 1
                set gate_y0 [expr {$bottom - 0.39}]
                set gate_y1 [expr {$bottom - 0.16}]
            }
            p {
                set x0 [expr {$x - $half - 0.47}]
                set y0 [expr {$bottom - 0.31}]
                box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
                magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf 1 guard 0 topc 1 botc 0
                set gate_y0 [expr {$top + 0.205}]
                set gate_y1 [expr {$top + 0.435}]
            }
        }
        set gate($name) [list [expr {$x - $half + 0.02}] $gate_y0 [expr {$x + $half - 0.02}] $gate_y1]

        # Run each source and drain strip to its track
        foreach net [list $left $right] side {-1 1} {
            set strip [expr {$x + $side * ($half + 0.145)}]
            set strip_x($name,$side) $strip
            if {$net eq "iref"} continue
            set y $track($net)
            if {$type eq "p"} {
                rect metal1 [expr {$strip - 0.115}] [expr {$y - 0.16}] [expr {$strip + 0.115}] $bottom
            } else {
                rect metal1 [expr {$strip - 0.115}] $top [expr {$strip + 0.115}] [expr {$y + 0.16}]
            }
            rect metal1 [expr {$strip - 0.13}] [expr {$y - 0.16}] [expr {$strip + 0.13}] [expr {$y + 0.16}]
            rect via1 [expr {$strip - 0.13}] [expr {$y - 0.13}] [expr {$strip + 0.13}] [expr {$y + 0.13}]

            # Tie supply strips to the tap row they cross
            if {$net eq "vss"} {
                rect mcon [expr {$strip - 0.085}] [expr {$ptap_y - 0.085}] [expr {$strip + 0.085}] [expr {$ptap_y + 0.085}]
            } elseif {$net eq "vdda"} {
                rect mcon [expr {$strip - 0.085}] [expr {$ntap_y - 0.085}] [expr {$strip + 0.085}] [expr {$ntap_y + 0.085}]
            }
        }

        # Short dummies, and diodes from the left strip to the gate
        if {[string match D* $name] || $name in {XMR XNT XNC XPB XPC}} {
            set outer_left [expr {$strip_x($name,-1) - 0.115}]
            if {[string match D* $name]} {
                set outer_right [expr {$strip_x($name,1) + 0.115}]
                set strips {-1 1}
            } else {
                set outer_right [lindex $gate($name) 2]
                set strips {-1}
            }
            foreach side $strips {
                set strip $strip_x($name,$side)
                if {$type eq "p"} {
                    rect metal1 [expr {$strip - 0.115}] $top [expr {$strip + 0.115}] $gate_y1
                } else {
                    rect metal1 [expr {$strip - 0.115}] $gate_y0 [expr {$strip + 0.115}] $bottom
                }
            }
            rect metal1 $outer_left $gate_y0 $outer_right $gate_y1
        }
    }

    puts "keastep_bias: drawing taps and wells"

    # Draw the substrate tie row over the NMOS devices
    rect psd 0.2 [expr {$ptap_y - 0.265}] 27.2 [expr {$ptap_y + 0.265}]
    rect li 0.32 [expr {$ptap_y - 0.145}] 27.08 [expr {$ptap_y + 0.145}]
    rect psc 0.4 [expr {$ptap_y - 0.085}] 27.0 [expr {$ptap_y + 0.085}]

    # Draw the PMOS well and its tie row
    rect nwell 0.0 [expr {$ntap_y - 0.445}] 22.0 27.6
    rect nsd 0.3 [expr {$ntap_y - 0.265}] 21.7 [expr {$ntap_y + 0.265}]
    rect li 0.42 [expr {$ntap_y - 0.145}] 21.58 [expr {$ntap_y + 0.145}]
    rect nsc 0.5 [expr {$ntap_y - 0.085}] 21.5 [expr {$ntap_y + 0.085}]

    puts "keastep_bias: wiring gates"

    # Join the reference mirror gates (iref carries gates only)
    set x0 [expr {$strip_x(XMR,-1) - 0.115}]
    set x1 [lindex $gate(XNP2) 2]
    pin iref metal1 $x0 [lindex $gate(XMR) 1] $x1 [lindex $gate(XMR) 3]

    # Join the PMOS mirror gates to the XPB diode
    set x0 [expr {$strip_x(XPB,-1) - 0.115}]
    set x1 [lindex $gate(XPN3) 2]
    rect metal1 $x0 [lindex $gate(XPB) 1] $x1 [lindex $gate(XPB) 3]

    # Join the enable gates of XSB and XSC and lift en to the PMOS row on metal3
    set en_x 16.6
    set en_low [expr {([lindex $gate(XSB) 1] + [lindex $gate(XSB) 3]) / 2.0}]
    set en_high [expr {([lindex $gate(XUC) 1] + [lindex $gate(XUC) 3]) / 2.0}]
    rect metal1 [lindex $gate(XSB) 0] [lindex $gate(XSB) 1] [lindex $gate(XSC) 2] [lindex $gate(XSC) 3]
    foreach y [list $en_low $en_high] {
        rect metal1 [expr {$en_x - 0.16}] [expr {$y - 0.16}] [expr {$en_x + 0.16}] [expr {$y + 0.16}]
        rect via1 [expr {$en_x - 0.13}] [expr {$y - 0.13}] [expr {$en_x + 0.13}] [expr {$y + 0.13}]
        rect metal2 [expr {$en_x - 0.19}] [expr {$y - 0.19}] [expr {$en_x + 0.19}] [expr {$y + 0.19}]
        rect via2 [expr {$en_x - 0.14}] [expr {$y - 0.14}] [expr {$en_x + 0.14}] [expr {$y + 0.14}]
    }
    pin en metal3 [expr {$en_x - 0.2}] [expr {$en_low - 0.25}] [expr {$en_x + 0.2}] [expr {$en_high + 0.25}]

    # Join XUB and XUC gates, stepping up from the shorter XUB
    set ub_x [expr {([lindex $gate(XUB) 0] + [lindex $gate(XUB) 2]) / 2.0}]
    rect metal1 [expr {$ub_x - 0.115}] [lindex $gate(XUB) 1] [expr {$ub_x + 0.115}] [lindex $gate(XUC) 3]
    rect metal1 [expr {$en_x - 0.16}] [expr {$en_high - 0.16}] [expr {$ub_x + 0.115}] [lindex $gate(XUC) 3]
    rect metal1 [expr {$en_x - 0.16}] [lindex $gate(XUC) 1] [lindex $gate(XUC) 2] [lindex $gate(XUC) 3]

    # Drop the enb gate of XDT to a metal2 pin under the NMOS row
    set enb_y 0.75
    set x [expr {([lindex $gate(XDT) 0] + [lindex $gate(XDT) 2]) / 2.0}]
    rect metal1 [expr {$x - 0.13}] [expr {$enb_y - 0.16}] [expr {$x + 0.13}] [lindex $gate(XDT) 3]
    rect via1 [expr {$x - 0.13}] [expr {$enb_y - 0.13}] [expr {$x + 0.13}] [expr {$enb_y + 0.13}]
    pin enb metal2 [expr {$x - 0.6}] [expr {$enb_y - 0.15}] [expr {$x + 0.6}] [expr {$enb_y + 0.15}]

    puts "keastep_bias: drawing tracks"

    # Draw the channel tracks, ports and inner nets alike
    foreach net {vss nb nc vtail vcasn vcasp vbp vdda} {
        set y $track($net)
        if {$net in {vss vtail vcasn vcasp vdda}} {
            pin $net metal2 0.3 [expr {$y - 0.15}] 29.2 [expr {$y + 0.15}]
        } else {
            tag $net metal2 0.3 [expr {$y - 0.15}] 29.2 [expr {$y + 0.15}]
        }
    }
}

# Draw a transmission gate, NMOS below and PMOS above, from finger widths and counts
# Strips alternate b, a, b, ... so that a takes the inner strips and the smaller junction.
# Metal1 covers only the lower fifth of the a strips and the upper fifth of the b strips, because
# a to b coupling on the reset gate adds to Cf (27 fF with full strips, 11 fF so). The li
# carries the current along the rest of each strip, which a capacitance-only extraction omits.
# The kit staggers the gate contacts of 0.15 um fingers between both ends, so both ends are joined.
proc draw_tgate {cell wn nfn wp nfp} {
    load $cell
    box 0um 0um 0um 0um
    set l 0.15
    set pitch 0.48

    # Set the row centres and the columns of the gate lines and the risers
    set yn 0.0
    set yp [expr {[ring nfet $wn] + [ring pfet $wp] + 1.5}]
    set right [expr {$nfp / 2.0 * $pitch + 1.0}]
    set a_x $right
    set b_x [expr {$right + 2.4}]

    # Place the devices with their rings tied on the outer side
    device nfet mn 0 $yn $wn $l $nfn viagb 100 viasrc +20 viadrn -20
    device pfet mp 0 $yp $wp $l $nfp viagt 100 viasrc +20 viadrn -20

    foreach kind {nfet pfet} y [list $yn $yp] nf [list $nfn $nfp] w [list $wn $wp] {
        set first [expr {-$nf / 2.0 * $pitch}]
        set last [expr {$nf / 2.0 * $pitch}]

        # Join the strips on metal2, a below the centre and b above
        set offset [expr {max($w / 4.0, $w / 2.0 - 0.8)}]
        set a_y($kind) [expr {$y - $offset}]
        set b_y($kind) [expr {$y + $offset}]
        bus [expr {$first + $pitch - 0.16}] [expr {$a_x + 0.2}] $a_y($kind)
        bus [expr {$first - 0.16}] [expr {$b_x + 0.2}] $b_y($kind)
        for {set k 0} {$k <= $nf} {incr k} {
            via 1 [expr {$first + $k * $pitch}] [expr {$k % 2 ? $a_y($kind) : $b_y($kind)}]
        }

        # Join the gate contacts at both ends and tie the ends on metal2 left of the strips
        set edge [expr {$w / 2.0 + ($kind eq "nfet" ? 0.16 : 0.205)}]
        set gate_x($kind) [expr {$first - 0.6}]
        set gate_top($kind) [expr {$y + $edge + 0.16}]
        set gate_bottom($kind) [expr {$y - $edge - 0.16}]
        foreach gate_y [list $gate_top($kind) $gate_bottom($kind)] {
            rect metal1 [expr {$gate_x($kind) - 0.16}] [expr {$gate_y - 0.16}] $last [expr {$gate_y + 0.16}]
            via 1 $gate_x($kind) $gate_y
        }
    }

    # Tie the rings
    set half [expr {$b_x + 0.4}]
    tie nfet $yn $wn bottom [expr {-$half}] $half
    tie pfet $yp $wp top [expr {-$half}] $half
    set vss_y [expr {$yn - [ring nfet $wn]}]
    set vdda_y [expr {$yp + [ring pfet $wp]}]

    # Make the ports in the schematic's order, a and b on metal3 risers
    riser $a_x $a_y(nfet) $a_y(pfet)
    riser $b_x $b_y(nfet) $b_y(pfet)
    pin a metal3 [expr {$a_x - 0.2}] [expr {$a_y(nfet) - 0.2}] [expr {$a_x + 0.2}] [expr {$a_y(pfet) + 0.2}]
    pin b metal3 [expr {$b_x - 0.2}] [expr {$b_y(nfet) - 0.2}] [expr {$b_x + 0.2}] [expr {$b_y(pfet) + 0.2}]
    pin on metal2 [expr {$gate_x(nfet) - 0.2}] [expr {$gate_bottom(nfet) - 0.16}] [expr {$gate_x(nfet) + 0.2}] [expr {$gate_top(nfet) + 0.16}]
    pin onb metal2 [expr {$gate_x(pfet) - 0.2}] [expr {$gate_bottom(pfet) - 0.16}] [expr {$gate_x(pfet) + 0.2}] [expr {$gate_top(pfet) + 0.16}]
    pin vdda metal1 [expr {-$half}] [expr {$vdda_y - 0.2}] $half [expr {$vdda_y + 0.03}]
    pin vss metal1 [expr {-$half}] [expr {$vss_y - 0.03}] $half [expr {$vss_y + 0.2}]
}

# Phase and reset gates, 40/120 um
proc draw_keastep_tgate {} {
    draw_tgate keastep_tgate 10 4 10 12
}

# Half-size reset dummy, 20/60 um
proc draw_keastep_tgate_dummy {} {
    draw_tgate keastep_tgate_dummy 10 2 10 6
}

# Sleep clamps, 4/12 um
proc draw_keastep_tgate_clamp {} {
    draw_tgate keastep_tgate_clamp 2 2 3 4
}

# Place one long, narrow unit with its diffusion bottom at base
# Return the x of its left and right strips and the y of its gate contact bar.
proc column_unit {type name x base w l} {
    set half [expr {$l / 2.0}]
    if {$type eq "n"} {
        box values [format %.3fum [expr {$x - $half - 0.29}]] [format %.3fum [expr {$base - 0.44}]] \
            [format %.3fum [expr {$x - $half - 0.29}]] [format %.3fum [expr {$base - 0.44}]]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 0 topc 0 botc 1
        set bar [expr {$base - 0.275}]
    } else {
        box values [format %.3fum [expr {$x - $half - 0.47}]] [format %.3fum [expr {$base - 0.5}]] \
            [format %.3fum [expr {$x - $half - 0.47}]] [format %.3fum [expr {$base - 0.5}]]
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf 1 guard 0 topc 0 botc 1
        set bar [expr {$base - 0.32}]
    }
    return [list [expr {$x - $half - 0.145}] [expr {$x + $half + 0.145}] $bar]
}

# Switch driver, one row of single-finger units under a channel of metal2 tracks
# NMOS units sit left and PMOS units right, each with its gate contact below, and
# every gate rises on metal3 over its own unit to the channel. The two output
# stages meet at the well edge in the same order on both sides, so on and onb
# are equally short, with the dvdd track between them. The long, narrow
# pull-up of sleep stands alone at the right end. The port tracks run to the
# cell's edges: in to the left, on and onb to the right, dvdd and vss to both.
proc draw_keastep_driver {} {
    load keastep_driver
    box 0um 0um 0um 0um

    # Set the tap row and the channel tracks above the units
    set tap_y 8.9
    set track_y0 10.0
    set pitch 0.7
    set index 0
    foreach net {vss middle delayed top on dvdd onb inb in sleep} {
        set track($net) [expr {$track_y0 + $index * $pitch}]
        incr index
    }

    # List name, units, type, finger w, l, gate net, left net and right net
    set devices {
        XMCT   1  n  6     5     top      vss     vss
        XMNS   2  n  3     0.5   in       sleep   vss
        XMN0   1  n  1     0.15  in       inb     vss
        XMND   1  n  1     0.15  dvdd     inb     delayed
        XMNM   1  n  1.5   0.15  inb      middle  vss
        XMNON  2  n  2     0.15  delayed  on      vss
        XMNOB  2  n  2.5   0.15  middle   onb     vss
        XMPON  2  p  6     0.15  delayed  on      top
        XMPOB  2  p  6     0.15  middle   onb     dvdd
        XMPM   1  p  3.5   0.15  inb      middle  top
        XMPD   1  p  2.5   0.15  vss      inb     delayed
        XMP0   1  p  2.5   0.15  in       inb     dvdd
        XMPK   1  p  0.42  0.5   top      top     dvdd
        XMPH   20 p  7.5   0.5   sleep    top     dvdd
    }

    set x 0.6
    set gap 0.9
    set first_n ""
    set first_p ""
    foreach {name units type w l gate_net left right} $devices {
        set half [expr {$l / 2.0}]
        for {set unit 0} {$unit < $units} {incr unit} {

            # Leave room between the NMOS and PMOS halves for the well edge
            if {$type eq "p" && $first_p eq ""} {
                set x [expr {$x + 2.5}]
            }
            set x [expr {$x + $half + 0.29}]
            if {$type eq "n" && $first_n eq ""} { set first_n [expr {$x - $half - 0.29}] }
            if {$type eq "p" && $first_p eq ""} { set first_p [expr {$x - $half - 0.29}] }

            # Place the unit with its diffusion bottom on y = 0
            if {$type eq "n"} {
                box values [format %.3fum [expr {$x - $half - 0.29}]] [format %.3fum -0.44] \
                    [format %.3fum [expr {$x - $half - 0.29}]] [format %.3fum -0.44]
                magic::gencell sky130::sky130_fd_pr__nfet_01v8 ${name}_$unit w $w l $l nf 1 guard 0 topc 0 botc 1
                set bar_y -0.16
                set via_y -0.75
                set last_n [expr {$x + $half + 0.29}]
            } else {
                box values [format %.3fum [expr {$x - $half - 0.47}]] [format %.3fum -0.5] \
                    [format %.3fum [expr {$x - $half - 0.47}]] [format %.3fum -0.5]
                magic::gencell sky130::sky130_fd_pr__pfet_01v8 ${name}_$unit w $w l $l nf 1 guard 0 topc 0 botc 1
                set bar_y -0.205
                set via_y -0.8
            }

            # Raise the gate to its track
            rect metal1 [expr {$x - 0.145}] $via_y [expr {$x + 0.145}] $bar_y
            via 1 $x $via_y
            riser $x $via_y $track($gate_net)
            lappend reach($gate_net) $x

            # Run each strip up to its track and tie supply strips to the tap row
            foreach net [list $left $right] side {-1 1} {
                set strip [expr {$x + $side * ($half + 0.145)}]
                set y $track($net)
                lappend reach($net) $strip
                rect metal1 [expr {$strip - 0.115}] $w [expr {$strip + 0.115}] [expr {$y + 0.16}]
                rect metal1 [expr {$strip - 0.13}] [expr {$y - 0.16}] [expr {$strip + 0.13}] [expr {$y + 0.16}]
                rect via1 [expr {$strip - 0.13}] [expr {$y - 0.13}] [expr {$strip + 0.13}] [expr {$y + 0.13}]
                if {($net eq "vss" && $type eq "n") || ($net eq "dvdd" && $type eq "p")} {
                    rect mcon [expr {$strip - 0.085}] [expr {$tap_y - 0.085}] [expr {$strip + 0.085}] [expr {$tap_y + 0.085}]
                }
            }
            set x [expr {$x + $half + 0.29 + $gap}]
        }
    }
    set cell_left [expr {$first_n - 0.6}]

    # Place the PMOS pull-up of sleep at the right end, sleep on its left strip and dvdd on its right
    set pull_w 0.42
    set pull_l 10
    set pull_x [expr {$x + 1.5 + $pull_l / 2.0 + 0.47}]
    set pull_base 7.0
    lassign [column_unit p XMPS_0 $pull_x $pull_base $pull_w $pull_l] left right bar
    foreach net {sleep dvdd} strip [list $left $right] {
        set y $track($net)
        lappend reach($net) $strip
        rect metal1 [expr {$strip - 0.115}] [expr {$pull_base + $pull_w}] [expr {$strip + 0.115}] [expr {$y + 0.16}]
        rect metal1 [expr {$strip - 0.13}] [expr {$y - 0.16}] [expr {$strip + 0.13}] [expr {$y + 0.16}]
        rect via1 [expr {$strip - 0.13}] [expr {$y - 0.13}] [expr {$strip + 0.13}] [expr {$y + 0.13}]
    }
    rect mcon [expr {$right - 0.085}] [expr {$tap_y - 0.085}] [expr {$right + 0.085}] [expr {$tap_y + 0.085}]

    # Raise its gate to vss
    via 1 $pull_x $bar
    riser $pull_x $bar $track(vss)
    lappend reach(vss) $pull_x
    set last_p [expr {$pull_x + $pull_l / 2.0 + 0.29}]

    # Draw the substrate tie over the NMOS units
    set x0 [expr {$first_n - 0.3}]
    set x1 [expr {$last_n + 0.3}]
    rect psd $x0 [expr {$tap_y - 0.265}] $x1 [expr {$tap_y + 0.265}]
    rect li [expr {$x0 + 0.12}] [expr {$tap_y - 0.145}] [expr {$x1 - 0.12}] [expr {$tap_y + 0.145}]
    rect psc [expr {$x0 + 0.2}] [expr {$tap_y - 0.085}] [expr {$x1 - 0.2}] [expr {$tap_y + 0.085}]

    # Draw the PMOS well, on dvdd, and its tie
    set x0 [expr {$first_p - 0.3}]
    set x1 [expr {$last_p + 0.3}]
    set cell_right [expr {$x1 + 0.8}]
    rect nwell [expr {$x0 - 0.8}] -1.5 $cell_right [expr {$tap_y + 0.445}]
    rect nsd $x0 [expr {$tap_y - 0.265}] $x1 [expr {$tap_y + 0.265}]
    rect li [expr {$x0 + 0.12}] [expr {$tap_y - 0.145}] [expr {$x1 - 0.12}] [expr {$tap_y + 0.145}]
    rect nsc [expr {$x0 + 0.2}] [expr {$tap_y - 0.085}] [expr {$x1 - 0.2}] [expr {$tap_y + 0.085}]

    # Draw each track as far as its own strips and gates, ports first in the schematic's order
    # The port tracks reach the cell's edges, so the macro joins them there.
    foreach net {in on onb dvdd vss delayed middle inb top sleep} {
        set y $track($net)
        set left [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.4}]
        set right [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.4}]
        if {$net in {in dvdd vss}} { set left $cell_left }
        if {$net in {on onb dvdd vss}} { set right $cell_right }
        if {$net in {in on onb dvdd vss}} {
            pin $net metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        } else {
            tag $net metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        }
    }
}

# Small switch driver, one row of single-finger units under a channel of metal2 tracks
# It drives lines whose charge never reaches x, so it has no gated rails and
# no matched edges. NMOS units sit left and PMOS units right, each with its
# gate contact below and its gate raised on metal3 over the unit. The outputs
# leave at the left edge and the input at the right edge, so that the macro
# places the cell right of the phase columns as drawn.
proc draw_keastep_driver_small {} {
    load keastep_driver_small
    box 0um 0um 0um 0um

    # Set the tap row and the channel tracks above the units
    set tap_y 4.9
    set track_y0 6.0
    set pitch 0.7
    set index 0
    foreach net {vss on inb dvdd onb in} {
        set track($net) [expr {$track_y0 + $index * $pitch}]
        incr index
    }

    # List name, units, type, finger w, l, gate net, left net and right net
    set devices {
        XMNON  1  n  2     0.15  inb     on      vss
        XMNOB  1  n  3     0.15  on      onb     vss
        XMN0   1  n  1     0.15  in      inb     vss
        XMPON  2  p  2     0.25  inb     on      dvdd
        XMPOB  2  p  3     0.15  on      onb     dvdd
        XMP0   1  p  2     0.15  in      inb     dvdd
    }

    set x 1.0
    set gap 0.9
    set first_p ""
    foreach {name units type w l gate_net left right} $devices {
        set half [expr {$l / 2.0}]
        for {set unit 0} {$unit < $units} {incr unit} {

            # Leave room between the NMOS and PMOS halves for the well edge
            if {$type eq "p" && $first_p eq ""} {
                set x [expr {$x + 2.5}]
            }
            set x [expr {$x + $half + 0.29}]
            if {$type eq "p" && $first_p eq ""} { set first_p [expr {$x - $half - 0.29}] }

            # Place the unit with its diffusion bottom on y = 0
            if {$type eq "n"} {
                box values [format %.3fum [expr {$x - $half - 0.29}]] [format %.3fum -0.44] \
                    [format %.3fum [expr {$x - $half - 0.29}]] [format %.3fum -0.44]
                magic::gencell sky130::sky130_fd_pr__nfet_01v8 ${name}_$unit w $w l $l nf 1 guard 0 topc 0 botc 1
                set bar_y -0.16
                set via_y -0.75
                set last_n [expr {$x + $half + 0.29}]
            } else {
                box values [format %.3fum [expr {$x - $half - 0.47}]] [format %.3fum -0.5] \
                    [format %.3fum [expr {$x - $half - 0.47}]] [format %.3fum -0.5]
                magic::gencell sky130::sky130_fd_pr__pfet_01v8 ${name}_$unit w $w l $l nf 1 guard 0 topc 0 botc 1
                set bar_y -0.205
                set via_y -0.8
            }

            # Raise the gate to its track
            rect metal1 [expr {$x - 0.145}] $via_y [expr {$x + 0.145}] $bar_y
            via 1 $x $via_y
            riser $x $via_y $track($gate_net)
            lappend reach($gate_net) $x

            # Run each strip up to its track and tie supply strips to the tap row
            foreach net [list $left $right] side {-1 1} {
                set strip [expr {$x + $side * ($half + 0.145)}]
                set y $track($net)
                lappend reach($net) $strip
                rect metal1 [expr {$strip - 0.115}] $w [expr {$strip + 0.115}] [expr {$y + 0.16}]
                rect metal1 [expr {$strip - 0.13}] [expr {$y - 0.16}] [expr {$strip + 0.13}] [expr {$y + 0.16}]
                rect via1 [expr {$strip - 0.13}] [expr {$y - 0.13}] [expr {$strip + 0.13}] [expr {$y + 0.13}]
                if {($net eq "vss" && $type eq "n") || ($net eq "dvdd" && $type eq "p")} {
                    rect mcon [expr {$strip - 0.085}] [expr {$tap_y - 0.085}] [expr {$strip + 0.085}] [expr {$tap_y + 0.085}]
                }
            }
            set x [expr {$x + $half + 0.29 + $gap}]
        }
    }
    set last_p [expr {$x - $gap}]

    # Draw the substrate tie over the NMOS units
    set x0 0.7
    set x1 [expr {$last_n + 0.3}]
    rect psd $x0 [expr {$tap_y - 0.265}] $x1 [expr {$tap_y + 0.265}]
    rect li [expr {$x0 + 0.12}] [expr {$tap_y - 0.145}] [expr {$x1 - 0.12}] [expr {$tap_y + 0.145}]
    rect psc [expr {$x0 + 0.2}] [expr {$tap_y - 0.085}] [expr {$x1 - 0.2}] [expr {$tap_y + 0.085}]

    # Draw the PMOS well, on dvdd, and its tie
    set x0 [expr {$first_p - 0.3}]
    set x1 [expr {$last_p + 0.3}]
    set cell_right [expr {$x1 + 0.8}]
    rect nwell [expr {$x0 - 0.8}] -1.5 $cell_right [expr {$tap_y + 0.445}]
    rect nsd $x0 [expr {$tap_y - 0.265}] $x1 [expr {$tap_y + 0.265}]
    rect li [expr {$x0 + 0.12}] [expr {$tap_y - 0.145}] [expr {$x1 - 0.12}] [expr {$tap_y + 0.145}]
    rect nsc [expr {$x0 + 0.2}] [expr {$tap_y - 0.085}] [expr {$x1 - 0.2}] [expr {$tap_y + 0.085}]

    # Draw each track as far as its own strips and gates, ports first in the schematic's order
    # The port tracks reach the cell's edges, so the macro joins them there.
    set cell_left 0.0
    foreach net {in on onb dvdd vss inb} {
        set y $track($net)
        set left [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.4}]
        set right [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.4}]
        if {$net in {on onb dvdd vss}} { set left $cell_left }
        if {$net in {in dvdd vss}} { set right $cell_right }
        if {$net in {in on onb dvdd vss}} {
            pin $net metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        } else {
            tag $net metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        }
    }
}

source [file join $root layout keastep_macro.tcl]

# Draw, check and save every cell, the macro last
# A Tcl error would leave Magic at its prompt, so stop with a failing status instead.
if {[catch {
    foreach cell {keastep_ota keastep_bias keastep_tgate keastep_tgate_dummy keastep_tgate_clamp keastep_driver keastep_driver_small keastep} {
        puts "== drawing $cell"
        draw_$cell
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        puts "== $cell: [drc list count total] Magic DRC errors"
        gds write [file join $root build gds $cell.gds]
    }
    cellname delete (UNNAMED)
    writeall force

    # Write the macro's abstract, pins on their metal and the rest obstructed
    file mkdir [file join $root build lef]
    load keastep
    lef write [file join $root build lef keastep.lef] -hide
} problem]} {
    puts "== layout failed: $problem"
    exit 1
}
puts "== wrote [lsort [glob *.mag]]"
quit -noprompt
