# Keastep bias generator layout

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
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

proc draw_keastep_bias {} {
    puts "keastep_bias: placing devices"

    # Start from an empty cell even when an old copy is on disk
    load keastep_bias
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    erase *

    # Set the channel tracks between the NMOS and PMOS rows
    set track_y0 17.6
    set pitch 0.7
    set index 0
    foreach net {vss nb nc vtail vcasn vcasp vbp vddb vdda} {
        set track($net) [expr {$track_y0 + $index * $pitch}]
        incr index
    }

    # Set the rows and their ties
    set nmos_bottom 2.0
    set ptap_y 16.665
    set ntap_y 24.165
    set pmos_bottom 24.85
    set switch_ntap_y 22.665

    # List name, type, w, l, centre x, diffusion bottom, left net and right net
    # Type n (NMOS) and s (the supply switch) have the gate contact below and run
    # their strips up into the channel, and type p runs them down from above.
    set devices [subst {
        DB0   n  10    1    1.2   $nmos_bottom  vss    vss
        XMR   n  10    1    3.6   $nmos_bottom  iref   vss
        XMB   n  10    1    6.0   $nmos_bottom  nb     vss
        XNP1  n  10    1    8.4   $nmos_bottom  nc     vss
        XNP2  n  10    1    10.8  $nmos_bottom  nc     vss
        DB1   n  10    1    13.2  $nmos_bottom  vss    vss
        XSB   n  2     0.5  15.6  $nmos_bottom  nb     vbp
        XSC   n  4     0.5  17.6  $nmos_bottom  nc     vcasp
        XDT   n  1     0.5  19.6  $nmos_bottom  vss    vtail
        XNT   n  14    0.5  21.6  $nmos_bottom  vtail  vss
        XNC   n  2.9   3.5  25.0  $nmos_bottom  vcasn  vss
        XSW   s  20    0.5  28.4  $nmos_bottom  vddb   vdda
        DA0   p  2     0.5  1.0   $pmos_bottom  vdda   vdda
        XPB   p  2     0.5  3.0   $pmos_bottom  vbp    vddb
        XPT1  p  2     0.5  5.0   $pmos_bottom  vtail  vddb
        XPT2  p  2     0.5  7.0   $pmos_bottom  vtail  vddb
        XPN1  p  2     0.5  9.0   $pmos_bottom  vcasn  vddb
        XPN2  p  2     0.5  11.0  $pmos_bottom  vcasn  vddb
        XPN3  p  2     0.5  13.0  $pmos_bottom  vcasn  vddb
        DA1   p  2     0.5  15.0  $pmos_bottom  vdda   vdda
        XUB   p  1     0.5  17.0  $pmos_bottom  vbp    vdda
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
            s {
                set x0 [expr {$x - $half - 0.47}]
                set y0 [expr {$bottom - 0.5}]
                box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
                magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf 1 guard 0 topc 0 botc 1
                set gate_y0 [expr {$bottom - 0.435}]
                set gate_y1 [expr {$bottom - 0.205}]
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
                set tap_y [expr {$type eq "s" ? $switch_ntap_y : $ntap_y}]
                rect mcon [expr {$strip - 0.085}] [expr {$tap_y - 0.085}] [expr {$strip + 0.085}] [expr {$tap_y + 0.085}]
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

    # Give the supply switch its own well and tie
    rect nwell 27.5 1.5 30.05 [expr {$switch_ntap_y + 0.445}]
    rect nsd 27.7 [expr {$switch_ntap_y - 0.265}] 29.83 [expr {$switch_ntap_y + 0.265}]
    rect li 27.82 [expr {$switch_ntap_y - 0.145}] 28.98 [expr {$switch_ntap_y + 0.145}]
    rect nsc 27.9 [expr {$switch_ntap_y - 0.085}] 28.9 [expr {$switch_ntap_y + 0.085}]

    # Run a tie along the switch so that its far end stays within the latch-up distance
    rect nsd 29.3 2.0 29.83 [expr {$switch_ntap_y + 0.265}]
    rect li 29.445 2.12 29.685 22.3
    rect nsc 29.48 2.2 29.65 22.22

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

    # Drop both enb gates to one metal2 line under the NMOS row
    set enb_y 0.75
    foreach name {XDT XSW} {
        set x [expr {([lindex $gate($name) 0] + [lindex $gate($name) 2]) / 2.0}]
        rect metal1 [expr {$x - 0.13}] [expr {$enb_y - 0.16}] [expr {$x + 0.13}] [lindex $gate($name) 3]
        rect via1 [expr {$x - 0.13}] [expr {$enb_y - 0.13}] [expr {$x + 0.13}] [expr {$enb_y + 0.13}]
        lappend enb_ends $x
    }
    pin enb metal2 [expr {[lindex $enb_ends 0] - 0.2}] [expr {$enb_y - 0.15}] [expr {[lindex $enb_ends 1] + 0.2}] [expr {$enb_y + 0.15}]

    puts "keastep_bias: drawing tracks"

    # Draw the channel tracks, ports and inner nets alike
    foreach net {vss nb nc vtail vcasn vcasp vbp vddb vdda} {
        set y $track($net)
        if {$net in {vss vtail vcasn vcasp vdda}} {
            pin $net metal2 0.3 [expr {$y - 0.15}] 29.2 [expr {$y + 0.15}]
        } else {
            tag $net metal2 0.3 [expr {$y - 0.15}] 29.2 [expr {$y + 0.15}]
        }
    }

    # Count Magic design rule errors
    select clear
    drc check
    drc catchup
    set errors [drc list count total]
    puts "keastep_bias: Magic DRC errors $errors"
}

draw_keastep_bias

# Drop the empty startup cell so that it is not written
catch {cellname delete (UNNAMED)}
writeall force
load keastep_bias
gds write ../gds/keastep_bias.gds
puts "keastep_bias: wrote ../gds/keastep_bias.gds"
quit -noprompt
