source [file join [file dirname [file normalize [info script]]] common.tcl]

test topology-1 {the ampdet topology reads} -body {
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
    list [dict get $topology cell] [dict keys [dict get $topology devices]]
} -result {ampdet {D1 D2 C1 C2 M1 M2 bank sw}}

test topology-2 {an unknown device kind is refused} -body {
    error_of {sartrim::topology::read [case topology_unknown_device.tcl]}
} -match glob -result {SARTRIM: *device C2: unknown device kind 'varactor'*}

test topology-3 {the made-up kit nokit is refused} -body {
    error_of {sartrim::topology::read [case topology_nokit.tcl]}
} -match glob -result {SARTRIM: *topology_nokit.tcl: unknown kit 'nokit'*}

test topology-4 {a kit device that the kind does not allow is refused} -body {
    error_of {sartrim::topology::read [case topology_unknown_model.tcl]}
} -match glob -result {SARTRIM: *device M1: unknown device 'sky130_fd_pr__nfet_g5v0d10v5' for a nfet*}

test topology-5 {a device without a terminal is refused} -body {
    set path [file join [temporaryDirectory] no_cathode.tcl]
    sartrim::write_text $path [string map {" cathode OUTN" ""} [sartrim::read_text [file join $root topology ampdet.tcl]]]
    error_of {sartrim::topology::read $path}
} -match glob -result {SARTRIM: *device D2: missing key 'cathode'}

test topology-6 {a code that is no bus port is refused} -body {
    set path [file join [temporaryDirectory] bad_code.tcl]
    sartrim::write_text $path [string map {"code TD bits" "code NB bits"} [sartrim::read_text [file join $root topology ampdet.tcl]]]
    error_of {sartrim::topology::read $path}
} -match glob -result {SARTRIM: *device bank: code 'NB' is not a bus port}

test topology-7 {a kit missing under PDK_ROOT is refused} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [temporaryDirectory]
    set result [error_of {sartrim::topology::read [file join $root topology ampdet.tcl]}]
    set ::env(PDK_ROOT) $saved
    set result
} -match glob -result {SARTRIM: *kit 'sky130A' is not installed under PDK_ROOT}

cleanupTests
