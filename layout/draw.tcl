# Drawing procedures shared by the layout scripts

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Drop a contact with its metal pads, centred on x y
# Magic's via4 includes its metal4 enclosure, so its cut is drawn 1.18 um wide.
proc via {kind x y} {
    switch $kind {
        mcon { set cut 0.17; set pads {li 0.085 m1 0.145} }
        via1 { set cut 0.26; set pads {m1 0.16 m2 0.16} }
        via2 { set cut 0.28; set pads {m2 0.185 m3 0.185} }
        via3 { set cut 0.32; set pads {m3 0.2 m4 0.2} }
        via4 { set cut 1.18; set pads {m4 0.59 m5 0.71} }
    }
    foreach {layer half} $pads {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set half [expr {$cut / 2.0}]
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw one kit device centred on x y
# The generators always draw at the origin, so each device is drawn in a
# cell of its own, placed, and flattened into the cell being drawn.
proc device {name x y params} {
    set parent [cellname list self]
    set cell device[incr ::devices]
    load $cell -silent
    sky130::${name}_draw [dict merge [sky130::${name}_defaults] $params]
    load $parent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    flatten -doinplace [lindex [what -list] 2 0 0]
    cellname delete $cell
}

# Make a port label on metal over a rectangle
proc pin {name index layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    label $name c $layer
    port make $index
}

# Label each port of a table on metal drawn over it, numbered in order
proc pins {table} {
    set index 0
    foreach {name layer x1 y1 x2 y2} $table {
        rect $layer $x1 $y1 $x2 $y2
        pin $name [incr index] $layer $x1 $y1 $x2 $y2
    }
}

# Place a drawn cell with its origin at x y
proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# Start an empty cell, dropping any copy left on disk
proc start {cell} {
    file delete -force $cell.mag
    load $cell -silent
    puts "layout: drawing $cell"
}

# Paint a substrate or well tap strip from x1 to x2 on centre line y
proc tap {kind x1 x2 y} {
    set diffusion [dict get {psc psubdiff nsc nsubdiff} $kind]
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $kind $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# Finger pitch of the kit's MOS generator, by gate length
array set pitch {0.15 0.48 0.35 0.64 0.5 0.79}

# Centre of the n-th diffusion stripe of a device at x
proc stripe {x l nf n} {
    expr {$x + ($n - $nf / 2.0) * $::pitch($l)}
}
