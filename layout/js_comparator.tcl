# jelly-strobe comparator layout

source [file join [file dirname [info script]] draw.tcl]

start js_comparator

# Place a device by its gate centre
# With one poly contact the generator centres the bounding box, which moves
# the gate by half the difference in reach: 0.155 um for an nfet and 0.18 um
# for a pfet.
proc transistor {type x y params} {
    set shift [expr {[string match p* $type] ? 0.18 : 0.155}]
    set top [expr {[dict exists $params topc] ? [dict get $params topc] : 1}]
    set bottom [expr {[dict exists $params botc] ? [dict get $params botc] : 1}]
    set y [expr {$y - ($bottom - $top) * $shift}]
    device sky130_fd_pr__$type $x $y [dict merge {l 0.15 nf 1 guard 0} $params]
}

# Draw on one side of the axis, x given as the distance from it
# Side -1 is the M side (INP, DRAINM, OUTM), side 1 the P side.
proc side_rect {side layer x1 y1 x2 y2} {
    rect $layer [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}
proc side_via {side kinds x y} {
    foreach kind $kinds {
        via $kind [expr {$side * $x}] $y
    }
}
proc side_transistor {side type x y params} {
    transistor $type [expr {$side * $x}] $y $params
}

# Rows and rails
# The gap between the nfet and pfet rows of the StrongARM holds the two
# tracks where the latch outputs cross, each 0.84 um from its row.
set edge 10.2
set top 3.6
set row_n -5.0
set row_p [expr {$row_n - 4.5}]
set track_upper [expr {$row_n - 2.0}]
set track_lower [expr {$row_n - 2.5}]
set rail_vdda [expr {$row_p - 2.3}]
set row_p2 [expr {$rail_vdda - 2.0}]
set row_n2 [expr {$row_p2 - 2.6}]
set track_q [expr {$row_p2 - 1.05}]
set track_qb [expr {$row_p2 - 1.55}]
set rail_vssa [expr {$row_n2 - 1.5}]
set bottom [expr {$rail_vssa - 0.3}]

# Draw the input pair, eight fingers of W 4 in one diffusion
# Stripes from left to right: TAIL DRAINM TAIL DRAINP TAIL DRAINP TAIL DRAINM
# TAIL. INP takes the outer two fingers on each side and INN the middle four,
# so both halves are centred on the axis.
device sky130_fd_pr__nfet_01v8_lvt 0 0 {w 4 l 0.5 nf 8 guard 0 viagate 0}
proc finger {n} { expr {($n - 3.5) * 0.79} }

# Draw dummies on their own diffusion, every terminal on VSSA
foreach x {-4.13 4.13} {
    device sky130_fd_pr__nfet_01v8_lvt $x 0 {w 4 l 0.5 nf 1 guard 0 viagate 0}
    foreach y {1.9 -1.9} {
        rect li [expr {$x - 0.48}] $y [expr {$x + 0.48}] [expr {$y > 0 ? 3.0 : -3.0}]
    }
}

# Tap the substrate above and below the pair, joined at the sides
tap psc -5.6 5.6 3.0
tap psc -9.9 9.9 -3.0
foreach x {-5.6 5.6} {
    rect m1 [expr {$x - 0.115}] -3.0 [expr {$x + 0.115}] 3.0
}

# Bar INP over the top contacts and INN over the bottom ones
# Each bar also runs over the other input's idle pads, so the two gate nets
# see the same metal.
rect m1 -5.16 2.16 [expr {[finger 7] + 0.25}] 2.39
rect m1 [expr {[finger 0] - 0.25}] -2.39 5.16 -2.16
foreach n {0 1 6 7} {
    rect mcon [expr {[finger $n] - 0.085}] 2.19 [expr {[finger $n] + 0.085}] 2.36
}
foreach n {2 3 4 5} {
    rect mcon [expr {[finger $n] - 0.085}] -2.36 [expr {[finger $n] + 0.085}] -2.19
}

# Run the inputs up to the top edge
via via1 -5.0 2.275
via via1 5.0 -2.275
foreach x {-5.0 5.0} {
    rect m2 [expr {$x - 0.16}] -2.435 [expr {$x + 0.16}] $top
}

# Strap TAIL, DRAINM and DRAINP on metal2
# DRAINM runs above TAIL and DRAINP below it, each strap a half turn of the
# other, with its riser over an end TAIL stripe.
foreach n {0 2 4 6 8} {
    via via1 [stripe 0 0.5 8 $n] 0
}
foreach n {1 7} {
    via via1 [stripe 0 0.5 8 $n] 1.2
}
foreach n {3 5} {
    via via1 [stripe 0 0.5 8 $n] -1.2
}
rect m2 -3.32 -0.16 3.32 0.16
rect m2 -3.345 1.04 2.53 1.36
rect m2 -2.53 -1.36 3.345 -1.04
via via2 0 0
via via2 -3.16 1.2
via via2 3.16 -1.2

# Drop TAIL on the axis and the drains at the ends
# The TAIL riser starts above the DRAINM strap, so it crosses both drains
# alike. The drain risers start above the INP bar, so each crosses both
# gate bars.
rect m3 -0.2 [expr {$row_n + 0.2}] 0.2 1.4
rect m3 -3.36 [expr {$row_n + 0.6}] -2.96 2.6
rect m3 2.96 [expr {$row_n + 0.6}] 3.36 2.6

# Split the tail into two devices of W 1 either side of the axis
# This keeps TAIL on the axis. Their sources rise to the tap.
foreach side {-1 1} {
    side_transistor $side nfet_01v8 0.6 $row_n {w 1 topc 0}
    side_via $side via1 0.38 [expr {$row_n + 0.2}]
    side_rect $side m1 0.705 [expr {$row_n + 0.5}] 0.935 -3.0
}
rect m2 -0.54 [expr {$row_n + 0.04}] 0.54 [expr {$row_n + 0.36}]
via via2 0 [expr {$row_n + 0.2}]

# Bar the tail gates and bring CLK up the axis
rect m1 -0.745 [expr {$row_n - 0.89}] 0.745 [expr {$row_n - 0.66}]
foreach y [list [expr {$row_n - 0.775}] [expr {$row_p - 1.7}]] {
    via via1 0 $y
    via via2 0 $y
}
rect m3 -0.2 $bottom 0.2 [expr {$row_n - 0.775}]

# StrongARM halves
foreach side {-1 1} {

    # Latch pull-down and pull-up on one gate column
    side_transistor $side nfet_01v8 2.94 $row_n {w 2 topc 0}
    side_transistor $side pfet_01v8 2.94 $row_p {w 2 botc 0}
    side_rect $side m1 2.795 [expr {$row_n - 1.16}] 3.085 [expr {$row_p + 1.205}]

    # Resets of the latch output and of the pair drain
    side_transistor $side pfet_01v8 1.5 $row_p {w 1 topc 0}
    side_transistor $side pfet_01v8 4.4 $row_p {w 1 topc 0}

    # Land the drain riser on the pull-down and carry it to its reset
    set landing [expr {$row_n + 0.6}]
    set reset [expr {$row_p + 0.25}]
    side_via $side {via1 via2} 3.16 $landing
    side_rect $side m2 3.16 [expr {$landing - 0.16}] 4.34 [expr {$landing + 0.16}]
    side_rect $side m2 4.02 $landing 4.34 $reset
    side_via $side via1 4.18 $reset

    # Join the latch output drains
    set upper [expr {$row_n - 0.6}]
    set lower [expr {$row_p + 0.5}]
    side_via $side {via1 via2} 2.72 $upper
    side_via $side {via1 via2} 2.72 $lower
    side_rect $side m3 2.52 $upper 2.92 $lower
    side_rect $side m2 1.72 [expr {$lower - 0.16}] 2.72 [expr {$lower + 0.16}]
    side_via $side via1 1.72 $reset

    # Drop the pull-up and reset sources to VDDA
    foreach {x y} {1.28 -0.25 4.62 -0.25 3.16 -0.7} {
        set y [expr {$row_p + $y}]
        side_via $side via1 $x $y
        side_rect $side m2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $rail_vdda
        side_via $side via1 $x $rail_vdda
    }

    # Bar the reset gates below the row
    foreach x {1.5 4.4} {
        side_rect $side m1 [expr {$x - 0.115}] [expr {$row_p - 0.82}] [expr {$x + 0.115}] [expr {$row_p - 1.7}]
    }
    side_rect $side m1 0 [expr {$row_p - 1.815}] 4.545 [expr {$row_p - 1.585}]
}

# Cross the latch outputs between the rows
# OUTM takes the upper track, nearer the pull-downs, to the P-side gate
# column. With OUTP there instead, the extracted offset read 0.13 to 0.21 mV
# against under 0.06 mV, from the drains' couplings to the two tracks.
foreach {side track} [list -1 $track_lower 1 $track_upper] {
    side_via $side via1 2.94 $track
    side_via $side via2 -2.72 $track
    side_rect $side m2 3.1 [expr {$track - 0.16}] -2.905 [expr {$track + 0.16}]
}

# Buffer each latch output with two inverters
foreach side {-1 1} {
    foreach x {5.6 7.0} {
        side_transistor $side nfet_01v8 $x $row_n {w 0.5 topc 0}
        side_transistor $side pfet_01v8 $x $row_p {w 1 botc 0}
        side_rect $side m1 [expr {$x - 0.145}] [expr {$row_n - 0.41}] [expr {$x + 0.145}] [expr {$row_p + 0.705}]

        # Tie the sources to the rails and take the drains out on metal2
        set inner [expr {$x - 0.22}]
        set outer [expr {$x + 0.22}]
        side_rect $side m1 [expr {$inner - 0.115}] [expr {$row_n + 0.25}] [expr {$inner + 0.115}] -3.0
        side_rect $side m1 [expr {$inner - 0.115}] [expr {$row_p - 0.5}] [expr {$inner + 0.115}] $rail_vdda
        side_via $side via1 $outer $row_n
        side_via $side via1 $outer $row_p
    }

    # Feed the latch output to the first inverter
    set feed [expr {$row_p + 0.9}]
    side_rect $side m3 2.52 [expr {$feed - 0.2}] 5.1 [expr {$feed + 0.2}]
    side_via $side {via2 via1} 4.9 $feed
    side_rect $side m1 4.9 [expr {$feed - 0.115}] 5.6 [expr {$feed + 0.115}]

    # Join STAGEM and feed it to the second inverter
    side_rect $side m2 5.66 $row_n 5.98 $row_p
    set feed [expr {$row_n - 1.6}]
    side_rect $side m2 5.82 [expr {$feed - 0.16}] 6.4 [expr {$feed + 0.16}]
    side_via $side via1 6.4 $feed
    side_rect $side m1 6.4 [expr {$feed - 0.115}] 7.0 [expr {$feed + 0.115}]

    # Drop LATCHM to the SR latch on metal3
    side_via $side via2 7.22 $row_n
    side_via $side via2 7.22 $row_p
    side_rect $side m3 7.02 $track_q 7.42 $row_n
}

# Run the VDDA rail in the n-well
tap nsc -9.9 9.9 $rail_vdda
rect m1 -$edge [expr {$rail_vdda - 0.115}] $edge [expr {$rail_vdda + 0.115}]
rect nwell -$edge [expr {$row_p2 - 1.4}] $edge [expr {($row_n + $row_p) / 2}]

# Draw the SR latch, a NAND on each side
foreach side {-1 1} {
    foreach x {5.5 7.22} {
        side_transistor $side pfet_01v8 $x $row_p2 {w 1 topc 0}
        side_transistor $side nfet_01v8 $x $row_n2 {w 1 botc 0}
        side_rect $side m1 [expr {$x - 0.145}] [expr {$row_p2 - 0.705}] [expr {$x + 0.145}] [expr {$row_n2 + 0.66}]

        # Tie the pull-up source to VDDA
        set outer [expr {$x + 0.22}]
        side_rect $side m1 [expr {$outer - 0.115}] [expr {$row_p2 + 0.5}] [expr {$outer + 0.115}] $rail_vdda
    }

    # Tie the pull-down source to VSSA and join the stack node
    side_rect $side m1 7.325 [expr {$row_n2 - 0.5}] 7.555 $rail_vssa
    side_rect $side m1 5.72 [expr {$row_n2 - 0.115}] 7.0 [expr {$row_n2 + 0.115}]

    # Join the NAND output
    side_via $side via1 7.0 $row_p2
    side_via $side {via1 via2} 5.28 $row_p2
    side_via $side {via1 via2} 5.28 $row_n2
    side_rect $side m2 5.28 [expr {$row_p2 - 0.16}] 7.0 [expr {$row_p2 + 0.16}]
    side_rect $side m3 5.08 $row_n2 5.48 $row_p2

    # Land LATCHM on its gate column
    side_via $side {via1 via2} 7.22 $track_q
}

# Cross Q and QB between the rows
# QB runs on to the output stage. Its track reaches as far on the M side,
# so that LATCHM and LATCHP both pass under it.
via via2 -5.28 $track_q
via via1 5.5 $track_q
rect m2 -5.28 [expr {$track_q - 0.16}] 5.66 [expr {$track_q + 0.16}]
via via2 5.28 $track_qb
via via1 -5.5 $track_qb
rect m2 -8.46 [expr {$track_qb - 0.16}] 8.46 [expr {$track_qb + 0.16}]

# Draw the output inverter beside the P-side NAND
set x_out 8.9
transistor pfet_01v8 $x_out $row_p2 {w 2 topc 0}
transistor nfet_01v8 $x_out $row_n2 {w 1 botc 0}
rect m1 [expr {$x_out - 0.145}] [expr {$row_p2 - 1.205}] [expr {$x_out + 0.145}] [expr {$row_n2 + 0.66}]

# Merge the two gate contacts in poly
# The wide pull-up leaves them closer than the poly spacing.
rect poly [expr {$x_out - 0.165}] [expr {$row_p2 - 1.485}] [expr {$x_out + 0.165}] [expr {$row_n2 + 0.94}]

# Land QB beside the gate column, clear of OUT
rect m1 8.3 [expr {$track_qb - 0.115}] $x_out [expr {$track_qb + 0.115}]
via via1 8.3 $track_qb

# Tie the sources to the rails and take OUT to the bottom edge
rect m1 [expr {$x_out - 0.335}] [expr {$row_p2 + 1.0}] [expr {$x_out - 0.105}] $rail_vdda
rect m1 [expr {$x_out - 0.335}] [expr {$row_n2 - 0.5}] [expr {$x_out - 0.105}] $rail_vssa
via via1 [expr {$x_out + 0.22}] $row_p2
via via1 [expr {$x_out + 0.22}] $row_n2
rect m2 [expr {$x_out + 0.06}] $bottom [expr {$x_out + 0.38}] $row_p2

# Run the VSSA rail and join it to the pair's bottom tap at both edges
# Each strap drops to the rail in metal1, which keeps the VSSA pin clear of
# vias.
tap psc -9.9 9.9 $rail_vssa
rect m1 -$edge [expr {$rail_vssa - 0.115}] $edge [expr {$rail_vssa + 0.115}]
foreach x {-9.9 9.9} {
    set drop [expr {$rail_vssa + 0.6}]
    via via1 $x -3.0
    via via1 $x $drop
    rect m2 [expr {$x - 0.16}] $drop [expr {$x + 0.16}] -3.0
    rect m1 [expr {$x - 0.16}] $rail_vssa [expr {$x + 0.16}] $drop
}

# Label the ports
pins [list \
    INP metal2 -5.16 [expr {$top - 0.5}] -4.84 $top \
    INN metal2 4.84 [expr {$top - 0.5}] 5.16 $top \
    CLK metal3 -0.2 $bottom 0.2 [expr {$bottom + 0.5}] \
    OUT metal2 [expr {$x_out + 0.06}] $bottom [expr {$x_out + 0.38}] [expr {$bottom + 0.5}] \
    VDDA metal1 -$edge [expr {$rail_vdda - 0.115}] [expr {0.3 - $edge}] [expr {$rail_vdda + 0.115}] \
    VSSA metal1 -$edge [expr {$rail_vssa - 0.115}] [expr {0.3 - $edge}] [expr {$rail_vssa + 0.115}] \
]
save js_comparator

quit -noprompt
