# jelly-strobe rail input resistor

source [file join [file dirname [info script]] draw.tcl]

start js_rail_input

# Draw the poly resistor, 5 um wide
set length 4.85
device sky130_fd_pr__res_generic_po 0 0 [list w 5 l $length guard 0]

# Label the ends on the contact metal
set inner [expr {$length / 2.0 + 0.055}]
set outer [expr {$length / 2.0 + 2.1}]
pin IN 1 metal1 -2.48 $inner 2.48 $outer
pin OUT 2 metal1 -2.48 -$outer 2.48 -$inner
save js_rail_input

quit -noprompt
