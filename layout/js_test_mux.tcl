# jelly-strobe test mux

source [file join [file dirname [info script]] draw.tcl]

start js_test_mux

# Draw MN0 and mirror it
# The generator has no mirror option, so flip the paint in place before
# anything else is drawn near it.
device sky130_fd_pr__nfet_01v8 -3.45 0 {w 5 l 0.15 nf 12 viagb 100}
box values -7.165um -3.55um 0.265um 3.55um
select area
sideways
select clear

# Draw MN1 beside it
# The two guard rings share their middle side. Bridge the gap that the
# generator leaves between their bottom metal1 straps.
device sky130_fd_pr__nfet_01v8 3.45 0 {w 5 l 0.15 nf 12 viagb 100}
rect m1 -6.875 -3.4 6.875 -3.17

# Strap inputs above, OUT below
foreach x {-3.45 3.45} {
    for {set n 0} {$n <= 12} {incr n} {
        foreach y {0.6 1.3 2.0} {
            if {$n % 2 == 0} {
                via via1 [stripe $x 0.15 12 $n] $y
            } else {
                via via1 [stripe $x 0.15 12 $n] -$y
            }
        }
    }
}
rect m2 -6.49 0.44 -0.41 2.16
rect m2 0.41 0.44 6.49 2.16
rect m2 -6.01 -2.16 6.01 -0.44

# Bar the gates to outer spines
foreach side {-1 1} {
    set spine [expr {$side * 7.4}]
    foreach y {2.775 -2.775} {
        rect m1 [expr {$side * 0.665}] [expr {$y - 0.115}] [expr {$spine + $side * 0.115}] [expr {$y + 0.115}]
    }
}

# Draw MP0 and MP1 as one device
# Its fingers take different gates, so the extraction splits them. IN0, OUT
# and IN1 sit on its three stripes, which keeps OUT small and the inputs
# mirrored.
set pair_y 7.6
device sky130_fd_pr__pfet_01v8 0 $pair_y {w 5 l 0.15 nf 2 viagt 100}
foreach y {0.6 1.3 2.0} {
    via via1 -0.48 [expr {$pair_y - $y}]
    via via1 0.48 [expr {$pair_y - $y}]
    via via1 0 [expr {$pair_y + $y}]
    via via2 0 [expr {$pair_y + $y}]
}

# Run the inputs up to the ports
foreach side {-1 1} {
    rect m2 [expr {$side * 6.49}] 0.44 [expr {$side * 4.49}] 11.3
    rect m2 [expr {$side * 6.49}] [expr {$pair_y - 2.16}] [expr {$side * 0.32}] [expr {$pair_y - 0.44}]
}

# Carry OUT to the pair and port
foreach y {0.6 1.3 2.0} {
    via via2 0 -$y
}
rect m3 -0.3 -2.185 0.3 [expr {$pair_y + 2.185}]
rect m2 -1.0 -4.2 1.0 -2.16

# Draw the inverter above the pair
set mp2_y 12.6
set mn2_y 14.85
device sky130_fd_pr__pfet_01v8 0 $mp2_y {w 2 l 0.15 nf 1 guard 0 botc 0}
device sky130_fd_pr__nfet_01v8 0 $mn2_y {w 1 l 0.15 nf 1 guard 0 topc 0 botc 0}
rect nwell -1.315 [expr {$pair_y - 3.595}] 1.315 [expr {$mp2_y + 1.32}]

# Extend the MP2 gate into MN2, because a contact of its own would put MN2's
# diffusion too close to the well.
rect poly -0.075 [expr {$mp2_y + 1.14}] 0.075 [expr {$mn2_y - 0.5}]

# Tie the inverter sources
set tap_y 16.0
tap psc -1.0 1.0 $tap_y
rect m1 -0.335 [expr {$pair_y + 3.33}] -0.105 [expr {$mp2_y - 1.18}]
rect m1 -0.335 [expr {$mn2_y + 0.5}] -0.105 $tap_y

# Join the drains as SELB
via via1 0.22 [expr {$mp2_y - 0.18}]
via via1 0.22 $mn2_y
via via1 0.22 [expr {$pair_y + 2.82}]
rect m2 0.06 [expr {$pair_y + 2.82}] 0.38 $mn2_y

# Feed SEL and SELB to the gates
rect m1 -7.515 -2.89 -7.285 [expr {$pair_y + 2.935}]
rect m1 -7.515 [expr {$pair_y + 2.705}] 0.38 [expr {$pair_y + 2.935}]
rect m1 7.285 -2.89 7.515 [expr {$mp2_y + 1.255}]
rect m1 -0.385 [expr {$pair_y - 2.935}] 7.515 [expr {$pair_y - 2.705}]
rect m1 -0.145 [expr {$mp2_y + 1.025}] 7.515 [expr {$mp2_y + 1.255}]

# Return the inverter tap to VSSA
rect m1 -8.36 -3.4 -6.875 -3.17
via via1 -8.2 -3.285
via via2 -8.2 -3.285
rect m3 -8.4 -3.285 -8.0 $tap_y
rect m3 -8.4 [expr {$tap_y - 0.2}] -0.7 [expr {$tap_y + 0.2}]
via via2 -0.7 $tap_y
via via1 -0.7 $tap_y

# Label the ports
pin IN0 1 metal2 -6.49 10.8 -4.49 11.3
pin IN1 2 metal2 4.49 10.8 6.49 11.3
pin SEL 3 metal1 2.0 [expr {$mp2_y + 1.025}] 3.0 [expr {$mp2_y + 1.255}]
pin OUT 4 metal2 -1.0 -4.2 1.0 -3.7
pin VDDA 5 metal1 -1.0 [expr {$pair_y + 3.215}] 1.0 [expr {$pair_y + 3.445}]
pin VSSA 6 metal1 -5.0 -3.4 -4.0 -3.17
save js_test_mux

quit -noprompt
