source [file join [file dirname [file normalize [info script]]] common.tcl]
set spec [sartrim::spec::read [file join $root spec rxfe.tcl] $limits]
set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
set sizes [sartrim::ampdet::sizes $topology $spec]
set instances [sartrim::ampdet::instances $sizes $topology]

test schematic-1 {the schematic rebuilt from the sizes equals the committed one} -body {
    set built [sartrim::xschem::schematic $topology $instances "sartrim schematic ampdet"]
    expr {$built eq [sartrim::read_text [file join $root xschem ampdet.sch]]}
} -result 1

test schematic-2 {the symbol rebuilt equals the committed one} -body {
    set built [sartrim::xschem::symbol $topology "sartrim schematic ampdet"]
    expr {$built eq [sartrim::read_text [file join $root xschem ampdet.sym]]}
} -result 1

test schematic-3 {xschem netlists every instance and port} -body {
    set path [file join [temporaryDirectory] ampdet.sch]
    sartrim::write_text $path [sartrim::xschem::schematic $topology $instances test]
    set netlist [sartrim::read_text [sartrim::xschem::netlist $path [temporaryDirectory]]]
    regexp -line {^\.subckt ampdet (.*)$} $netlist -> ports
    list [join [lsort $ports]] [llength [regexp -all -inline -line {^X\S+} $netlist]] \
        [llength [regexp -all -inline -line {^XD1 IN OUTP sky130_fd_pr__diode_pw2nd_05v5 area=4.0000 perim=8.0000$} $netlist]]
} -result {{IN NB OUTN OUTP REF TD[0] TD[1] TD[2] VDD VSS} 49 1}

test schematic-4 {a schematic with no ports netlists to an error} -body {
    set path [file join [temporaryDirectory] broken.sch]
    sartrim::write_text $path "v {xschem version=3.4.5 file_version=1.2}\nC {nosuch.sym} 0 0 0 0 {name=x1}\n"
    set result [error_of {sartrim::xschem::netlist $path [file join [temporaryDirectory] broken]}]
    string match {SARTRIM: *broken.sch: xschem could not place a symbol*nosuch*} $result
} -result 1

cleanupTests
