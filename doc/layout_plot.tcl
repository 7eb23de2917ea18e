# Layout picture

# Take the cell named by PLOT_CELL
if {![info exists ::env(PLOT_CELL)]} {
    error "plot: PLOT_CELL is not set"
}
set cell $::env(PLOT_CELL)

# Flatten the cell into plain rectangles
puts "plot: flattening $cell"
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
set bounds [box values]
save ${cell}_flat

# Colour and opacity of each drawn group, bottom first
set groups {
    nwell    {nwell}                                    {200 200 120} 0.25
    diff     {ndiff pdiff psubdiff nsubdiff ndiffc pdiffc psubdiffcont nsubdiffcont} {40 160 40} 0.6
    poly     {poly nmos pmos nmoslvt pmoslvt xpolyres npolyres ppolyres} {210 40 40} 0.7
    li       {locali}                                   {120 80 160} 0.35
    metal1   {metal1}                                   {40 90 220} 0.45
    metal2   {metal2}                                   {220 80 180} 0.45
    metal3   {metal3}                                   {40 180 190} 0.3
    mim      {mimcap}                                   {150 110 60} 0.3
    metal4   {metal4}                                   {230 150 30} 0.3
    metal5   {metal5}                                   {90 90 90} 0.25
}

# Read the rectangles of the flat cell by layer
set layer ""
set file [open ${cell}_flat.mag]
while {[gets $file line] >= 0} {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[lindex $line 0] eq "rect"} {
        lappend rects($layer) [lrange $line 1 4]
    }
}
close $file

# Scale the cell to 1000 pixels across
lassign $bounds x0 y0 x1 y1
set width 1000
set scale [expr {double($width) / ($x1 - $x0)}]
set height [expr {int(($y1 - $y0) * $scale) + 1}]
set image [lrepeat [expr {$width * $height * 3}] 255]

# Blend each group over the image
foreach {name types colour alpha} $groups {
    puts "plot: drawing $name"
    foreach type $types {
        if {![info exists rects($type)]} continue
        foreach rect $rects($type) {
            lassign $rect ax ay bx by
            set left [expr {int(($ax - $x0) * $scale)}]
            set right [expr {min($width - 1, int(($bx - $x0) * $scale))}]
            set top [expr {int(($y1 - $by) * $scale)}]
            set bottom [expr {min($height - 1, int(($y1 - $ay) * $scale))}]
            for {set y $top} {$y <= $bottom} {incr y} {
                for {set x $left} {$x <= $right} {incr x} {
                    set index [expr {($y * $width + $x) * 3}]
                    foreach channel $colour {
                        set old [lindex $image $index]
                        lset image $index [expr {int($old + ($channel - $old) * $alpha)}]
                        incr index
                    }
                }
            }
        }
    }
}

# Write the picture as a binary PPM
set file [open $cell.ppm w]
fconfigure $file -translation binary
puts -nonewline $file "P6\n$width $height\n255\n"
puts -nonewline $file [binary format c* $image]
close $file
puts "plot: wrote $cell.ppm, $width x $height"
quit -noprompt
