# Attenuator pair layout

source [file join [file dirname [info script]] draw.tcl]

start js_attenuator_pair

# Set the pitch and pattern
set step 20.0
set inner {
    A2 B2 B1 A2 B2
    B2 A1 B2 A1 A2
    B2 A2 D  A2 B2
    A2 B1 A2 B1 A2
    B2 A2 A1 B2 B2
}

# Put dummies round the pattern
for {set j 3} {$j >= -3} {incr j -1} {
    for {set i -3} {$i <= 3} {incr i} {
        if {abs($i) == 3 || abs($j) == 3} {
            set unit($i,$j) D
        } else {
            set unit($i,$j) [lindex $inner [expr {(2 - $j) * 5 + $i + 2}]]
        }
    }
}

# Draw and connect the units
# DIVA and DIVB take alternate channels, DIVA those above the even rows,
# so each plate reaches a channel of its own net and the two nets never
# run side by side.
foreach key [array names unit] {
    lassign [split $key ,] i j
    set kind $unit($key)
    set x [expr {$i * $step}]
    set y [expr {$j * $step}]
    set width [expr {$kind in {A1 B1} ? 15.9 : 14.6}]
    set half [expr {$width / 2.0}]
    device sky130_fd_pr__cap_mim_m3_1 $x $y [list w $width l $width]

    # Short the dummy plates
    if {$kind eq "D"} {
        rect m4 [expr {$x + $half - 2}] [expr {$y - 1}] [expr {$x + $half + 0.91}] [expr {$y + 1}]
        continue
    }

    # Reach the divider channel
    set up [expr {($j % 2 == 0) == [string match A* $kind]}]
    if {$up} {
        rect m4 [expr {$x - 0.5}] [expr {$y + $half - 1}] [expr {$x + 0.5}] [expr {$y + $step / 2}]
    } else {
        rect m4 [expr {$x - 0.5}] [expr {$y - $step / 2}] [expr {$x + 0.5}] [expr {$y - $half + 1}]
    }

    # Drop C1 bottoms to metal2
    if {$kind in {A1 B1}} {
        via via2 [expr {$x + $half - 0.11}] $y
        lappend taps($kind,$j) [expr {$x + $half - 0.11}]
    }
}

# Join VSSA plates along rows
for {set j -3} {$j <= 3} {incr j} {
    for {set i -3} {$i < 3} {incr i} {
        if {$unit($i,$j) ni {A1 B1} && $unit([expr {$i + 1}],$j) ni {A1 B1}} {
            set x [expr {$i * $step}]
            rect m3 [expr {$x + 7}] [expr {$j * $step - 1}] [expr {$x + $step - 7}] [expr {$j * $step + 1}]
        }
    }
}

# Join the rows at the sides and in the middle
# The C1 units cut the two middle C2 units off from their rows, so they
# hang on the centre dummy.
foreach {i j} {-3 -3 -3 -2 -3 -1 -3 0 -3 1 -3 2 3 -3 3 -2 3 -1 3 0 3 1 3 2 0 -1 0 0} {
    set x [expr {$i * $step}]
    set y [expr {$j * $step}]
    rect m3 [expr {$x - 1}] [expr {$y + 7}] [expr {$x + 1}] [expr {$y + $step - 7}]
}

# Run the divider buses
# Each bus runs from its own trunk to 1 um short of the other one, so
# both nets have the same length of bus over the same plates.
set edge 73.0
set trunk 71.0
foreach j {2 0 -2} {
    set above [expr {($j + 0.5) * $step}]
    set below [expr {($j - 0.5) * $step}]
    rect m4 -$edge [expr {$above - 0.5}] [expr {$trunk - 1}] [expr {$above + 0.5}]
    rect m4 [expr {1 - $trunk}] [expr {$below - 0.5}] $edge [expr {$below + 0.5}]
}

# Draw the bias strings
# Each resistor has eight legs of 22.53 um, which Magic extracts as the
# 177 um of the schematic once the bends are counted. Neighbouring rings
# coincide.
set yr -82.5
set yt [expr {$yr - 10.185}]
set bottom -95.5
for {set k 0} {$k < 8} {incr k} {
    set x [expr {($k - 3.5) * 7.29}]
    device sky130_fd_pr__res_high_po_0p35 $x $yr {l 22.53 nx 8 snake 1}
    via mcon [expr {$x - 2.905}] $yt
    via mcon [expr {$x + 2.905}] $yt
    lappend ends [expr {$x - 2.905}] [expr {$x + 2.905}]
}

# Chain the resistors
for {set k 1} {$k < 15} {incr k 2} {
    rect m1 [lindex $ends $k] [expr {$yt - 0.145}] [lindex $ends [expr {$k + 1}]] [expr {$yt + 0.145}]
}

# Drop VBIAS to the edge
rect m1 -0.2 $bottom 0.2 $yt

# Lift both ends to metal4
foreach x [list [lindex $ends 0] [lindex $ends end]] {
    via via1 $x $yt
    via via2 $x $yt
    via via3 $x $yt
    rect m3 [expr {$x - 0.3}] [expr {$yt - 0.3}] [expr {$x + 0.3}] [expr {$yt + 0.3}]
}

# Drop the divider trunks
# Both trunks reach the top bus, so they are of one length.
set top [expr {2.5 * $step + 0.5}]
rect m4 -$edge $bottom -$trunk $top
rect m4 $trunk $bottom $edge $top

# Feed the strings
rect m4 -$trunk [expr {$yt - 0.5}] [lindex $ends 0] [expr {$yt + 0.5}]
rect m4 [lindex $ends end] [expr {$yt - 0.5}] $trunk [expr {$yt + 0.5}]

# Gather the inputs on metal2
set outer 77.0
foreach key [array names taps] {
    lassign [split $key ,] kind j
    set y [expr {$j * $step}]
    if {$kind eq "A1"} {
        rect m2 -$outer [expr {$y - 0.25}] [expr {[tcl::mathfunc::max {*}$taps($key)] + 0.185}] [expr {$y + 0.25}]
        rect m2 -$outer $bottom [expr {1 - $outer}] [expr {$y + 0.25}]
    } else {
        rect m2 [expr {[tcl::mathfunc::min {*}$taps($key)] - 0.185}] [expr {$y - 0.25}] $outer [expr {$y + 0.25}]
        rect m2 [expr {$outer - 1}] $bottom $outer [expr {$y + 0.25}]
    }
}

# Tie the rings to VSSA
set ring [expr {$yr + 11.83}]
via mcon 0 $ring
via via1 0 $ring
via via2 0 $ring
rect m3 -1 [expr {$ring - 0.185}] 1 [expr {-3 * $step - 7}]

# Label the ports
set y1 [expr {$bottom + 1}]
rect m3 -1 [expr {3 * $step + 7}] 1 [expr {3 * $step + 8}]
pin INA 1 metal2 -$outer $bottom [expr {1 - $outer}] $y1
pin DIVA 2 metal4 -$edge $bottom -$trunk $y1
pin INB 3 metal2 [expr {$outer - 1}] $bottom $outer $y1
pin DIVB 4 metal4 $trunk $bottom $edge $y1
pin VBIAS 5 metal1 -0.2 $bottom 0.2 $y1
pin VSSA 6 metal3 -1 [expr {3 * $step + 7.5}] 1 [expr {3 * $step + 8}]
save js_attenuator_pair

quit -noprompt
