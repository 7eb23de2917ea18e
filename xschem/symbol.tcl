# Subcircuit symbol writer
#
# Usage: tclsh xschem/symbol.tcl CELL PIN:DIR ...
# Types out xschem/CELL.sym with the pins down its left side, in port order.

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh xschem/symbol.tcl CELL PIN:DIR ..."
    exit 1
}
set cell [lindex $argv 0]
set pins [lrange $argv 1 end]
set height [expr {([llength $pins] + 1) * 20}]

# Write the header and the body box
set lines {}
lappend lines "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {type=subcircuit" \
    {format="@name @pinlist @symname"} {template="name=x1"} "}" "V {}" "S {}" "E {}"
lappend lines "B 4 -60 0 60 $height {}"

# Place one pin every 20 units
set y 0
foreach pin $pins {
    lassign [split $pin :] name direction
    if {$direction ni {in out inout}} {
        puts stderr "symbol.tcl: pin $pin has no direction in, out or inout"
        exit 1
    }
    incr y 20
    lappend lines "B 5 -62.5 [expr {$y - 3}].5 -57.5 [expr {$y + 2}].5 {name=$name dir=$direction}"
}
set y 0
foreach pin $pins {
    incr y 20
    lappend lines "T {[lindex [split $pin :] 0]} -55 [expr {$y - 5}] 0 0 0.15 0.15 {}"
}
lappend lines "T {@symname} -50 -20 0 0 0.2 0.2 {}" "T {@name} 60 -20 0 0 0.2 0.2 {}"
lappend lines "T {typed out by xschem/symbol.tcl} -50 -40 0 0 0.1 0.1 {hide=true}"

set file [open [file join [file dirname [info script]] $cell.sym] w]
puts $file [join $lines \n]
close $file
puts "symbol.tcl: wrote $cell.sym with [llength $pins] pins"
