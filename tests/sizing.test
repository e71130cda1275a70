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
    set sizes [sartrim::ampdet::sizes $topology $spec]
    # hand check: M1 sinks 83.2 nA (1.55 x 50 nA, plus its output conductance
    # at the lifted OUTP) for 1 us, over 4 % of 411.6 mV, on four units of
    # 1.78 fF/um^2 whose sides grow by 0.055 um at low passives
    set side [expr {sqrt(83.2e-9 * 1e-6 / (0.04 * 0.4116) / 4 / 1.78e-15) - 0.055}]
    set nominal [expr {4 * 2e-15 * ($side + 0.15) ** 2 * 1e12}]
    list [near [dict get $sizes mim cap_pf] $nominal 0.02] [dict get $sizes predicted droop_pct] \
        [dict get $sizes mim units] [dict get $sizes predicted vo_hold_mv]
} -result {1 4.00 4 411.6}

test sizing-4 {the base is M1 less the mid code's fingers by their fitted current, and the fitted step is finer than in widths} -body {
    set sizes [sartrim::ampdet::sizes $topology $spec]
    set mirror [dict get $sizes mirror]
    # a 1 um finger carries about 0.43 of a 2 um one in this kit, not half
    set share 0.434
    set base [expr {round([dict get $mirror m1_fingers] - 4 * $share)}]
    set hand [expr {1e3 * 1.2928 * 8.617333262e-5 * 300.15 * log(($base + 5 * $share) / ($base + 4 * $share))}]
    set widths [expr {1e3 * 1.2928 * 8.617333262e-5 * 300.15 * log(($base + 2.5) / ($base + 2.0))}]
    list [dict get $mirror m1_fingers] [dict get $mirror base_fingers] [expr {$base == [dict get $mirror base_fingers]}] \
        [near [dict get $sizes predicted trim_step_mv] $hand 0.02] [expr {[dict get $sizes predicted trim_step_mv] < $widths - 0.1}] \
        [dict get $sizes predicted short_finger_shift_mv]
} -result {10 8 1 1 1 -3.46}

test sizing-5 {a droop target at the limit is refused} -body {
    error_of {sartrim::ampdet::sizes [with_design droop_target_pct 5.0] $spec}
} -match glob -result {SARTRIM: *droop target 5.0 % leaves no margin to the 5 % limit}

test sizing-6 {a droop target just inside the limit is taken} -body {
    dict get [sartrim::ampdet::sizes [with_design droop_target_pct 4.99] $spec] predicted droop_pct
} -cleanup {
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
} -result 4.99

test sizing-7 {a missing size is refused} -body {
    dict unset topology design i1_na
    error_of {sartrim::ampdet::sizes $topology $spec}
} -cleanup {
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
} -match glob -result {SARTRIM: *design: missing key 'i1_na'}

test sizing-8 {a MIM unit over 30 um is refused} -body {
    error_of {sartrim::ampdet::sizes [with_design mim_units 1] $spec}
} -cleanup {
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
} -match glob -result {SARTRIM: *above the kit's 30 um; use more units}

test sizing-9 {a mid code outside the bank is refused} -body {
    error_of {sartrim::ampdet::sizes [with_design trim_mid_code 8] $spec}
} -cleanup {
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
} -match glob -result {SARTRIM: *mid code 8 is outside the 3-bit bank}

test sizing-10 {a text current is refused} -body {
    error_of {sartrim::ampdet::sizes [with_design i1_na fifty] $spec}
} -cleanup {
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
} -match glob -result {SARTRIM: *'i1_na' must be a positive number, not 'fifty'}

test sizing-11 {every finger is its own instance} -body {
    set sizes [sartrim::ampdet::sizes $topology $spec]
    set names [lmap instance [sartrim::ampdet::instances $sizes $topology] {dict get $instance name}]
    list [llength $names] [llength [lsearch -all $names M1_*]] [llength [lsearch -all $names MB2_*]] \
        [llength [lsort -unique $names]]
} -result {49 10 4 49}

test sizing-12 {a sizes dict without the MIM side is refused} -body {
    set sizes [sartrim::ampdet::sizes $topology $spec]
    dict unset sizes mim side_um
    error_of {sartrim::ampdet::instances $sizes $topology}
} -match glob -result {SARTRIM: sizes of ampdet, mim: missing key 'side_um'}

test sizing-13 {a written sizes file reads back equal} -body {
    set sizes [sartrim::ampdet::sizes $topology $spec]
    set path [file join [temporaryDirectory] ampdet.tcl]
    sartrim::cells::write $sizes $path test
    expr {[dict create {*}[sartrim::read_dict $path]] eq $sizes}
} -result 1

# The held residual budget of 8 M1 fingers is 1.52 mV and that of 10 is
# 1.29 mV (make engine), so a share of the 3 mV limit of 0.51 takes 8
# fingers and the design's 0.50 takes 10.
test sizing-14 {M1 takes the fewest fingers whose held residual budget fits its share, on both sides of 8 fingers} -body {
    set fits [sartrim::ampdet::kit_fits $spec $topology]
    set coarser [sartrim::ampdet::sizes [with_design held_budget_share 0.51] $spec $fits]
    set finer [sartrim::ampdet::sizes [with_design held_budget_share 0.50] $spec $fits]
    list [dict get $coarser mirror m1_fingers] [dict get $coarser mirror base_fingers] \
        [dict get $finer mirror m1_fingers] [dict get $finer mirror base_fingers] \
        [dict get $coarser predicted held_budget_mv] [dict get $finer predicted held_budget_mv]
} -cleanup {
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
} -result {8 6 10 8 1.52 1.29}

test sizing-15 {a budget share that no finger count meets stops the sizing with every count tried} -body {
    error_of {sartrim::ampdet::sizes [with_design held_budget_share 0.1] $spec}
} -cleanup {
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
} -match glob -result {SARTRIM: *no M1 of 2 to 32 fingers keeps the held residual budget within 0.30 mV*10 fingers: budget 1.29 mV*32 fingers*}

test sizing-16 {a budget share of the whole limit, or a missing one, is refused} -body {
    set whole [error_of {sartrim::ampdet::sizes [with_design held_budget_share 1.0] $spec}]
    dict unset topology design held_budget_share
    list $whole [error_of {sartrim::ampdet::sizes $topology $spec}]
} -cleanup {
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
} -match glob -result {{SARTRIM: *held_budget_share 1.0 leaves no margin*} {SARTRIM: *missing key 'held_budget_share'}}

test sizing-17 {the budget takes the widest step at each corner's process, and the ranges cover 4 sigma} -body {
    set sizes [sartrim::ampdet::sizes $topology $spec]
    set fits [sartrim::ampdet::kit_fits $spec $topology]
    set figures [sartrim::ampdet::bank_budget $sizes $fits $spec {tt 1.0 ss_cold 0.63 ff_hot 1.55} 50e-9 40]
    set cover [dict get $figures cover_mv]
    set inside [lmap {corner range} [dict get $figures ranges_mv] {
        expr {[lindex $range 0] <= -$cover && [lindex $range 1] >= $cover}
    }]
    # hand check at ff_hot: a = 1.19 and b = -0.19 on the widest step of the
    # ff fit at 27 C, with |m|max = 3.01 sigma of the mirror term
    lassign [dict get $figures coefficients ff_hot] a b
    set hand [expr {abs($a) * [dict get $figures steps_mv ff_hot] / 2 + abs($b) * [dict get $figures mirror_max_mv]}]
    list {*}$inside [dict get $figures covered] [format %.2f [dict get $figures steps_mv ff_hot]] \
        [expr {[dict get $figures steps_mv ff_hot] > [dict get $figures step_mv]}] \
        [expr {abs($hand - [dict get $figures budgets ff_hot]) < 1e-9}] [format %.2f [dict get $figures budget_mv]]
} -result {1 1 1 1 1.71 1 1 1.29}

test sizing-18 {a worst corner is taken whichever corner holds it} -body {
    set sizes [sartrim::ampdet::sizes $topology $spec]
    set fits [sartrim::ampdet::kit_fits $spec $topology]
    set forward [sartrim::ampdet::bank_budget $sizes $fits $spec {tt 1.0 ss_cold 0.63 ff_hot 1.55} 50e-9 40]
    set corners [dict get $spec corners]
    dict set spec corners [dict create ff_hot [dict get $corners ff_hot] ss_cold [dict get $corners ss_cold] tt [dict get $corners tt]]
    set backward [sartrim::ampdet::bank_budget $sizes $fits $spec {tt 1.0 ss_cold 0.63 ff_hot 1.55} 50e-9 40]
    list [format %.3f [dict get $forward budget_mv]] [format %.3f [dict get $backward budget_mv]]
} -cleanup {
    set spec [sartrim::spec::read [file join $root spec rxfe.tcl] $limits]
} -result {1.293 1.293}

cleanupTests
