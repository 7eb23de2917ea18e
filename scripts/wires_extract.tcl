# Route-load extraction of jelly_strobe

# Extract every cell of the hierarchy into the current folder
# Magic's default options stay on. With lumped R switched off, this Magic
# wrote every coupling capacitance about a hundred times too high.
load jelly_strobe
extract do local
extract no resistance
extract all

# Extract a flattened copy of every cell as CELL_flat
# Magic's hierarchical adjustments lost up to 6 fF of a route's capacitance
# to substrate against a flat extraction, so scripts/wires.tcl takes each
# level's route loads as its flat extraction less those of the cells in it.
foreach cell [cellname list allcells] {
    if {[string match (*) $cell]} {
        continue
    }
    puts "wires: flattening $cell"
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    extract all
}
quit -noprompt
