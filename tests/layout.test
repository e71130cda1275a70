source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root layout library.tcl]
set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
set resistor {model sky130_fd_pr__res_xhigh_po_0p35 w_um 0.35 segments 8 segment_l_um 23.42}

proc rounded {values} {
    return [lmap value $values {format %.3f $value}]
}

proc netlist {text} {
    set path [file join [temporaryDirectory] ports_[incr ::netlists].spice]
    sartrim::write_text $path $text
    return $path
}

test layout-1 {ports keep the netlist's order with their class and use} -body {
    sartrim::layout::ports $topology [netlist ".subckt ampdet IN NB TD\[1\] VSS OUTP\n.ends\n"]
} -result {{IN input signal} {NB input signal} {{TD[1]} input signal} {VSS inout ground} {OUTP output signal}}

test layout-2 {a port that the topology lacks is refused} -body {
    error_of {sartrim::layout::ports $topology [netlist ".subckt ampdet IN CLK\n.ends\n"]}
} -match glob -result {SARTRIM: *port 'CLK' is not a port of topology ampdet}

test layout-3 {a netlist without a subcircuit is refused} -body {
    error_of {sartrim::layout::ports $topology [netlist "* empty\n"]}
} -match glob -result {SARTRIM: *no .subckt line}

test layout-4 {an unknown port use is refused} -body {
    set path [file join [temporaryDirectory] bad_use.tcl]
    sartrim::write_text $path [string map {"use ground" "use bulk"} [sartrim::read_text [file join $root topology ampdet.tcl]]]
    error_of {sartrim::topology::read $path}
} -match glob -result {SARTRIM: *port VSS: use must be signal, power or ground, not 'bulk'}

test layout-5 {resistor segments stack at the kit's pitch and link at alternate ends} -body {
    set plan [layout::resistor_plan $resistor 10.0 0.0]
    list [rounded [dict get $plan segments]] [lmap link [dict get $plan links] {lindex $link 0}]
} -result {{0.175 1.005 1.835 2.665 3.495 4.325 5.155 5.985} {right left right left right left right}}

test layout-6 {a segment is its body, l less 0.16 um, between two contact heads} -body {
    set plan [layout::resistor_plan $resistor 10.0 0.0]
    rounded [expr {[dict get $plan x1] - [dict get $plan x0]}]
} -result 27.580

test layout-7 {an even series ends on the left head, an odd one on the right} -body {
    set even [layout::resistor_plan $resistor 10.0 0.0]
    set odd [layout::resistor_plan [dict replace $resistor segments 3] 10.0 0.0]
    set single [layout::resistor_plan [dict replace $resistor segments 1] 10.0 0.0]
    list [rounded [dict get $even first]] [rounded [dict get $even last]] [rounded [dict get $odd last]] \
        [rounded [dict get $single last]] [dict get $single links]
} -result {{11.080 0.175} {11.080 5.985} {36.500 1.835} {36.500 0.175} {}}

test layout-8 {the unit fingers sit symmetrically among MB, with a dummy at each end} -body {
    set row [layout::matched_row {MB 32 MU 4} 2]
    list [llength $row] [lsearch -all $row MU] [lsearch -all $row D] [expr {$row eq [lreverse $row]}]
} -result {38 {5 14 23 32} {0 37} 1}

test layout-9 {only a fet's own body supply is tied to the tap strip} -body {
    # paint calls recorded instead of drawn
    rename layout::paint_box layout::paint_box_drawn
    proc layout::paint_box {layer x0 y0 x1 y1} {
        lappend ::painted [list $layer $x0 $y0 $x1 $y1]
    }
    set taps {}
    try {
        foreach item [list [dict create type fet kind n width 0.42 length 0.15 x 0.0 drain SA gate CLKB source VDD] \
                [dict create type fet kind n width 0.42 length 0.15 x 0.0 drain SA gate CLKB source VSS] \
                [dict create type fet kind p width 0.84 length 0.15 x 0.0 drain A gate CLK source VDD]] {
            set ::painted {}
            layout::draw_fet $item 1.0 {VSS -2.0 VDD -2.5 SA -3.0 A -3.5}
            lappend taps [llength [lsearch -all -inline -regexp $::painted {^mcon \S+ -0\.835}]]
        }
    } finally {
        rename layout::paint_box {}
        rename layout::paint_box_drawn layout::paint_box
    }
    set taps
} -result {0 1 1}

cleanupTests
