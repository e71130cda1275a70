source [file join [file dirname [file normalize [info script]]] common.tcl]
set spec [sartrim::spec::read [file join $root spec rxfe.tcl] $limits]
set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]

proc with_design {key value} {
    dict set ::topology design $key $value
    return $::topology
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test sizing-1 {ln I0 against tabulated values} -body {
    list [near [sartrim::sizing::ln_bessel_i0 1.0] [expr {log(1.2660658777520082)}] 1e-12] \
         [near [sartrim::sizing::ln_bessel_i0 10.0] [expr {log(2815.716628466254)}] 1e-9] \
         [sartrim::sizing::ln_bessel_i0 0.0]
} -result {1 1 0.0}

test sizing-2 {a 50 mV sine reads about 16.6 mV with the kit's n VT} -body {
    set nvt [expr {1.2928 * [sartrim::sizing::thermal_voltage 27.0]}]
    format %.1f [expr {1e3 * [sartrim::sizing::sine_reading 0.05 $nvt]}]
} -result 16.6

test sizing-3 {C1 is sized to the droop target at the hot corner} -body {
    set sizes [sartrim::sizing::ampdet $topology $spec]
    # hand check: 77.5 nA for 1 us over 4 % of 413.3 mV, at 0.89 of nominal
    set expected [expr {77.5e-9 * 1e-6 / (0.04 * 0.4133) / 0.89 * 1e12}]
    list [near [dict get $sizes mim cap_pf] $expected 0.02] [dict get $sizes predicted droop_pct] \
        [dict get $sizes mim units]
} -result {1 4.00 4}

test sizing-4 {the trim bank gives I2 = I1 at the mid code} -body {
    set sizes [sartrim::sizing::ampdet $topology $spec]
    set mirror [dict get $sizes mirror]
    set units [expr {[dict get $mirror base_fingers] * 2 + [dict get $mirror mid_code]}]
    list [dict get $mirror m1_fingers] [dict get $mirror base_fingers] [expr {$units == [dict get $mirror m1_fingers] * 2}] \
        [dict get $sizes predicted trim_step_mv] [dict get $sizes predicted short_finger_shift_mv]
} -result {8 6 1 2.03 4.47}

test sizing-5 {a droop target at the limit is refused} -body {
    error_of {sartrim::sizing::ampdet [with_design droop_target_pct 5.0] $spec}
} -match glob -result {SARTRIM: *droop target 5.0 % leaves no margin to the 5 % limit}

test sizing-6 {a droop target just inside the limit is taken} -body {
    dict get [sartrim::sizing::ampdet [with_design droop_target_pct 4.99] $spec] predicted droop_pct
} -cleanup {
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
} -result 4.99

test sizing-7 {a missing size is refused} -body {
    dict unset topology design i1_na
    error_of {sartrim::sizing::ampdet $topology $spec}
} -cleanup {
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
} -match glob -result {SARTRIM: *design: missing key 'i1_na'}

test sizing-8 {a MIM unit over 30 um is refused} -body {
    error_of {sartrim::sizing::ampdet [with_design mim_units 1] $spec}
} -cleanup {
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
} -match glob -result {SARTRIM: *above the kit's 30 um; use more units}

test sizing-9 {a mid code outside the bank is refused} -body {
    error_of {sartrim::sizing::ampdet [with_design trim_mid_code 8] $spec}
} -cleanup {
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
} -match glob -result {SARTRIM: *mid code 8 is outside the 3-bit bank}

test sizing-10 {a text current is refused} -body {
    error_of {sartrim::sizing::ampdet [with_design i1_na fifty] $spec}
} -cleanup {
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
} -match glob -result {SARTRIM: *'i1_na' must be a positive number, not 'fifty'}

test sizing-11 {every finger is its own instance} -body {
    set sizes [sartrim::sizing::ampdet $topology $spec]
    set names [lmap instance [sartrim::sizing::ampdet_instances $sizes $topology] {dict get $instance name}]
    list [llength $names] [llength [lsearch -all $names M1_*]] [llength [lsearch -all $names MB2_*]] \
        [llength [lsort -unique $names]]
} -result {45 8 4 45}

test sizing-12 {a sizes dict without the MIM side is refused} -body {
    set sizes [sartrim::sizing::ampdet $topology $spec]
    dict unset sizes mim side_um
    error_of {sartrim::sizing::ampdet_instances $sizes $topology}
} -match glob -result {SARTRIM: sizes of ampdet, mim: missing key 'side_um'}

test sizing-13 {a written sizes file reads back equal} -body {
    set sizes [sartrim::sizing::ampdet $topology $spec]
    set path [file join [temporaryDirectory] ampdet.tcl]
    sartrim::sizing::write $sizes $path test
    expr {[dict create {*}[sartrim::read_dict $path]] eq $sizes}
} -result 1

cleanupTests
