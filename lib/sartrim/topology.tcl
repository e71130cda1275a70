namespace eval sartrim::topology {
    variable kits {sky130A}
    variable kinds {
        diode       {model anode cathode}
        mim         {model top bottom}
        resistor    {model top bottom body}
        nfet        {model d g s b}
        pfet        {model d g s b}
        trim_bank   {model d s b code bits}
        gate_switch {nmodel pmodel on off code}
    }
    variable models {
        diode       {sky130_fd_pr__diode_pw2nd_05v5}
        mim         {sky130_fd_pr__cap_mim_m3_1}
        resistor    {sky130_fd_pr__res_xhigh_po_0p35}
        nfet        {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt}
        pfet        {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt}
    }
}

proc sartrim::topology::read {path} {
    variable kits
    variable kinds
    set topology [sartrim::read_dict $path]
    foreach key {cell kit} {
        sartrim::need $path $topology $key
    }
    foreach key {ports devices design} {
        sartrim::need $path $topology $key dict
    }
    set kit [dict get $topology kit]
    if {$kit ni $kits} {
        sartrim::fail $path "unknown kit '$kit' (sartrim knows $kits)"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        sartrim::fail $path "kit '$kit' is not installed under PDK_ROOT"
    }
    set ports [dict get $topology ports]
    dict for {port body} $ports {
        set direction [sartrim::need "$path port $port" $body dir]
        if {$direction ni {in out inout}} {
            sartrim::fail "$path port $port" "direction must be in, out or inout, not '$direction'"
        }
        if {[dict exists $body width]} {
            sartrim::need "$path port $port" $body width integer
        }
        if {[dict exists $body use] && [dict get $body use] ni {signal power ground}} {
            sartrim::fail "$path port $port" "use must be signal, power or ground, not '[dict get $body use]'"
        }
    }
    dict for {name device} [dict get $topology devices] {
        set where "$path device $name"
        if {[catch {dict size $device}]} {
            sartrim::fail $where "not a dict"
        }
        set kind [sartrim::need $where $device kind]
        if {![dict exists $kinds $kind]} {
            sartrim::fail $where "unknown device kind '$kind' (known: [dict keys $kinds])"
        }
        foreach key [dict get $kinds $kind] {
            sartrim::need $where $device $key
        }
        check_models $where $kind $device
        check_nets $where $kind $device $ports
    }
    return $topology
}

proc sartrim::topology::check_models {where kind device} {
    variable models
    set pairs {}
    switch -- $kind {
        trim_bank   { set pairs [list nfet [dict get $device model]] }
        gate_switch { set pairs [list nfet [dict get $device nmodel] pfet [dict get $device pmodel]] }
        default     { set pairs [list $kind [dict get $device model]] }
    }
    foreach {family model} $pairs {
        if {$model ni [dict get $models $family]} {
            sartrim::fail $where "unknown device '$model' for a $family (known: [dict get $models $family])"
        }
    }
}

# A bus port is named whole (TD) where a device takes the code.
proc sartrim::topology::check_nets {where kind device ports} {
    set terminals {
        diode {anode cathode} mim {top bottom} resistor {top bottom body} nfet {d g s b} pfet {d g s b}
        trim_bank {d s b} gate_switch {on off}
    }
    foreach key [dict get $terminals $kind] {
        set net [dict get $device $key]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            sartrim::fail $where "terminal '$key' has a bad net name '$net'"
        }
    }
    if {$kind in {trim_bank gate_switch}} {
        set code [dict get $device code]
        if {![dict exists $ports $code] || ![dict exists [dict get $ports $code] width]} {
            sartrim::fail $where "code '$code' is not a bus port"
        }
    }
}
