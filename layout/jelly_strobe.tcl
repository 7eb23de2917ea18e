# jelly-strobe macro top cell

source [file join [file dirname [info script]] draw.tcl]

start jelly_strobe

# Paint a vertical substrate tap strip from y1 to y2 on centre line x
proc wall {x y1 y2} {
    rect psubdiff [expr {$x - 0.205}] [expr {$y1 - 0.12}] [expr {$x + 0.205}] [expr {$y2 + 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect psc [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect m1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y2 + 0.06}]
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Stack vias from metal1 up to metal5 on x y
proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via3 $x $y
    via via4 $x $y
}

# Label a net on metal drawn over a rectangle
proc tag {name layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    label $name c $layer
}

# Place the front end at the origin and the core under its mux
# The core's input pad lies straight under the mux output, and the top
# strip of the hold node's guard ring runs between the two.
set core_x 13.1
set core_y -147.0
set core_bottom [expr {$core_y - 22.77}]
place js_front_end 0 0
place js_core $core_x $core_y

# Place the comparator below the core, its axis between two risers
# The OUTS and OUTR risers stand 3.45 um either side of this axis, so the
# two routes down to the inputs are mirror images. The bounding box, the x
# of the inputs, CLK and OUT, and the y of the input landing and the rails
# are read from js_comparator, relative to its origin.
set cmp_box {-10.2 -18.2 10.2 3.6}
set cmp_input 5.0
set cmp_landing 3.3
set cmp_clk 0.0
set cmp_out 9.12
set cmp_vdda -11.8
set cmp_vssa -17.9
lassign $cmp_box cmp_left cmp_low cmp_right cmp_high
set cmp_axis [expr {$core_x - 6.58}]
set cmp_y [expr {$core_bottom - 2.4 - $cmp_high}]
place js_comparator $cmp_axis $cmp_y

# Set the guard ring and the edges
set ring_left [expr {$cmp_axis + $cmp_left - 1.2}]
set ring_right [expr {$cmp_axis + $cmp_right + 1.2}]
set ring_top [expr {$core_bottom - 1.2}]
set ring_bottom [expr {$cmp_y + $cmp_low - 1.2}]
set bottom [expr {$ring_bottom - 1.5}]
set strap_top -103.0
set left -92.5
set right 82.0

# Routes of HOLD, DIVA, DIVB, MUX, OUTS and OUTR keep at least 5 um from
# any GATE, STROBE or CMP_CLK metal and cross none of it, so no shield is
# drawn. Only MUX comes closer, where it lands on the switch's own input
# strip between the gate bars.

# Run MUX from the mux output down to the switch input
# The input strip is carried past the switch ring to a pad, so metal3 lands
# on it clear of the switch's gate bars, through eight via2 cuts.
set in_y [expr {$core_y + 5.5}]
rect m2 [expr {$core_x - 14.3}] [expr {$in_y - 0.16}] 0.4 [expr {$in_y + 0.16}]
rect m2 -0.4 [expr {$in_y - 0.6}] 0.4 [expr {$in_y + 1.15}]
rect via2 -0.36 [expr {$in_y - 0.56}] 0.36 [expr {$in_y + 1.11}]
rect m3 -0.4 [expr {$in_y - 0.6}] 0.4 -123.0
rect m3 -0.3 -123.2 0.3 -122.0
tag MUX metal3 -0.4 -130 0.4 -129

# Run OUTS and OUTR down to the comparator inputs
set landing [expr {$cmp_y + $cmp_landing}]
foreach {net side} {OUTS -1 OUTR 1} {
    set x [expr {$cmp_axis + $side * 3.45}]
    set xin [expr {$cmp_axis + $side * $cmp_input}]
    via via3 $x [expr {$core_y - 8.7}]
    rect m4 [expr {$x - 0.2}] [expr {$landing - 0.2}] [expr {$x + 0.2}] [expr {$core_y - 8.5}]
    rect m4 $x [expr {$landing - 0.2}] $xin [expr {$landing + 0.2}]
    via via3 $xin $landing
    via via2 $xin $landing
    rect m3 [expr {$xin - 0.25}] [expr {$landing - 0.25}] [expr {$xin + 0.25}] [expr {$landing + 0.25}]
    tag $net metal4 [expr {$x - 0.2}] [expr {$core_bottom - 0.5}] [expr {$x + 0.2}] $core_bottom
}

# Take CMP_CLK and CMP_OUT down to the bottom edge
set clk_x [expr {$cmp_axis + $cmp_clk}]
set out_x [expr {$cmp_axis + $cmp_out}]
rect m3 [expr {$clk_x - 0.2}] $bottom [expr {$clk_x + 0.2}] [expr {$cmp_y + $cmp_low + 0.5}]
rect m2 [expr {$out_x - 0.16}] $bottom [expr {$out_x + 0.16}] [expr {$cmp_y + $cmp_low + 0.5}]

# Take STROBE from the driver input out to the bottom edge
set strobe_x -30.0
set strobe_y [expr {$core_y + 5.6}]
via via1 [expr {$core_x - 33.5}] $strobe_y
rect m2 $strobe_x [expr {$strobe_y - 0.2}] [expr {$core_x - 33.34}] [expr {$strobe_y + 0.2}]
rect m2 [expr {$strobe_x - 0.2}] $bottom [expr {$strobe_x + 0.2}] [expr {$strobe_y + 0.2}]

# Take HOLD_OUT out to the bottom edge between STROBE and the comparator
set hold_out_x -20.0
set hold_out_y [expr {$core_y - 14.0}]
via via2 [expr {$core_x - 18.7}] $hold_out_y
rect m3 [expr {$hold_out_x - 0.2}] [expr {$hold_out_y - 0.2}] [expr {$core_x - 18.5}] [expr {$hold_out_y + 0.2}]
rect m3 [expr {$hold_out_x - 0.2}] $bottom [expr {$hold_out_x + 0.2}] [expr {$hold_out_y + 0.2}]

# Take VREF and IBIAS out to the right edge
# VREF steps up past the hold capacitor, since unrelated metal3 must keep
# 1.34 um from either MIM's top plate.
set vref_y [expr {$core_y + 6.2}]
rect m3 [expr {$core_x - 0.2}] [expr {$core_y + 5.0}] [expr {$core_x + 9.0}] [expr {$core_y + 5.4}]
rect m3 [expr {$core_x + 8.6}] [expr {$core_y + 5.0}] [expr {$core_x + 9.0}] $vref_y
rect m3 [expr {$core_x + 8.6}] [expr {$vref_y - 0.2}] $right [expr {$vref_y + 0.2}]
set ibias_y [expr {$core_y - 21.25}]
rect m2 [expr {$core_x + 18.895}] [expr {$ibias_y - 0.25}] [expr {$core_x + 19.215}] [expr {$core_y - 19.3}]
rect m2 [expr {$core_x + 18.895}] [expr {$ibias_y - 0.25}] $right [expr {$ibias_y + 0.25}]

# Take TEST_SEL and VTEST out to the right edge
via via1 7.2 -106.26
rect m2 7.04 -106.46 $right -106.06
rect m2 76 -96.5 $right -95.5

# Run the supply straps on metal5 over the core's supply risers
# They stop short of the divider buses, so DIVA and DIVB see no strap.
set vdda_x [expr {$core_x - 25.0}]
set vssa_x [expr {$core_x - 15.0}]
foreach x [list $vdda_x $vssa_x] {
    rect m5 [expr {$x - 2}] $bottom [expr {$x + 2}] $strap_top
}

# Join the front end's VSSA riser to its strap
via via3 -0.7 -103.75
via via4 -0.7 -103.75

# Join the front end's VDDA from the mux well tap to its strap
# The metal4 link runs as far to the right as to the left, so it crosses
# the DIVA and DIVB risers alike.
via via1 -0.8 -109.07
via via2 -0.8 -109.07
rect m3 -1.05 -109.32 -0.55 -108.82
via via3 -0.8 -109.07
rect m4 $vdda_x -109.37 [expr {-$vdda_x}] -108.77
via via4 $vdda_x -109.07

# Join the core's supply risers to the straps
# Each riser takes a row of via3 cuts along its free length, clear of the
# via2 cuts that the core puts on it.
foreach {x y1 y2} [list $vdda_x -12.0 11.0 $vssa_x -4.1 -0.3 $vssa_x 0.7 2.3] {
    rect via3 [expr {$x - 0.16}] [expr {$core_y + $y1}] [expr {$x + 0.16}] [expr {$core_y + $y2}]
    rect m4 [expr {$x - 0.2}] [expr {$core_y + $y1 - 0.04}] [expr {$x + 0.2}] [expr {$core_y + $y2 + 0.04}]
}
foreach {x y} [list $vdda_x -155 $vdda_x -145 $vdda_x -137 $vssa_x -150 $vssa_x -146] {
    via via4 $x $y
}

# Tap the substrate between the front end and the core
# The strip's middle is the top side of the hold node's guard ring.
set hold_top [expr {$core_y + 22.4}]
tap psc [expr {$left + 2}] [expr {$right - 2}] $hold_top
stack $vssa_x $hold_top

# Ring the switch, the hold capacitor and the follower inputs
# The sides run beside the driver and the filter. The switch's own ring
# closes the lower left and the follower row's substrate tap the bottom.
# Four tap patches close the gaps between these pieces and the output
# column's rings.
wall [expr {$core_x - 22.29}] [expr {$core_y + 7.3}] [expr {$hold_top + 0.085}]
wall [expr {$core_x + 15.6}] [expr {$core_y - 4.2}] [expr {$hold_top + 0.085}]
rect psubdiff [expr {$core_x - 22.495}] [expr {$core_y + 6.9}] [expr {$core_x - 22.085}] [expr {$core_y + 7.3}]
rect psubdiff [expr {$core_x + 15.395}] [expr {$core_y - 4.5}] [expr {$core_x + 15.805}] [expr {$core_y - 4.2}]
rect psubdiff [expr {$core_x - 21.01}] [expr {$core_y + 1.7}] [expr {$core_x - 20.6}] [expr {$core_y + 2.9}]
rect psubdiff [expr {$core_x - 16.1}] [expr {$core_y - 7.7}] [expr {$core_x - 15.3}] [expr {$core_y - 4.7}]

# Ring the comparator, the bottom side running the full width
tap psc $ring_left $ring_right $ring_top
tap psc [expr {$left + 2}] [expr {$right - 2}] $ring_bottom
foreach x [list $ring_left $ring_right] {
    wall $x [expr {$ring_bottom - 0.085}] [expr {$ring_top + 0.085}]
}
stack $vssa_x $ring_top
stack $vssa_x $ring_bottom

# Tie the comparator's rails to the ring and the VDDA strap
# VDDA crosses the ring on metal3.
set y [expr {$cmp_y + $cmp_vssa}]
rect m1 $ring_left [expr {$y - 0.115}] [expr {$cmp_axis + $cmp_left}] [expr {$y + 0.115}]
set y [expr {$cmp_y + $cmp_vdda}]
set x [expr {$cmp_axis + $cmp_left + 0.9}]
via via1 $x $y
via via2 $x $y
rect m3 $vdda_x [expr {$y - 0.2}] $x [expr {$y + 0.2}]
via via3 $vdda_x $y
via via4 $vdda_x $y

# Label the ports at the edges
pins [list \
    VDDA metal5 [expr {$vdda_x - 2}] $bottom [expr {$vdda_x + 2}] $strap_top \
    VSSA metal5 [expr {$vssa_x - 2}] $bottom [expr {$vssa_x + 2}] $strap_top \
    VRAIL metal1 $left -101.52 [expr {$left + 1}] -99.475 \
    VTEST metal2 [expr {$right - 1}] -96.5 $right -95.5 \
    VBIAS metal2 [expr {$right - 1}] -98.5 $right -98.0 \
    IBIAS metal2 [expr {$right - 1}] [expr {$ibias_y - 0.25}] $right [expr {$ibias_y + 0.25}] \
    TEST_SEL metal2 [expr {$right - 1}] -106.46 $right -106.06 \
    STROBE metal2 [expr {$strobe_x - 0.2}] $bottom [expr {$strobe_x + 0.2}] [expr {$bottom + 1}] \
    CMP_CLK metal3 [expr {$clk_x - 0.2}] $bottom [expr {$clk_x + 0.2}] [expr {$bottom + 1}] \
    VREF metal3 [expr {$right - 1}] [expr {$vref_y - 0.2}] $right [expr {$vref_y + 0.2}] \
    HOLD_OUT metal3 [expr {$hold_out_x - 0.2}] $bottom [expr {$hold_out_x + 0.2}] [expr {$bottom + 1}] \
    CMP_OUT metal2 [expr {$out_x - 0.16}] $bottom [expr {$out_x + 0.16}] [expr {$bottom + 1}] \
]
save jelly_strobe

quit -noprompt
