# Route loads from flat extractions

namespace eval wires {
    # Couplings under 10 aF are left out
    variable threshold 10.0
    variable folder {}
    variable extractions {}
    variable schematics {}
    variable leaf_ports {}
    variable parents {}
    variable classes {}
    variable resolved {}
}

# Forget every extraction and schematic read so far
proc wires::reset {ext_folder} {
    variable folder $ext_folder
    variable extractions {}
    variable schematics {}
    variable leaf_ports {}
    variable parents {}
    variable classes {}
    variable resolved {}
}

# Read a whole file, which must exist
proc wires::read_text {path} {
    if {![file exists $path]} {
        error "wires: $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the subcircuits of a SPICE file, leaving out the wire subcircuits
proc wires::read_schematic {path} {
    variable schematics
    set text [wires::read_text $path]

    # Join continuation lines
    set statements {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $statements] > 0} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }

    set current {}
    foreach statement $statements {
        set words [regexp -all -inline {\S+} $statement]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set current [lindex $words 1]
            dict set schematics $current [dict create ports [lrange $words 2 end] instances {}]
        } elseif {$keyword eq ".ends"} {
            set current {}
        } elseif {$current ne {} && [string index $keyword 0] eq "x"} {
            set words [lsearch -all -inline -not -glob $words *=*]
            set cell [lindex $words end]
            if {[string match *_wires $cell]} {
                continue
            }
            dict with schematics $current {
                lappend instances [list [lindex $words 0] $cell [lrange $words 1 end-1]]
            }
        }
    }
}

# Read the port lists of the leaves' own netlists
proc wires::read_ports {path} {
    variable leaf_ports
    set text [wires::read_text $path]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            dict set leaf_ports [lindex $words 1] [lrange $words 2 end]
        }
    }
}

# Nets of a schematic cell, ports first and then inner nets as they appear
proc wires::nets {cell} {
    variable schematics
    if {![dict exists $schematics $cell]} {
        error "wires: no subcircuit $cell in the schematics read"
    }
    set nets [dict get $schematics $cell ports]
    foreach instance [dict get $schematics $cell instances] {
        foreach net [lindex $instance 2] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Nets on the instance of a child cell in a schematic cell
proc wires::instance {parent child} {
    variable schematics
    if {![dict exists $schematics $parent]} {
        error "wires: no subcircuit $parent in the schematics read, which places $child"
    }
    set found {}
    foreach instance [dict get $schematics $parent instances] {
        if {[lindex $instance 1] eq $child} {
            lappend found $instance
        }
    }
    if {[llength $found] != 1} {
        error "wires: $parent has [llength $found] instances of $child in its schematic, expected one"
    }
    return [lindex $found 0 2]
}

# Read an .ext file, with every capacitance in aF
proc wires::extraction {name} {
    variable folder
    variable extractions
    if {[dict exists $extractions $name]} {
        return [dict get $extractions $name]
    }
    set path [file join $folder $name.ext]
    puts "wires: reading $name.ext"
    set text [wires::read_text $path]

    set ext [dict create cscale {} uses {} ports {} nodes {} substrates {} caps {} merges {} equivs {}]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line}]} {
            error "wires: $path line $line_number: unreadable fields"
        }
        switch -- [lindex $line 0] {
            scale {
                dict set ext cscale [lindex $line 2]
            }
            use {
                if {[string match {*\[*} [lindex $line 2]]} {
                    error "wires: $path line $line_number: arrayed use [lindex $line 2]"
                }
                dict set ext uses [lindex $line 2] [lindex $line 1]
            }
            port {
                dict set ext ports [lindex $line 1] [lindex $line 2]
            }
            node {
                dict lappend ext nodes [list [lindex $line 1] [lindex $line 3]]
            }
            substrate {
                dict lappend ext substrates [lindex $line 1]
            }
            equiv {
                dict lappend ext equivs [lrange $line 1 2]
            }
            cap {
                dict lappend ext caps [lrange $line 1 3]
            }
            merge {
                set value [lindex $line 3]
                dict lappend ext merges [list [lindex $line 1] [lindex $line 2] [expr {$value eq "" ? 0 : $value}]]
            }
            timestamp - version - tech - style - resistclasses - parameters - attr - device - fet - resist - distance {}
            default {
                error "wires: $path line $line_number: unknown line '[lindex $line 0]'"
            }
        }
    }

    # Check the numbers and apply the file's capacitance scale
    set cscale [dict get $ext cscale]
    if {![string is double -strict $cscale]} {
        error "wires: $path has no capacitance scale"
    }
    foreach key {nodes caps merges} {
        set scaled {}
        foreach item [dict get $ext $key] {
            set value [lindex $item end]
            if {![string is double -strict $value]} {
                error "wires: $path: capacitance '$value' of [lrange $item 0 end-1] is not a number"
            }
            lappend scaled [lreplace $item end end [expr {$value * $cscale}]]
        }
        dict set ext $key $scaled
    }

    dict set extractions $name $ext
    classify $name
    return $ext
}

# Group the node names of an extraction by its merges and aliases
proc wires::find {name node} {
    variable parents
    while {[dict exists $parents $name $node]} {
        set node [dict get $parents $name $node]
    }
    return $node
}

proc wires::classify {name} {
    variable extractions
    variable parents
    variable classes
    set ext [dict get $extractions $name]
    dict set parents $name {}
    set pairs [dict get $ext equivs]
    foreach merge [dict get $ext merges] {
        lappend pairs [lrange $merge 0 1]
    }
    foreach pair $pairs {
        set first [find $name [lindex $pair 0]]
        set second [find $name [lindex $pair 1]]
        if {$first ne $second} {
            dict set parents $name $second $first
        }
    }

    set nodes [concat [dict keys [dict get $ext ports]] [dict get $ext substrates] {*}$pairs]
    foreach node [dict get $ext nodes] {
        lappend nodes [lindex $node 0]
    }
    set members {}
    foreach node [lsort -unique $nodes] {
        dict lappend members [find $name $node] $node
    }
    dict set classes $name $members
}

# Net of a cell that a port of a cell placed below it lies on
# The path is the use ids from the cell down. The port is carried up through
# each parent's schematic instance, and the answer is nothing when the net
# ends inside a level below.
proc wires::port_up {cell path port} {
    set cells [list $cell]
    foreach use $path {
        set uses [dict get [extraction [lindex $cells end]] uses]
        if {![dict exists $uses $use]} {
            error "wires: [lindex $cells end] has no use $use"
        }
        lappend cells [dict get $uses $use]
    }
    set net $port
    for {set level [llength $path]} {$level > 0} {incr level -1} {
        set child [lindex $cells $level]
        if {![dict exists [extraction $child] ports $net]} {
            return {}
        }
        set net [port_net [lindex $cells $level-1] $child $net]
    }
    return $net
}

# Net on a child's port, taken from the parent's instance by the port's number
# The port's name must be the child's schematic's at that number.
proc wires::port_net {parent child port} {
    variable schematics
    variable leaf_ports
    set index [dict get [extraction $child] ports $port]
    set arguments [instance $parent $child]
    if {![string is integer -strict $index] || $index < 1 || $index > [llength $arguments]} {
        error "wires: port $port of $child is number $index, but $parent gives $child [llength $arguments] nets"
    }
    set expected $port
    if {[dict exists $schematics $child]} {
        set expected [lindex [dict get $schematics $child ports] $index-1]
    } elseif {[dict exists $leaf_ports $child]} {
        set expected [lindex [dict get $leaf_ports $child] $index-1]
    }
    if {$expected ne $port} {
        error "wires: port $index of $child is $port in its layout and $expected in its schematic"
    }
    return [lindex $arguments $index-1]
}

# Net of a node of a cell's flat extraction
# The answer is a net of the cell, the word substrate, or nothing for a node
# inside a leaf.
proc wires::resolve {cell node} {
    variable classes
    variable resolved
    set name ${cell}_flat
    extraction $name
    set root [find $name $node]
    if {[dict exists $resolved $name $root]} {
        return [dict get $resolved $name $root]
    }
    set members [list $node]
    if {[dict exists $classes $name $root]} {
        set members [dict get $classes $name $root]
    }

    set found {}
    foreach member $members {
        set net [member_net $cell $member]
        if {$net ne {} && $net ni $found} {
            lappend found $net
        }
    }

    # Let the substrate join VSSA alone
    if {"substrate" in $found && [llength $found] > 1} {
        set found [lsearch -all -inline -not -exact $found substrate]
        if {$found ne {VSSA}} {
            error "wires: $cell joins [join $found {, }] to the substrate"
        }
    }
    if {[llength $found] > 1} {
        error "wires: $cell joins [join $found {, }] in one node"
    }
    dict set resolved $name $root [lindex $found 0]
    return [lindex $found 0]
}

# Net of one name of a node
# Flattening names a child's port label by the use ids and the port, joined
# by dots. A leaf answers with its own ports only.
proc wires::member_net {cell name} {
    variable schematics
    set flat [extraction ${cell}_flat]
    if {$name in [dict get $flat substrates]} {
        return substrate
    }
    set parts [split $name .]
    set schematic [dict exists $schematics $cell]
    if {[llength $parts] > 1} {
        if {!$schematic} {
            return {}
        }
        return [port_up $cell [lrange $parts 0 end-1] [lindex $parts end]]
    }
    if {$schematic ? $name in [nets $cell] : [dict exists $flat ports $name]} {
        return $name
    }
    if {$schematic && [string index $name end] ne "#"} {
        error "wires: $cell labels a node $name, which its schematic lacks"
    }
    return {}
}

# Add a capacitance between two nets to a load table
# A node inside a leaf, which is none of the level's nets, goes to VSSA, and
# so does the substrate.
proc wires::add {loads_name first second value} {
    upvar 1 $loads_name loads
    set pair {}
    foreach net [list $first $second] {
        lappend pair [expr {$net in {{} substrate} ? "VSSA" : $net}]
    }
    if {[lindex $pair 0] eq [lindex $pair 1]} {
        return
    }
    set key [lsort $pair]
    if {[dict exists $loads $key]} {
        set value [expr {[dict get $loads $key] + $value}]
    }
    dict set loads $key $value
}

# Capacitance of a cell's flat extraction, in aF by pair of nets
proc wires::flat_loads {cell} {
    set flat [extraction ${cell}_flat]
    if {[dict size [dict get $flat uses]] > 0} {
        error "wires: ${cell}_flat still places cells"
    }
    set loads {}
    foreach node [dict get $flat nodes] {
        lassign $node name value
        add loads [resolve $cell $name] substrate $value
    }
    foreach cap [dict get $flat caps] {
        lassign $cap first second value
        add loads [resolve $cell $first] [resolve $cell $second] $value
    }
    foreach merge [dict get $flat merges] {
        lassign $merge first second value
        add loads [resolve $cell $first] substrate $value
    }
    return $loads
}

# Take the load table of a cell placed below a level off the level's table
proc wires::subtract {loads_name level path cell_loads} {
    upvar 1 $loads_name loads
    dict for {pair value} $cell_loads {
        set nets {}
        foreach net $pair {
            lappend nets [port_up $level $path $net]
        }
        add loads {*}$nets [expr {-$value}]
    }
}

# Route loads that a level draws, in aF by pair of nets
# They are the level's flat extraction less each leaf's own, and less the
# whole of each level below it that has a wire subcircuit of its own.
proc wires::loads {level {own_levels {}}} {
    variable schematics
    if {"VSSA" ni [nets $level]} {
        error "wires: $level has no VSSA"
    }
    puts "wires: summing the route loads of $level"
    set loads [flat_loads $level]
    set stack [list [list {} $level]]
    while {[llength $stack] > 0} {
        set stack [lassign $stack item]
        lassign $item path cell
        dict for {use child} [dict get [extraction $cell] uses] {
            set below [concat $path [list $use]]
            if {$child in $own_levels} {
                subtract loads $level $below [flat_loads $child]
            } elseif {[dict exists $schematics $child]} {
                lappend stack [list $below $child]
            } else {
                subtract loads $level $below [flat_loads $child]
            }
        }
    }
    return $loads
}

# Write a load table as a subcircuit on the given nets
# Returns the subcircuit's lines and the pairs left out under the threshold.
proc wires::subcircuit {name nets loads} {
    variable threshold
    set rows {}
    dict for {pair value} $loads {
        set order {}
        foreach net $pair {
            set index [lsearch -exact $nets $net]
            if {$index < 0} {
                error "wires: $net is no port of $name"
            }
            lappend order $index
        }
        if {[lindex $order 0] > [lindex $order 1]} {
            set pair [lreverse $pair]
            set order [lreverse $order]
        }
        lappend rows [list {*}$order {*}$pair $value]
    }

    set lines [list ".subckt $name [join $nets]"]
    set dropped {}
    set names {}
    foreach row [lsort -integer -index 0 [lsort -integer -index 1 $rows]] {
        lassign $row - - first second value

        # Skip what is left of a leaf's own capacitance once taken off
        if {abs($value) < 0.1} {
            continue
        }
        if {abs($value) < $threshold} {
            lappend dropped [format "%s-%s %.4f" $first $second [expr {$value / 1000.0}]]
            continue
        }
        set element [string tolower "c${first}_$second"]
        if {$element in $names} {
            error "wires: two capacitors of $name would be called $element"
        }
        lappend names $element
        lappend lines [format "%s %s %s %.4gf" $element $first $second [expr {$value / 1000.0}]]
    }
    lappend lines ".ends $name"
    return [list $lines $dropped]
}

# Write the wire subcircuits of js_core and jelly_strobe
proc wires::main {arguments} {
    variable threshold
    if {[llength $arguments] < 2} {
        error "wires: usage: tclsh scripts/wires.tcl EXTRACTION_FOLDER OUTPUT LEAF_NETLIST..."
    }
    set leaf_netlists [lassign $arguments ext_folder output]
    set root [file dirname [file dirname [file normalize [info script]]]]
    reset $ext_folder
    foreach path {spice/js_core.spice spice/jelly_strobe.spice} {
        read_schematic [file join $root $path]
    }
    foreach path $leaf_netlists {
        read_ports $path
    }

    set text [list \
        "* route loads of js_core and jelly_strobe" \
        "* Written by the build from capacitance-only Magic extractions of" \
        "* build/layout/jelly_strobe.mag and its cells (scripts/wires_extract.tcl)," \
        "* read by scripts/wires.tcl. Edit the layout scripts, not this file." \
        "* Each level's loads are its flat extraction less those of its leaves." \
        "* Capacitance to substrate and to nodes inside the leaves is on VSSA. A" \
        "* negative value is a leaf's own capacitance that the level's routes shield." \
        ""]
    foreach {name level own_levels} {js_core_wires js_core {} jelly_strobe_wires jelly_strobe js_core} {
        lassign [subcircuit $name [nets $level] [loads $level $own_levels]] lines dropped
        if {[llength $dropped] > 0} {
            lappend text "* $name leaves out, under [format %g [expr {$threshold / 1000.0}]] fF and over 0.1 aF:"
            foreach item $dropped {
                lappend text "* $item fF"
            }
        }
        lappend text {*}$lines ""
        puts "wires: $name has [expr {[llength $lines] - 2}] capacitors, [llength $dropped] left out"
    }

    file mkdir [file dirname $output]
    set channel [open $output.tmp w]
    puts -nonewline $channel [join $text \n]
    close $channel
    file rename -force $output.tmp $output
    puts "wires: wrote $output"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    wires::main $::argv
}
