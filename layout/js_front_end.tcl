# jelly-strobe front end placement

source [file join [file dirname [info script]] draw.tcl]

start js_front_end

# Place the leaves, the mux centred under the pair
place js_attenuator_pair 0 0
place js_test_mux 0 -120
place js_rail_input -90 -104

# Run DIVA and DIVB to the mux inputs
# The two routes are mirror images, so the divided nodes see the same wiring.
foreach side {-1 1} {
    set riser [expr {$side * 5.49}]
    rect m4 [expr {$side * 73}] -101 [expr {$side * 71}] -95.5
    rect m4 [expr {$side * 73}] -101 [expr {$riser - $side * 0.5}] -100
    via via3 $riser -100.5
    via via2 $riser -100.5
    rect m3 [expr {$riser - 0.3}] -100.8 [expr {$riser + 0.3}] -100.2
    rect m2 [expr {$riser - 1}] -108.7 [expr {$riser + 1}] -100.3
}

# Join the rail input resistor to INA
via via1 -90 -107.5
rect m2 -90.3 -107.8 -76 -107.2
rect m2 -77 -107.8 -76 -95.5

# Take VBIAS out to the right
rect m1 -0.2 -98.5 0.2 -95.5
via via1 0 -98.25
rect m2 -0.16 -98.5 82 -98.0

# Join the mux's VSSA to the pair's substrate ring
rect m3 -1 -104.2 1 -70.85

# Label the ports on the leaves' metal
pins {
    VRAIL metal1 -92.48 -101.52 -87.52 -99.475
    VTEST metal2 76 -96.5 77 -95.5
    VBIAS metal2 81 -98.5 82 -98.0
    TEST_SEL metal1 2.0 -106.375 3.0 -106.145
    MUX metal2 -1.0 -124.2 1.0 -123.7
    DIVA metal4 -60 -101 -59 -100
    DIVB metal4 59 -101 60 -100
    RAILIN metal2 -80 -107.8 -79 -107.2
    VDDA metal1 -1.0 -109.185 1.0 -108.955
    VSSA metal3 -1 -90 1 -89
}
save js_front_end

quit -noprompt
