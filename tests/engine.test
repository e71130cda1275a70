source [file join [file dirname [file normalize [info script]]] common.tcl]
set spec [sartrim::spec::read [file join $root spec rxfe.tcl] $limits]
set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
set fits [sartrim::ampdet::kit_fits $spec $topology]
set sizes [sartrim::ampdet::sizes $topology $spec $fits]
set roomNvt [expr {[dict get $fits tt diode n] * [sartrim::engine::thermal_voltage 27.0]}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc figure {rows corner figure} {
    foreach row $rows {
        if {[dict get $row corner] eq $corner && [dict get $row figure] eq $figure} {
            return [dict get $row value]
        }
    }
    error "no figure $figure at $corner"
}

# PAPER

test engine-1 {VT ln 2 at 300 K is 17.92 mV within 0.05 mV} -body {
    set checks [sartrim::engine::paper_checks]
    list [format %.2f [dict get $checks vt_ln2_mv]] [dict get $checks vt_ln2_ok]
} -result {17.92 1}

test engine-2 {Table 1 of the paper is flagged at 0.571 with Eq. (8) shifted by -VT ln(8/7)} -body {
    set checks [sartrim::engine::paper_checks]
    set hand [expr {-1e3 * 8.617333262e-5 * 300.0 * log(8.0 / 7.0)}]
    list [format %.3f [dict get $checks table1_ratio]] [dict get $checks table1_flag] \
        [near [dict get $checks eq8_shift_mv] $hand 1e-9] [format %.2f $hand]
} -result {0.571 1 1 -3.45}

test engine-3 {the law with n = 1 gives Eq. (6) at I2/I1 = 1 and Eq. (8) at 2} -body {
    set vt [sartrim::engine::thermal_voltage_kelvin 300.0]
    set result {}
    foreach vp {0.0 0.05 0.2 0.5} {
        lappend result [near [sartrim::engine::reading square $vp $vt 1.0] [sartrim::engine::paper_eq6 $vp $vt] 1e-12] \
            [near [sartrim::engine::reading square $vp $vt 2.0] [sartrim::engine::paper_eq8 $vp $vt] 1e-12]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test engine-4 {Eqs. (7) and (9): a large square burst reads Vp - VT ln 2 and Vp} -body {
    set vt [sartrim::engine::thermal_voltage_kelvin 300.0]
    list [near [sartrim::engine::paper_eq6 1.0 $vt] [expr {1.0 - $vt * log(2.0)}] 1e-9] \
        [near [sartrim::engine::paper_eq8 1.0 $vt] 1.0 1e-9]
} -result {1 1}

# LAW

test engine-5 {ln I0 against tabulated values} -body {
    list [near [sartrim::engine::ln_bessel_i0 1.0] [expr {log(1.2660658777520082)}] 1e-12] \
         [near [sartrim::engine::ln_bessel_i0 10.0] [expr {log(2815.716628466254)}] 1e-9] \
         [sartrim::engine::ln_bessel_i0 0.0]
} -result {1 1 0.0}

test engine-6 {a sine reads below its peak by about n VT ln sqrt(2 pi Vp / n VT)} -body {
    set nvt 0.0334
    set vp 0.5
    set hand [expr {$vp - $nvt * log(sqrt(2.0 * 3.14159265358979 * $vp / $nvt))}]
    near [sartrim::engine::reading sine $vp $nvt 1.0] $hand 0.5e-3
} -result 1

test engine-7 {a 50 mV sine reads 16.6 mV with the fitted n VT at equal currents} -body {
    format %.1f [expr {1e3 * [sartrim::engine::reading sine 0.05 $roomNvt 1.0]}]
} -result 16.6

test engine-8 {the zero-input output is n VT ln(I2/I1), positive when I2 is larger} -body {
    list [format %.2f [expr {1e3 * [sartrim::engine::zero_output 0.0334 2.0]}]] \
        [format %.2f [expr {1e3 * [sartrim::engine::zero_output 0.0334 0.5]}]]
} -result {23.15 -23.15}

test engine-9 {a ratio that is no positive number is refused} -body {
    list [error_of {sartrim::engine::reading sine 0.05 0.0334 0}] \
        [error_of {sartrim::engine::reading sine 0.05 0.0334 half}] \
        [error_of {sartrim::engine::reading triangle 0.05 0.0334 1.0}]
} -match glob -result {{SARTRIM: engine: mirror ratio must be a positive number, not '0'} {SARTRIM: engine: mirror ratio must be a positive number, not 'half'} {SARTRIM: engine: unknown burst 'triangle'*}}

# TRANSFER

test engine-10 {err_ratio just past 1.0 on both sides of Vp} -body {
    set vp 0.2
    set allowed [expr {0.006 + 0.04 * $vp}]
    list [expr {[sartrim::engine::err_ratio [expr {$vp - $allowed * 1.001}] $vp] > 1.0}] \
        [expr {[sartrim::engine::err_ratio [expr {$vp + $allowed * 1.001}] $vp] > 1.0}] \
        [expr {[sartrim::engine::err_ratio [expr {$vp - $allowed * 0.999}] $vp] > 1.0}] \
        [expr {[sartrim::engine::err_ratio [expr {$vp + $allowed * 0.999}] $vp] > 1.0}]
} -result {1 1 0 0}

test engine-11 {the best offset agrees with a scan and does not depend on the order of amplitudes} -body {
    set vps {0.05 0.079 0.126 0.2 0.316 0.5}
    lassign [sartrim::engine::best_offset sine $roomNvt $vps] best offset
    lassign [sartrim::engine::best_offset sine $roomNvt [lreverse $vps]] reversed
    set scan 1e9
    for {set mv 0.0} {$mv <= 80.0} {set mv [expr {$mv + 0.01}]} {
        set worst 0.0
        foreach vp $vps {
            set vo [expr {[sartrim::engine::reading sine $vp $roomNvt 1.0] + $mv * 1e-3}]
            set worst [expr {max($worst, [sartrim::engine::err_ratio $vo $vp])}]
        }
        set scan [expr {min($scan, $worst)}]
    }
    list [near $best $scan 1e-3] [near $best $reversed 1e-12] [expr {$best > 1.0}] [format %.1f [expr {1e3 * $offset}]]
} -result {1 1 1 43.7}

test engine-12 {inside the zero-input window the best transfer is the window's edge} -body {
    set vps {0.05 0.079 0.126 0.2 0.316 0.5}
    lassign [sartrim::engine::best_offset sine $roomNvt $vps {-0.003 0.003}] inside offset
    list [format %.4f [expr {1e3 * $offset}]] [expr {$inside > 4.0}]
} -result {3.0000 1}

# ATTACK AND DROOP

test engine-13 {t90 agrees with a step-by-step integration of the large-signal attack} -body {
    set nvt 0.0334
    set vo 0.425
    set tau 3.5e-6
    set error $vo
    set step [expr {$tau * 1e-5}]
    set time 0.0
    while {$error > 0.1 * $vo} {
        set error [expr {$error - $step / $tau * $nvt * (exp($error / $nvt) - 1.0)}]
        set time [expr {$time + $step}]
    }
    set predicted [sartrim::engine::t90 $tau $vo $nvt]
    list [expr {abs($time / $predicted - 1.0) < 0.01}] [format %.2f [expr {$predicted / $tau}]]
} -result {1 0.33}

test engine-14 {the attack and droop product does not depend on C1 or I1} -body {
    set nvt 0.0334
    set vo 0.425
    set products {}
    foreach {cap current} {5.3e-12 50e-9 2e-12 400e-9} {
        set tau [sartrim::engine::tau $cap $current $nvt]
        lappend products [expr {[sartrim::engine::t90 $tau $vo $nvt] * [sartrim::engine::droop_pct $current $cap $vo] / 100.0}]
    }
    list [near [lindex $products 0] [lindex $products 1] 1e-18] \
        [near [lindex $products 0] [sartrim::engine::attack_droop_product $vo $nvt] 1e-18] \
        [format %.1f [expr {1e9 * [lindex $products 0]}]]
} -result {1 1 25.8}

test engine-15 {droop is I1 over C1 for 1 us as a share of Vo} -body {
    format %.3f [sartrim::engine::droop_pct 50e-9 5e-12 0.4]
} -result 2.500

# KIT FIT

test engine-16 {the fitted slope at 1 nA and at 1 mA agree within 1 % at every corner} -body {
    set result {}
    dict for {name fit} $fits {
        set low [dict get $fit diode slope_1na_v]
        set high [dict get $fit diode slope_1ma_v]
        lappend result $name [expr {abs($low / $high - 1.0) < 0.01}]
    }
    set result
} -result {tt 1 ss_cold 1 ff_hot 1}

test engine-17 {the fit returns the model card's n and a saturation current near the hand figure} -body {
    set fit [dict get $fits tt diode]
    # js A + jsw P from the card, moved from tref 30 C to 27 C with eg = 1.05 and xti = 2
    set ratio [expr {300.15 / 303.15}]
    set hand [expr {(2.75e-15 * 4 + 6e-16 * 8) * pow($ratio, 2.0 / 1.2928) \
        * exp(1.05 / (1.2928 * 8.617333262e-5) * (1.0 / 303.15 - 1.0 / 300.15))}]
    list [near [dict get $fit n] 1.2928 0.002] [expr {abs([dict get $fit is_a] / $hand - 1.0) < 0.05}]
} -result {1 1}

test engine-18 {n VT scales with the corner's absolute temperature} -body {
    set room [dict get $fits tt diode nvt_v]
    list [near [dict get $fits ss_cold diode nvt_v] [expr {$room * 233.15 / 300.15}] 0.1e-3] \
        [near [dict get $fits ff_hot diode nvt_v] [expr {$room * 358.15 / 300.15}] 0.1e-3]
} -result {1 1}

test engine-19 {a sweep file with a garbled line fails} -body {
    set path [file join [temporaryDirectory] garbled.txt]
    sartrim::write_text $path "v-sweep @d\[id\]\n0.1 1e-12\n0.2 x3\n0.3 1e-10\n"
    error_of {sartrim::engine::read_table $path 2}
} -match glob -result {SARTRIM: *garbled.txt:3: 'x3' is not a number}

test engine-20 {a sweep file that is missing or cut short fails} -body {
    set path [file join [temporaryDirectory] short.txt]
    sartrim::write_text $path "v-sweep @d\[id\]\n0.1 1e-12\n"
    list [error_of {sartrim::engine::read_table [file join [temporaryDirectory] none.txt] 2}] \
        [error_of {sartrim::engine::read_table $path 2}]
} -match glob -result {{SARTRIM: *none.txt: cannot read file} {SARTRIM: *short.txt: too few lines}}

test engine-21 {a sweep that does not reach 1 mA fails the fit} -body {
    set points {}
    for {set i 0} {$i < 40} {incr i} {
        set v [expr {0.3 + 0.01 * $i}]
        lappend points [list $v [expr {1e-14 * exp($v / 0.0334)}]]
    }
    error_of {sartrim::engine::fit_diode $points 27.0}
} -match glob -result {SARTRIM: kit fit: the sweep does not reach 0.001 A}

test engine-22 {a sweep with too few points in range fails the fit} -body {
    error_of {sartrim::engine::fit_diode {{0.4 1e-9} {0.5 1e-8}} 27.0}
} -match glob -result {SARTRIM: kit fit: only 2 sweep points between *}

# MIRROR, TRIM AND MISMATCH

test engine-23 {the least |Vo| is picked with unequal values in both orders, the earlier on a tie} -body {
    list [sartrim::engine::least_abs {0 -3.0 1 1.2 2 -0.4 3 2.0}] \
        [sartrim::engine::least_abs {3 2.0 2 -0.4 1 1.2 0 -3.0}] \
        [sartrim::engine::least_abs {4 0.5 5 -0.5}] \
        [sartrim::engine::least_abs {5 -0.5 4 0.5}]
} -result {2 2 4 5}

test engine-24 {a missing or garbled Vo in the code search fails} -body {
    list [error_of {sartrim::engine::least_abs {}}] [error_of {sartrim::engine::least_abs {0 1.0 1}}] \
        [error_of {sartrim::engine::least_abs {0 1.0 1 nan?}}]
} -match glob -result {{SARTRIM: engine: least_abs needs key and value pairs} {SARTRIM: engine: least_abs needs key and value pairs} {SARTRIM: engine: 'nan?' for '1' is not a number}}

test engine-25 {code 0 gives n VT ln(base / M1 fingers) and the codes count fingers} -body {
    set held [sartrim::ampdet::held_output $sizes [dict get $fits tt] 50e-9 0 room]
    set mirror [dict get $sizes mirror]
    list [near $held [expr {$roomNvt * log(double([dict get $mirror base_fingers]) / [dict get $mirror m1_fingers])}] 1e-12] \
        [sartrim::engine::code_fingers {1 2 4} 5] [sartrim::engine::code_fingers {1 2 4} 7]
} -result {1 5 7}

test engine-26 {the held residual budget just past 3 mV, worst corner in both orders} -body {
    # 1.19 x 2.0 / 2 + 0.22 x m = 3 mV at m = 8.2727 mV
    set edge [expr {(3.0 - 1.19) / 0.22}]
    list [expr {[sartrim::engine::held_budget 2.0 [expr {$edge * 1.001}] {1.19 -0.22 0.78 0.22}] > 3.0}] \
        [expr {[sartrim::engine::held_budget 2.0 [expr {$edge * 0.999}] {1.19 -0.22 0.78 0.22}] > 3.0}] \
        [sartrim::engine::held_budget 2.0 1.0 {0.78 0.22 1.19 -0.19}] \
        [sartrim::engine::held_budget 2.0 1.0 {1.19 -0.19 0.78 0.22}] \
        [error_of {sartrim::engine::held_budget 2.0 1.0 {1.19}}]
} -match glob -result {1 0 1.38 1.38 {SARTRIM: engine: held_budget needs a and b pairs}}

test engine-27 {held coefficients are T/T0 and its complement when the slope factor stays} -body {
    set fit [dict get $fits ff_hot]
    dict set fit mirror_room [dict get $fit mirror_corner]
    dict set fit temp_c 27.0
    set same [sartrim::ampdet::held_coefficients $fit 77.5e-9 8]
    set hot [sartrim::ampdet::held_coefficients [dict get $fits ff_hot] 77.5e-9 8]
    list [format %.3f [lindex $same 0]] [format %.3f [lindex $same 1]] [format %.2f [lindex $hot 0]] \
        [expr {abs([lindex $hot 1] + 0.19) < 0.03}]
} -result {1.000 0.000 1.19 1}

test engine-28 {the threshold factor of the kit's nfet subcircuit agrees with a hand evaluation} -body {
    set hand [expr {(0.008 * 8 / 4.0 + 0.992) * (0.035 * 7 / 2.0 + 0.965) * (0.001 * 56 / 8.0 + 0.999)}]
    near [sartrim::engine::vth_geometry 2.0 4.0] $hand 1e-12
} -result 1

test engine-29 {a kit parameter that is not there fails} -body {
    error_of {sartrim::engine::kit_number [sartrim::engine::kit_file continuous models_global.spice] sw_mm_nokit}
} -match glob -result {SARTRIM: *models_global.spice: cannot read sw_mm_nokit}

test engine-30 {the bound on 40 samples at 90 % is 3.0 sigma, on one sample at 68 % one sigma} -body {
    list [format %.2f [sartrim::engine::sample_bound 40 0.9]] [format %.2f [sartrim::engine::sample_bound 1 0.6827]] \
        [format %.5f [sartrim::engine::erf 1.0]]
} -result {3.01 1.00 0.84270}

test engine-31 {the MIM capacitance of the sizes is units times density times the grown side squared} -body {
    set side [dict get $sizes mim side_um]
    list [near [sartrim::engine::mim_cap 4 $side nominal] [expr {4 * 2e-15 * ($side + 0.15) ** 2}] 1e-18] \
        [near [sartrim::engine::mim_cap 4 $side low] [expr {4 * 1.78e-15 * ($side + 0.055) ** 2}] 1e-18] \
        [near [sartrim::engine::mim_cap 4 $side high] [expr {4 * 2.23e-15 * ($side + 0.245) ** 2}] 1e-18]
} -result {1 1 1}

test engine-34 {a finger current outside the sweeps fails} -body {
    set fit [dict get $fits tt]
    list [error_of {sartrim::engine::mirror_at [dict get $fit mirror_room] 1e-2 27.0}] \
        [error_of {sartrim::engine::drain_factor $fit 1e-2 0.43 0.9}] \
        [error_of {sartrim::engine::drain_factor $fit 6e-9 0.43 2.0}]
} -match glob -result {{SARTRIM: kit fit: the mirror sweep does not reach 0.01 A} {SARTRIM: kit fit: the drain sweeps do not reach 0.01 A} {SARTRIM: kit fit: the drain sweep does not reach 2.0 V}}

test engine-35 {M1 sinks about 6 % more with OUTP 0.4 V above its zero-input level} -body {
    set fit [dict get $fits tt]
    set lifted [sartrim::ampdet::sink_current $fit 50e-9 8 1.0 0.4]
    set zero [sartrim::ampdet::sink_current $fit 50e-9 8 1.0 0.0]
    list [expr {$lifted / $zero > 1.03 && $lifted / $zero < 1.09}] [expr {abs($zero / 50e-9 - 1.0) < 0.02}]
} -result {1 1}

test engine-36 {a bias spread without a corner of the specification is refused} -body {
    dict set topology design bias_spread {tt 1.0 ff_hot 1.55}
    error_of {sartrim::ampdet::sizes $topology $spec $fits}
} -cleanup {
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
} -match glob -result {SARTRIM: *design bias_spread: missing key 'ss_cold'}

# PREDICTIONS

# STEP MISMATCH

# The 0 to 1 step switches one unit finger, and the 3 to 4 step three off
# and four on; a closed form counts only the switched fingers.
test engine-37 {the step sigmas of the bank follow the switched fingers' Pelgrom sigma} -body {
    set tt [dict get $fits tt]
    set current 50e-9
    set sigmas [sartrim::ampdet::step_sigmas $sizes $tt $current]
    set spreads [sartrim::ampdet::mismatch $sizes $tt $current 0]
    set mirror [dict get $sizes mirror]
    set at [sartrim::engine::mirror_at [dict get $tt mirror_room] [expr {$current / [dict get $mirror m1_fingers]}] 27.0]
    set share [dict get $at unit_share]
    set scale [expr {[dict get $tt diode n] / [dict get $at n] * [dict get $spreads sigma_vt_narrow_mv]}]
    set base [dict get $mirror base_fingers]
    set one [expr {$scale * $share / ($base + $share)}]
    set seven [expr {$scale * $share * sqrt(3.0 / ($base + 3 * $share) ** 2 + 4.0 / ($base + 4 * $share) ** 2)}]
    puts [format "step sigmas %s mV; switched fingers alone 0 to 1 %.4f, 3 to 4 %.4f mV" [lmap s $sigmas {format %.4f $s}] $one $seven]
    list [llength $sigmas] [near [lindex $sigmas 0] $one [expr {0.03 * $one}]] [near [lindex $sigmas 3] $seven [expr {0.03 * $seven}]] \
        [expr {[lindex [lsort -real $sigmas] end] == [lindex $sigmas 3]}]
} -result {7 1 1 1}

test engine-38 {the held residual bound adds a times k step sigmas over 2 to the budget at every corner} -body {
    set i1 [expr {[dict get $topology design i1_na] * 1e-9}]
    set spread [dict get $topology design bias_spread]
    set bank [sartrim::ampdet::bank_budget $sizes $fits $spec $spread $i1 40]
    set result {}
    dict for {name corner} [dict get $spec corners] {
        lassign [dict get $bank coefficients $name] a b
        set added [expr {abs($a) * [dict get $bank bound] * [dict get $bank step_sigmas_mv $name] / 2.0}]
        lappend result [near [expr {[dict get $bank bounds $name] - [dict get $bank budgets $name]}] $added 1e-9]
    }
    lappend result [expr {[dict get $bank bound_mv] == [lindex [lsort -real [dict values [dict get $bank bounds]]] end]}]
} -result {1 1 1 1}

# The sample's held value past the budget and inside the bound. Its own
# drift split (a e + b m + rest) must give the held value, and the bound
# covers a e + b m, which leaves the nominal die's drift (rest) out.
test engine-39 {sample 42420074 holds past the budget at ff_hot and inside the bound} -body {
    set case [sartrim::read_dict [case budget/sample_42420074.tcl]]
    set i1 [expr {[dict get $topology design i1_na] * 1e-9}]
    set bank [sartrim::ampdet::bank_budget $sizes $fits $spec [dict get $topology design bias_spread] $i1 40]
    set corner [dict get $case corner]
    set held [dict get $case held_mv]
    set split [expr {[dict get $case a] * [dict get $case e_mv] + [dict get $case b] * [dict get $case m_mv] + [dict get $case rest_mv]}]
    set code [dict get $case code]
    set room [lindex [dict get $case sample_room_mv] $code]
    set cornerValue [lindex [dict get $case sample_corner_mv] $code]
    set stepHalf [expr {([dict get $bank steps_mv $corner] + [dict get $bank bound] * [dict get $bank step_sigmas_mv $corner]) / 2.0}]
    puts [format "held %.3f mV, budget %.3f mV, bound %.3f mV, |e| %.3f mV against %.3f mV" $held \
        [dict get $bank budgets $corner] [dict get $bank bounds $corner] [expr {abs([dict get $case e_mv])}] $stepHalf]
    list [near $split $held 0.01] [near $room [dict get $case e_mv] 0.001] [near $cornerValue $held 0.001] \
        [expr {abs($held) > [dict get $bank budgets $corner]}] [expr {abs($held) <= [dict get $bank bounds $corner]}] \
        [expr {abs([dict get $case e_mv]) <= $stepHalf}]
} -result {1 1 1 1 1 1}

test engine-32 {the prediction flags Table 1, prints VT ln 2 and every corner's rows} -body {
    set rows [sartrim::ampdet::predict $spec $topology $sizes $fits]
    set text [sartrim::engine::format_rows $rows]
    list [figure $rows "300 K" vt_ln2] [figure $rows "300 K" table1_i1_over_i2] \
        [regexp {FLAG: 64/0.8 and 112/0.8 give 0.571} $text] \
        [llength [lmap row $rows {expr {[dict get $row figure] eq "zero_input_nominal" ? 1 : [continue]}}]] \
        [expr {[figure $rows tt attack_droop_product] > 5.0}]
} -result {17.92 0.571 1 3 1}

test engine-33 {the mirror spread agrees with a Monte Carlo of 100 ampdet copies} -body {
    set code [sartrim::ampdet::nominal_code $sizes [dict get $fits tt] 50e-9]
    set predicted [dict get [sartrim::ampdet::mismatch $sizes [dict get $fits tt] 50e-9 $code] sigma_mirror_mv]
    set folder [file join [temporaryDirectory] montecarlo]
    file mkdir $folder
    set instances [sartrim::ampdet::instances $sizes $topology]
    set schematic [file join $folder ampdet.sch]
    sartrim::write_text $schematic [sartrim::xschem::schematic $topology $instances test]
    set netlist [sartrim::xschem::netlist $schematic $folder]
    set bits [lmap bit {0 1 2} {expr {($code >> $bit) & 1 ? 1.8 : 0}}]
    set deck "ampdet mirror mismatch, 100 copies at zero input\n"
    append deck ".lib [sartrim::engine::kit_file sky130.lib.spice] tt_mm\n"
    append deck ".include $netlist\n.options temp=27 seed=20261222\n"
    append deck "vdd vdd 0 1.8\nvcm vcm 0 1.0\niref vdd nb 50n\n"
    append deck "xref nb nb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1\n"
    append deck "vt0 t0 0 [lindex $bits 0]\nvt1 t1 0 [lindex $bits 1]\nvt2 t2 0 [lindex $bits 2]\n"
    regexp -line {^\.subckt ampdet (.*)$} [sartrim::read_text $netlist] -> ports
    for {set i 0} {$i < 100} {incr i} {
        set nets [dict create IN vcm REF vcm NB nb TD\[2\] t2 TD\[1\] t1 TD\[0\] t0 VDD vdd VSS 0 OUTP p$i OUTN n$i]
        append deck "x$i [lmap port $ports {dict get $nets $port}] ampdet\n"
    }
    append deck ".control\nset num_threads=1\nop\n"
    for {set i 0} {$i < 100} {incr i} {
        append deck "print v(p$i)-v(n$i)\n"
    }
    append deck ".endc\n.end\n"
    sartrim::write_text [file join $folder mc.sp] $deck
    set output [sartrim::ngspice [file join $folder mc.sp]]
    set values [lmap {-> value} [regexp -all -inline -line {^v\(p\d+\)-v\(n\d+\) = (\S+)$} $output] {set value}]
    if {[llength $values] != 100} {
        error "ngspice printed [llength $values] of 100 outputs"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / 100.0}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {1e3 * sqrt($sum / 99.0)}]
    puts [format "mirror spread: predicted %.3f mV, Monte Carlo of 100 copies %.3f mV, mean %.3f mV" \
        $predicted $sigma [expr {1e3 * $mean}]]
    # 100 samples estimate sigma within about 7 %, so 20 % is three of those
    expr {abs($sigma / $predicted - 1.0) < 0.2}
} -result 1

cleanupTests
