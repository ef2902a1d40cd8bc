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

# Draw, check and save every cell
# A Tcl error would leave Magic at its prompt, so stop with a failing status instead.
if {[catch {
    foreach cell {keastep_ota} {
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
} problem]} {
    puts "== layout failed: $problem"
    exit 1
}
puts "== wrote [lsort [glob *.mag]]"
quit -noprompt
