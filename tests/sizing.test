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

test sizing-3 {C1 is sized to the droop target at the hot corner with the kit's low MIM} -body {
    set sizes [sartrim::sizing::ampdet $topology $spec]
    # hand check: M1 sinks 83.2 nA (1.55 x 50 nA, plus its output conductance
    # at the lifted OUTP) for 1 us, over 4 % of 411.6 mV, on four units of
    # 1.78 fF/um^2 whose sides grow by 0.055 um at low passives
    set side [expr {sqrt(83.2e-9 * 1e-6 / (0.04 * 0.4116) / 4 / 1.78e-15) - 0.055}]
    set nominal [expr {4 * 2e-15 * ($side + 0.15) ** 2 * 1e12}]
    list [near [dict get $sizes mim cap_pf] $nominal 0.02] [dict get $sizes predicted droop_pct] \
        [dict get $sizes mim units] [dict get $sizes predicted vo_hold_mv]
} -result {1 4.00 4 411.6}

test sizing-4 {the trim bank gives I2 = I1 at the mid code in widths, and the fitted step is finer} -body {
    set sizes [sartrim::sizing::ampdet $topology $spec]
    set mirror [dict get $sizes mirror]
    set units [expr {[dict get $mirror base_fingers] * 2 + [dict get $mirror mid_code]}]
    # a 1 um finger carries about 0.43 of a 2 um one in this kit, not half
    set share 0.434
    set hand [expr {1e3 * 1.2928 * 8.617333262e-5 * 300.15 * log((6 + 5 * $share) / (6 + 4 * $share))}]
    list [dict get $mirror m1_fingers] [dict get $mirror base_fingers] [expr {$units == [dict get $mirror m1_fingers] * 2}] \
        [near [dict get $sizes predicted trim_step_mv] $hand 0.02] [dict get $sizes predicted short_finger_shift_mv]
} -result {8 6 1 1 -4.36}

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
