# jelly-strobe sampling core layout

source [file join [file dirname [info script]] draw.tcl]

# js_hold_cap
start js_hold_cap

# Draw the MIM capacitor, top plate on metal4
device sky130_fd_pr__cap_mim_m3_1 0 0 {w 14.1 l 14.1}

# Label the plates
pin HOLD 1 metal4 -1 -1 1 1
pin VSSA 2 metal3 -7.98 -1 -7.8 1
save js_hold_cap

# js_sampling_switch
start js_sampling_switch

# Draw the switch, 16 fingers of 2.5 um
device sky130_fd_pr__nfet_01v8 0 0 {w 2.5 l 0.15 nf 16 viagb 100}

# Tie the gates, odd fingers contacted on top, even ones below
set gate_top 1.525
rect m1 -5.0 [expr {$gate_top - 0.115}] [stripe 0 0.15 16 15.5] [expr {$gate_top + 0.115}]
rect m1 -5.0 [expr {-$gate_top - 0.115}] [stripe 0 0.15 16 14.5] [expr {-$gate_top + 0.115}]
rect m1 -5.0 [expr {-$gate_top - 0.115}] -4.77 [expr {$gate_top + 0.115}]

# Join the input stripes and the output stripes on metal2
for {set n 0} {$n <= 16} {incr n} {
    if {$n % 2 == 0} {
        via via1 [stripe 0 0.15 16 $n] 0.6
    } else {
        via via1 [stripe 0 0.15 16 $n] -0.6
    }
}
rect m2 [stripe 0 0.15 16 0] 0.44 [stripe 0 0.15 16 16] 0.76
rect m2 [stripe 0 0.15 16 1] -0.76 [stripe 0 0.15 16 15] -0.44

# Label the ports
pin IN 1 metal2 -0.5 0.44 0.5 0.76
pin OUT 2 metal2 -0.5 -0.76 0.5 -0.44
pin GATE 3 metal1 -5.0 -0.5 -4.77 0.5
pin VSSA 4 metal1 -0.5 -2.12 0.5 -1.95
save js_sampling_switch

# js_edge_driver
start js_edge_driver

# Draw one inverter of the taper, left stripe at xs
# Sources sit on even stripes and drains on odd ones. Gates are tied by a
# metal1 spine left of the stage and bars over the contact rows, because
# the generator contacts fingers of 0.15 um alternately on top and below.
proc inverter {xs wp nfp wn nfn} {
    set spine [expr {$xs - 0.5}]
    foreach {type y w nf g2pc} [list pfet_01v8 0 $wp $nfp 0.32 nfet_01v8 -5 $wn $nfn 0.275] {
        set x [expr {$xs + $nf * 0.24}]
        device sky130_fd_pr__$type $x $y [list w $w l 0.15 nf $nf guard 0]

        # Bar the gate contacts above and below
        set last [expr {$xs + ($nf - 0.5) * 0.48 + 0.145}]
        foreach side {1 -1} {
            set yc [expr {$y + $side * ($w / 2.0 + $g2pc)}]
            rect m1 [expr {$spine - 0.115}] [expr {$yc - 0.115}] $last [expr {$yc + 0.115}]
        }

        # Strap sources and drains on metal2
        set source [expr {$y + ($type eq "pfet_01v8" ? 1 : -1) * ($w > 1 ? $w / 4.0 : 0)}]
        set drain [expr {$y - ($type eq "pfet_01v8" ? 1 : -1) * ($w > 1 ? $w / 4.0 : 0)}]
        for {set n 0} {$n <= $nf} {incr n} {
            via via1 [stripe $x 0.15 $nf $n] [expr {$n % 2 ? $drain : $source}]
        }
        rect m2 [expr {$xs - 0.16}] [expr {$source - 0.16}] [expr {$xs + $nf / 2 * 0.96 + 0.16}] [expr {$source + 0.16}]
        if {$nf > 1} {
            rect m2 [expr {$xs + 0.32}] [expr {$drain - 0.16}] [expr {$xs + ($nf - 1) * 0.48 + 0.16}] [expr {$drain + 0.16}]
        }
        set rail [expr {$type eq "pfet_01v8" ? 3.4 : -8.0}]
        rect m2 [expr {$xs - 0.16}] $source [expr {$xs + 0.16}] $rail
        via via1 $xs $rail
        set drain_y($type) $drain
    }

    # Tie the gate bars on the spine and join the drains
    rect m1 [expr {$spine - 0.115}] [expr {$wp / 2.0 + 0.32}] [expr {$spine + 0.115}] [expr {-5.0 - $wn / 2.0 - 0.275}]
    rect m2 [expr {$xs + 0.32}] $drain_y(pfet_01v8) [expr {$xs + 0.64}] $drain_y(nfet_01v8)
}

# Place the four stages, tapering by 2.5
inverter 0 1.25 1 0.5 1
inverter 1.98 3.1 1 1.25 1
inverter 3.96 3.9 2 3.1 1
inverter 6.42 4.875 4 2.0 2

# Carry each output to the next spine
foreach {from to} {0.48 1.48 2.46 3.46 4.44 5.92} {
    rect m2 [expr {$from - 0.16}] -3.46 $to -3.14
    via via1 $to -3.3
}

# Add the well, the well tap and the substrate tap
rect nwell -1.2 -2.8 9.2 3.8
tap nsc -0.8 8.8 3.4
tap psc -0.8 8.8 -8.0

# Label the ports
pin IN 1 metal1 -0.615 -1 -0.385 1
pin OUT 2 metal2 6.74 -3.66 7.06 -3.34
pin VDDA 3 metal1 4 3.285 5 3.515
pin VSSA 4 metal1 4 -8.115 5 -7.885
save js_edge_driver

# js_buffer
start js_buffer

# Follower pair, row B, on y = 0
# M4 and M5 are each split in two halves of four fingers, placed M4 M5 M5
# M4, every half in its own n-well with its guard ring on the source. The
# outer finger of every half is a dummy with all four terminals on the source.
foreach x {-10.35 -3.45 3.45 10.35} {
    device sky130_fd_pr__pfet_01v8_lvt $x 0 {w 5 l 0.35 nf 6 viagt 100}

    # Tie the dummies to the outer stripes
    foreach {finger outer} {0 0 5 6} {
        set xf [expr {$x + ($finger - 2.5) * 0.64}]
        set xo [stripe $x 0.35 6 $outer]
        rect m1 [expr {$xo - 0.115}] -2.935 [expr {$xo + 0.115}] -2.5
        rect m1 $xo -2.935 $xf -2.705
    }

    # Strap sources on top and drains below
    for {set n 0} {$n <= 6} {incr n} {
        if {$n == 2 || $n == 4} {
            via via1 [stripe $x 0.35 6 $n] -1.25
        } else {
            via via1 [stripe $x 0.35 6 $n] 1.25
        }
    }
    rect m2 [expr {$x - 2.08}] 1.09 [expr {$x + 2.08}] 1.41
    rect m2 [expr {$x - 0.8}] -1.41 [expr {$x + 0.8}] -1.09

    # Bar the active gates above and below, and widen the spare dummy pads
    foreach y {2.82 -2.82} {
        rect m1 [expr {$x - 1.115}] [expr {$y - 0.115}] [expr {$x + 1.115}] [expr {$y + 0.115}]
    }
    foreach xf [list [expr {$x - 1.6}] [expr {$x + 1.6}]] {
        rect m1 [expr {$xf - 0.155}] 2.675 [expr {$xf + 0.155}] 2.965
    }

    # Put the guard ring on the source, on the side away from the centre
    set xo [expr {$x < 0 ? $x - 1.92 : $x + 1.92}]
    via via1 $xo 3.33
    rect m2 [expr {$xo - 0.16}] 1.25 [expr {$xo + 0.16}] 3.33

    # Drop the drains to the substrate tap
    set xd [expr {$x - 0.64}]
    rect m2 [expr {$xd - 0.16}] -4.6 [expr {$xd + 0.16}] -1.25
    via via1 $xd -4.6
}

# Join HOLD on the outer halves above the row, VREF on the inner ones
# below it, and bring VREF up on metal3
foreach {x y} {-10.35 4.3 10.35 4.3 -3.45 3.7 3.45 3.7} {
    via via1 $x 2.82
    rect m2 [expr {$x - 0.16}] 2.82 [expr {$x + 0.16}] $y
}
rect m2 -10.51 4.14 10.51 4.46
rect m2 -3.61 3.54 3.61 3.86
via via2 0 3.7
rect m3 -0.2 3.7 0.2 5.2

# Substrate tap between the rows
tap psc -16.0 17.8 -4.6
rect li 17.8 -4.685 18.3 -4.515

# Current sources, row A, on y = -9.5
# M2 (A) and M3 (B) share drains in pairs, with the two odd fingers in a
# short middle island. The pairs of the left island are mirrored into the
# right one with A and B exchanged, which puts both centroids within
# 0.03 um of x = 0.
set ya -9.5
device sky130_fd_pr__pfet_01v8 -7.505 $ya {w 4 l 0.5 nf 15 guard 0}
device sky130_fd_pr__pfet_01v8 0 $ya {w 4 l 0.5 nf 2 guard 0}
device sky130_fd_pr__pfet_01v8 7.505 $ya {w 4 l 0.5 nf 15 guard 0}
device sky130_fd_pr__pfet_01v8 16.195 $ya {w 4 l 0.5 nf 3 guard 0}

# Name every stripe of the row from left to right
set left_pairs {A B B A B A A}
set stripes {V V}
foreach pair $left_pairs { lappend stripes $pair V }
lappend stripes A V B V
foreach pair [lreverse $left_pairs] { lappend stripes [string map {A B B A} $pair] V }
lappend stripes V NBIAS V IBIAS V
set positions {}
for {set n 0} {$n < 16} {incr n} { lappend positions [stripe -7.505 0.5 15 $n] }
for {set n 0} {$n < 3} {incr n} { lappend positions [stripe 0 0.5 2 $n] }
for {set n 0} {$n < 16} {incr n} { lappend positions [stripe 7.505 0.5 15 $n] }
for {set n 0} {$n < 4} {incr n} { lappend positions [stripe 16.195 0.5 3 $n] }

# Strap each stripe to its bar
# VDDA has a bar on either side of the two output bars, so OUTS and OUTR
# see the same neighbours.
foreach net $stripes x $positions {
    switch $net {
        V { via via1 $x [expr {$ya + 1.5}]; via via1 $x [expr {$ya - 1.5}] }
        A { via via1 $x [expr {$ya + 0.5}] }
        B { via via1 $x [expr {$ya - 0.5}] }
        NBIAS - IBIAS { via via1 $x $ya }
    }
}
foreach {y first last} {1.5 -13.43 17.38 0.5 -11.85 10.27 -0.5 -10.27 11.85 -1.5 -13.43 17.38} {
    rect m2 [expr {$first - 0.16}] [expr {$ya + $y - 0.16}] [expr {$last + 0.16}] [expr {$ya + $y + 0.16}]
}

# Tie the end dummies to VDDA
foreach {xo xf} {-13.43 -13.035 13.43 13.035} {
    rect m1 [expr {$xo - 0.115}] [expr {$ya - 2.435}] [expr {$xo + 0.115}] [expr {$ya - 2}]
    rect m1 $xo [expr {$ya - 2.435}] $xf [expr {$ya - 2.205}]
}

# Bar the mirror gates on top, M1 as a diode
rect m1 -12.475 [expr {$ya + 2.205}] 12.475 [expr {$ya + 2.435}]
rect m1 15.965 [expr {$ya + 2.205}] 17.215 [expr {$ya + 2.435}]
rect m1 16.475 [expr {$ya + 2}] 16.705 [expr {$ya + 2.205}]

# Well and well tap, dropped from the lower VDDA bar
rect nwell -14.2 -13.0 18.1 -6.6
tap nsc -13.8 17.7 [expr {$ya - 3}]
foreach x {-13.43 13.43 17.38} {
    rect m2 [expr {$x - 0.16}] [expr {$ya - 3}] [expr {$x + 0.16}] [expr {$ya - 1.5}]
    via via1 $x [expr {$ya - 3}]
}

# Carry OUTS and OUTR down from the followers on metal3
foreach {x ytop ybottom} {-10.03 1.25 -9.0 10.03 1.25 -9.0 -3.13 1.25 -10.0 3.13 1.25 -10.0} {
    via via2 $x $ytop
    via via2 $x $ybottom
    rect m3 [expr {$x - 0.2}] $ybottom [expr {$x + 0.2}] $ytop
}

# Bring PGATE to the mirror bar and to M6
rect m2 -0.16 -6.3 15.565 -5.98
via via1 0 [expr {$ya + 2.32}]
rect m2 -0.16 [expr {$ya + 2.32}] 0.16 -6.14
via via1 15.405 [expr {$ya + 2.32}]
rect m2 15.245 [expr {$ya + 2.32}] 15.565 -6.14

# Output stage and sink bias, left column
# M8, M9 and M7 stand side by side with shared guard rings, and each
# source is joined to its ring in local interconnect.
device sky130_fd_pr__nfet_01v8_lvt -20.135 -9.025 {w 20 l 0.15 nf 1}
device sky130_fd_pr__nfet_01v8 -18.13 -15.775 {w 12 l 1 nf 1}
device sky130_fd_pr__nfet_01v8 -15.7 $ya {w 2 l 1 nf 1 viagt 100}
rect li -19.345 -15.86 -18.775 -15.69
rect li -16.915 [expr {$ya - 0.085}] -16.345 [expr {$ya + 0.085}]

# Wire M7 as a diode and feed NBIAS to M7 and M9
rect m1 -15.7 [expr {$ya + 1}] -14.94 [expr {$ya + 1.39}]
via via1 -15.055 $ya
via via1 -18.13 $ya
rect m2 -18.29 [expr {$ya - 0.16}] 15.17 [expr {$ya + 0.16}]

# Join HOLD_OUT, feed M8 from VDDA and from OUTS
via via1 -19.915 -14.0
via via1 -17.485 -14.0
rect m2 -19.915 -14.16 -17.485 -13.84
via via1 -20.355 [expr {$ya - 3}]
rect m2 -20.355 [expr {$ya - 3.16}] -13.43 [expr {$ya - 2.84}]
via via1 -20.135 1.31
rect m1 -20.28 -19.5 -19.99 -19.185
rect m2 -20.135 1.09 -12.27 1.41

# Ground the left column rings at the substrate tap
via via1 -15.7 -7.715
rect m2 -15.86 -7.715 -15.54 -4.6
via via1 -15.7 -4.6

# Gate line filter, four snakes of four legs under C1
# Rings of neighbouring resistors coincide. Each leg of 22.1 um gives the
# 90 um of the schematic once the bends are counted.
foreach x {20.3 24.27 28.24 32.21} {
    device sky130_fd_pr__res_xhigh_po_0p35 $x -8.0 {l 22.1 nx 4 snake 1}
    foreach end {-1.245 1.245} {
        via mcon [expr {$x + $end}] -19.31
    }
}
foreach {from to} {21.545 23.025 25.515 26.995 29.485 30.965} {
    rect m1 $from -19.455 $to -19.165
}
foreach x {19.055 33.455} {
    via via1 $x -19.31
}

# Bring IBIAS from M1 to R1 and PGATE from R4 to the PGATE line
rect m2 16.59 [expr {$ya - 0.16}] 19.215 [expr {$ya + 0.16}]
rect m2 18.895 -19.31 19.215 $ya
rect m2 15.565 -6.3 33.615 -5.98
rect m2 33.295 -19.31 33.615 -6.14

# C1 over the filter, top plate on PGATE and bottom plate on VDDA
device sky130_fd_pr__cap_mim_m3_1 26.3 -8.0 {w 25 l 25}
via via2 11.4 -6.14
via via3 11.4 -6.14
rect m3 11.15 -6.39 11.65 -5.89
rect m4 11.2 -6.34 13.5 -5.94
via via1 12.2 [expr {$ya - 3}]
via via2 12.2 [expr {$ya - 3}]
rect m3 12.0 [expr {$ya - 3.2}] 13.2 [expr {$ya - 2.8}]

# Label the ports
pin HOLD 1 metal2 -1 4.14 1 4.46
pin VREF 2 metal3 -0.2 4.8 0.2 5.2
pin OUTS 3 metal2 -1.5 [expr {$ya + 0.34}] -0.5 [expr {$ya + 0.66}]
pin OUTR 4 metal2 0.5 [expr {$ya - 0.66}] 1.5 [expr {$ya - 0.34}]
pin HOLD_OUT 5 metal2 -19.4 -14.16 -18.0 -13.84
pin IBIAS 6 metal2 18.895 -16 19.215 -15
pin VDDA 7 metal1 -1 [expr {$ya - 3.115}] 1 [expr {$ya - 2.885}]
pin VSSA 8 metal1 -1 -4.715 1 -4.485
save js_buffer

# js_core
start js_core

# Place the leaves, the strobe side away from the hold capacitor
place js_buffer 0 0
place js_sampling_switch -18.0 4.9
place js_edge_driver -33.0 8.2
place js_hold_cap -1 14.0

# Run GATE from the driver to the switch
rect m2 -26.1 4.74 -22.885 5.06
via via1 -22.885 4.9

# Run HOLD from the switch to the buffer, then up to the capacitor
rect m2 -14.8 4.14 -10.51 4.46
via via2 -2.0 4.3
via via3 -2.0 4.3
rect m3 -2.25 4.05 -1.75 4.55
rect m4 -2.2 4.1 -1.8 7.4

# Join VSSA of the switch, the driver and the capacitor to the buffer
via via1 -15.0 2.865
via via2 -15.0 2.865
via via2 -15.0 0.2
via via1 -15.0 -4.6
via via2 -15.0 -4.6
rect m3 -15.2 -4.6 -14.8 2.865
rect m2 -24.5 0.04 -15.0 0.36
via via1 -24.5 0.2
via via1 -6.9 -4.6
via via2 -6.9 -4.6
rect m3 -7.1 -4.6 -6.7 7.0

# Join VDDA of the driver to the buffer
via via1 -25.0 11.6
via via2 -25.0 11.6
rect m3 -25.2 -12.7 -24.8 11.6
rect m3 -25.2 -12.7 -20.9 -12.3
rect m2 -21.3 -12.66 -20.355 -12.34
via via2 -21.1 -12.5

# Label the ports of js_core on the leaves' metal
pins {
    IN metal2 -18.5 5.34 -17.5 5.66
    STROBE metal1 -33.615 8 -33.385 8.4
    VREF metal3 -0.2 4.8 0.2 5.2
    IBIAS metal2 18.895 -16 19.215 -15
    HOLD_OUT metal2 -19.4 -14.16 -18.0 -13.84
    OUTS metal2 -1.5 -9.16 -0.5 -8.84
    OUTR metal2 0.5 -10.16 1.5 -9.84
    HOLD metal2 -12.5 4.14 -11.5 4.46
    GATE metal2 -25 4.74 -24 5.06
    VDDA metal3 -25.2 -5 -24.8 -4
    VSSA metal3 -15.2 -2 -14.8 -1
}
save js_core
gds write js_core

quit -noprompt
