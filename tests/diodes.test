source [file join [file dirname [file normalize [info script]]] common.tcl]
set model sky130_fd_pr__diode_pw2nd_05v5

proc compare {name} {
    set rows [sartrim::diodes::compare [case diodes/schematic.spice] [case diodes/$name] \
        $::model [file join [temporaryDirectory] $name]]
    return [lmap row $rows {list [dict get $row schematic] [dict get $row extracted] [dict get $row pass]}]
}

test diodes-1 {equal diodes pass} -body {
    compare good.spice
} -result {{XD1 X0 1} {XD2 X1 1}}

test diodes-2 {the schematic diode agrees with a hand calculation} -body {
    set rows [sartrim::diodes::compare [case diodes/schematic.spice] [case diodes/good.spice] \
        $model [file join [temporaryDirectory] hand]]
    # js A + jsw P from the model card, moved from its tref of 30 C to 27 C
    # with eg = 1.05 and xti = 2, over n VT at 0.5 V: about 35.8 nA
    set nvt [expr {1.2928 * [sartrim::engine::thermal_voltage 27.0]}]
    set ratio [expr {300.15 / 303.15}]
    set saturation [expr {(2.75e-15 * 4 + 6e-16 * 8) * pow($ratio, 2.0 / 1.2928) \
        * exp(1.05 / (1.2928 * 8.617333262e-5) * (1.0 / 303.15 - 1.0 / 300.15))}]
    set hand [expr {$saturation * (exp(0.5 / $nvt) - 1.0)}]
    set simulated [dict get [lindex $rows 0] schematic_a]
    expr {abs($simulated / $hand - 1.0) < 0.10}
} -result 1

test diodes-3 {an area off by 1e12 fails} -body {
    compare area_scaled.spice
} -result {{XD1 X0 0} {XD2 X1 1}}

test diodes-4 {D2 just past 1 % fails} -body {
    compare d2_just_past.spice
} -result {{XD1 X0 1} {XD2 X1 0}}

test diodes-5 {D1 just past 1 % fails} -body {
    compare d1_just_past.spice
} -result {{XD1 X0 0} {XD2 X1 1}}

test diodes-6 {both just inside 1 % pass} -body {
    compare just_inside.spice
} -result {{XD1 X0 1} {XD2 X1 1}}

test diodes-7 {an anode on the substrate finds no twin} -body {
    error_of {compare anode_on_substrate.spice}
} -match glob -result {SARTRIM: *0 diodes from IN to OUTP, the schematic has XD1}

test diodes-8 {a netlist without diodes fails} -body {
    error_of {compare no_diode.spice}
} -match glob -result {SARTRIM: *no_diode.spice: no sky130_fd_pr__diode_pw2nd_05v5 instance}

test diodes-9 {a garbled size fails in ngspice} -body {
    error_of {compare garbled.spice}
} -match glob -result {SARTRIM: *diodes.sp*}

test diodes-10 {a missing extraction fails} -body {
    error_of {compare no_such_extraction.spice}
} -match glob -result {SARTRIM: *no_such_extraction.spice: cannot read file}

cleanupTests
