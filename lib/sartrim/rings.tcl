namespace eval sartrim::rings {
    variable model sky130_fd_pr__diode_pw2nd_05v5
}

# Python with KLayout's module
proc sartrim::rings::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    } else {
        set python python3
    }
    if {[auto_execok $python] eq ""} {
        sartrim::fail $python "not found: set PYTHON_EXE to a Python with the klayout module"
    }
    return $python
}

# Diodes, supply and ground from the topology
proc sartrim::rings::expected {topology} {
    variable model
    set cell [dict get $topology cell]
    set diodes {}
    dict for {name device} [dict get $topology devices] {
        if {[dict get $device kind] eq "diode" && [dict get $device model] eq $model} {
            lappend diodes [list $name [dict get $device anode] [dict get $device cathode]]
        }
    }
    if {![llength $diodes]} {
        sartrim::fail $cell "the topology has no $model diode, so the cell has no guard rings to check"
    }
    set supplies {}
    foreach use {power ground} {
        set ports [dict keys [dict filter [dict get $topology ports] script {port body} {
            expr {[dict exists $body use] && [dict get $body use] eq $use}
        }]]
        if {[llength $ports] != 1} {
            sartrim::fail $cell "the guard rings need one $use port, the topology has [llength $ports]"
        }
        dict set supplies $use [lindex $ports 0]
    }
    return [dict create cell $cell kit [dict get $topology kit] diodes $diodes \
        power [dict get $supplies power] ground [dict get $supplies ground]]
}

# Status and output: 0 pass, 1 ring fault, 2 unreadable input, 3 crash
proc sartrim::rings::check {gds expected {points ""}} {
    set command [list [python] [file join $sartrim::libdir rings.py] $gds \
        --cell [dict get $expected cell] --kit [dict get $expected kit] \
        --power [dict get $expected power] --ground [dict get $expected ground]]
    foreach diode [dict get $expected diodes] {
        lappend command --diode [join $diode :]
    }
    if {$points ne ""} {
        lappend command --points $points
    }
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    sartrim::fail rings.py "did not run: $output"
}
