# Route-load tests

source [file join $root scripts wires.tcl]

# Read the small hierarchy afresh
# top places mid, which places leaf. The flat extraction of top carries a
# route on IN, a coupling of 60 aF from IN to OUT, 24 aF from OUT to the
# leaf's inner node a_10_10#, and a merge adjustment of -16 aF on IN, at a
# capacitance scale of 2.
proc wires_case_folder {} {
    set folder [file join $::root tests cases wires]
    wires::reset $folder
    wires::read_schematic [file join $folder cells.spice]
}

proc load_of {loads first second} {
    set key [lsort [list $first $second]]
    if {![dict exists $loads $key]} {
        error "no capacitance between $first and $second in [dict keys $loads]"
    }
    return [dict get $loads $key]
}

case wires_coupling_between_nets {
    wires_case_folder
    set loads [wires::loads top]
    check_close "IN to OUT" [load_of $loads IN OUT] 60.0 1e-9
}

case wires_merge_adjustment {
    wires_case_folder
    set loads [wires::loads top]
    check_close "IN to VSSA" [load_of $loads IN VSSA] 284.0 1e-9
}

case wires_inner_node_on_vssa {
    wires_case_folder
    set loads [wires::loads top]
    check_close "OUT to VSSA" [load_of $loads OUT VSSA] 24.0 1e-9
    if {[dict size $loads] != 3} {
        error "expected three pairs, got [dict keys $loads]"
    }
}

case wires_port_through_instances {
    wires_case_folder
    if {[wires::resolve top mid_0.leaf_0.Y] ne "OUT"} {
        error "mid_0.leaf_0.Y resolves to '[wires::resolve top mid_0.leaf_0.Y]', expected OUT"
    }
    if {[wires::resolve top a_10_10#] ne ""} {
        error "the leaf's inner node resolves to '[wires::resolve top a_10_10#]', expected nothing"
    }
}

case wires_label_not_in_schematic {
    wires_case_folder
    check_error "wires: stray labels a node Q, which its schematic lacks" {
        wires::loads stray
    }
}

case wires_subcircuit_threshold {
    wires_case_folder
    set loads [dict create {IN OUT} 60.0 {IN VSSA} 4.0 {OUT VSSA} -24.0]
    lassign [wires::subcircuit top_wires [wires::nets top] $loads] lines dropped
    set expected [list \
        {.subckt top_wires IN OUT VSSA} \
        {cin_out IN OUT 0.06f} \
        {cout_vssa OUT VSSA -0.024f} \
        {.ends top_wires}]
    if {$lines ne $expected} {
        error "subcircuit is {$lines}"
    }
    if {$dropped ne {{IN-VSSA 0.0040}}} {
        error "left out {$dropped}, expected IN-VSSA"
    }
}

case wires_port_order_checked {
    wires_case_folder
    wires::read_ports [file join $::root tests cases wires leaf_swapped.spice]
    check_error "wires: port 1 of leaf is A in its layout and Y in its schematic" {
        wires::loads top
    }
}

case wires_missing_extraction {
    wires::reset [file join $::root tests cases]
    wires::read_schematic [file join $::root tests cases wires cells.spice]
    check_error "wires: *top_flat.ext: no such file" {
        wires::loads top
    }
}
