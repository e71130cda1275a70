source [file join [file dirname [file normalize [info script]]] common.tcl]
set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]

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

cleanupTests
