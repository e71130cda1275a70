source [file join [file dirname [file normalize [info script]]] common.tcl]
set fitPath [file join $root build kit tt fit.tcl]
set points {low 1e-9 middle 1e-7 high 1e-5}
# series resistance of the card, ohm um2
set cardRs 981e-12

# A missing fit fails every test that needs it, so that the law is never skipped.
proc fitted_law {path} {
    if {![file exists $path]} {
        sartrim::fail $path "no kit fit of tt, which make engine writes"
    }
    set diode [sartrim::need $path [sartrim::read_dict $path] diode dict]
    return [list [sartrim::need "$path diode" $diode nvt_v positive] \
        [sartrim::need "$path diode" $diode is_a positive]]
}

proc law_current {law volts} {
    lassign $law nvt saturation
    return [expr {$saturation * (exp($volts / $nvt) - 1.0)}]
}

proc law_voltage {law current} {
    lassign $law nvt saturation
    return [format %.5f [expr {$nvt * log($current / $saturation + 1.0)}]]
}

# The case deck behind the tt models, at the voltages where the fit gives the
# currents of points.
proc run_case {name law {source ""}} {
    if {$source eq ""} {
        set source [case diodes/branch_and_device.spice]
    }
    set lines [split [sartrim::read_text $source] \n]
    set deck "[lindex $lines 0]\n[sartrim::harness::model_header {process tt res nominal cap nominal}].options temp=27\n"
    foreach {point current} $::points {
        append deck ".csparam ${point}_v=[law_voltage $law $current]\n"
    }
    append deck [join [lrange $lines 1 end] \n]
    set path [file join [temporaryDirectory] $name case.sp]
    sartrim::write_text $path $deck
    return [list $path [sartrim::ngspice $path]]
}

# volts, branch and device current of each point, from one run of the case
proc readings {} {
    if {[info exists ::readings]} {
        return $::readings
    }
    set law [fitted_law $::fitPath]
    lassign [run_case plain $law] path output
    set names {}
    foreach {point current} $::points {
        lappend names ${point}_branch ${point}_device
    }
    set printed [sartrim::printed $output $names $path]
    set ::readings [dict create]
    foreach {point current} $::points {
        dict set ::readings $point [dict create volts [law_voltage $law $current] \
            branch [dict get $printed ${point}_branch] device [dict get $printed ${point}_device]]
    }
    return $::readings
}

proc law_error {point what} {
    set reading [dict get [readings] $point]
    set law [law_current [fitted_law $::fitPath] [dict get $reading volts]]
    return [expr {[dict get $reading $what] / $law - 1.0}]
}

# DEVICE CURRENT

test diode_law-1 {the device current follows the kit fit within 5 % at 1 nA} -body {
    expr {abs([law_error low device]) < 0.05}
} -result 1

test diode_law-2 {the device current follows the kit fit within 5 % at 100 nA} -body {
    expr {abs([law_error middle device]) < 0.05}
} -result 1

test diode_law-3 {the device current follows the kit fit within 5 % at 10 uA} -body {
    expr {abs([law_error high device]) < 0.05}
} -result 1

# SOURCE BRANCH

test diode_law-4 {the branch misses the 1 nA point by more than half} -body {
    expr {abs([law_error low branch]) > 0.5}
} -result 1

test diode_law-5 {the branch reads whole steps of ulp(V / R) at each point} -body {
    set conductance [expr {4.0 / $cardRs}]
    lmap point {low middle high} {
        set reading [dict get [readings] $point]
        set product [expr {[dict get $reading volts] * $conductance}]
        set step [expr {2.0 ** (floor(log($product) / log(2.0)) - 52)}]
        set steps [expr {[dict get $reading branch] / $step}]
        expr {abs($steps - round($steps)) < 1e-4}
    }
} -result {1 1 1}

# FAILURES

test diode_law-6 {a deck without a print fails in sartrim::printed} -body {
    set deck [edited diodes/branch_and_device.spice {^print low_branch low_device$} {* no print}]
    lassign [run_case no_print [fitted_law $fitPath] $deck] path output
    error_of {sartrim::printed $output {low_branch low_device} $path}
} -match glob -result {SARTRIM: *case.sp: ngspice printed 0 values of low_branch, expected 1}

test diode_law-7 {a garbled size fails in ngspice} -body {
    set deck [edited diodes/branch_and_device.spice {area=4 } {area=four }]
    error_of {run_case garbled [fitted_law $fitPath] $deck}
} -match glob -result {SARTRIM: *case.sp: *}

test diode_law-8 {a missing kit fit fails with its path} -body {
    error_of {fitted_law [file join [temporaryDirectory] no_kit fit.tcl]}
} -match glob -result {SARTRIM: *no_kit/fit.tcl: no kit fit of tt, which make engine writes}

cleanupTests
