namespace eval sartrim::ampdet {
    namespace path ::sartrim::engine
    variable needs {}
    variable benches {trim zero burst hold transfer transfer_1g transfer_sq}
    variable trim_bench trim
    variable carrier_hz 400e6
    variable burst_vp 0.5
    variable hold 1e-6
    variable hold_step 1e-9              ;# no carrier in the hold
    variable hold_periods 4              ;# carrier before the hold
    variable attack_limit 4e-6           ;# the attack run's end when Vo never reaches 90 %
    variable attack_margin 2e-3          ;# V past 90 %, where the attack run stops
    variable square_edge 0.02            ;# of a period, each edge of the square burst
    variable start_spacing 0.25          ;# of nVT, between the two first start values
    variable iu_load_v 0.9
}

# SIZING

# Bias spread, until ibias gives it
proc sartrim::ampdet::bias_spread {where design spec} {
    set spread [sartrim::need $where $design bias_spread dict]
    dict for {name corner} [dict get $spec corners] {
        sartrim::need "$where bias_spread" $spread $name positive
    }
    return $spread
}

proc sartrim::ampdet::sizes {topology spec {fits {}}} {
    set where "topology [dict get $topology cell] design"
    set design [sartrim::need "topology [dict get $topology cell]" $topology design dict]
    foreach key {i1_na diode_area_um2 droop_target_pct hold_vp_mv
                 mirror_w_unit_um mirror_l_um held_budget_share
                 switch_w_um switch_l_um switch_pw_um} {
        set $key [sartrim::need $where $design $key positive]
    }
    foreach key {mim_units base_finger_units trim_mid_code dummies m1_fingers_max} {
        set $key [sartrim::need $where $design $key integer]
        if {[set $key] < 0} {
            sartrim::fail $where "'$key' must not be negative"
        }
    }
    set spread [bias_spread $where $design $spec]
    set corner [sartrim::need $where $design droop_corner]
    if {![dict exists $spec corners $corner]} {
        sartrim::fail $where "droop corner '$corner' is not a corner of the specification"
    }
    set limit [dict get $spec rows droop max]
    if {$droop_target_pct >= $limit} {
        sartrim::fail $where "droop target $droop_target_pct % leaves no margin to the $limit % limit"
    }
    set bits [dict get $topology devices bank bits]
    if {$trim_mid_code < 1 || $trim_mid_code >= (1 << [llength $bits])} {
        sartrim::fail $where "mid code $trim_mid_code is outside the [llength $bits]-bit bank"
    }
    if {$mim_units < 1} {
        sartrim::fail $where "'mim_units' must be at least 1"
    }
    if {$fits eq ""} {
        set fits [kit_fits $spec $topology]
    }

    # diodes
    set diodeSide [diode_side $diode_area_um2]

    # mirror and trim bank
    lassign [bank $topology $spec $fits $spread [expr {$i1_na * 1e-9}] $diodeSide] mirror bankFigures
    set m1Fingers [dict get $mirror m1_fingers]

    # hold capacitors, sized for droop at the droop corner
    set hot [dict get $spec corners $corner]
    set vcm [lindex [dict get $spec range vcm_v] 0]
    set biasHot [expr {$i1_na * 1e-9 * [dict get $spread $corner]}]
    set voHold [burst_reading sine [expr {$hold_vp_mv * 1e-3}] [dict get $fits $corner] \
        $biasHot $m1Fingers $vcm 1.0]
    set currentHot [sink_current [dict get $fits $corner] $biasHot $m1Fingers $vcm $voHold]
    set capHot [expr {$currentHot * 1e-6 / ($droop_target_pct / 100.0 * $voHold)}]
    set mim [mim_figures [dict get $hot cap]]
    set side [expr {sqrt($capHot / $mim_units / [dict get $mim density]) - [dict get $mim grow_um]}]
    set side [expr {ceil($side * 100.0 - 1e-9) / 100.0}]
    if {$side > 30.0} {
        sartrim::fail $where "a MIM unit of $side um is above the kit's 30 um; use more units"
    }
    set capBuilt [mim_cap $mim_units $side nominal]
    set droopPredicted [droop_pct $currentHot \
        [mim_cap $mim_units $side [dict get $hot cap]] $voHold]

    set sizes [dict create \
        cell [dict get $topology cell] \
        diode [diode_sizes $diodeSide] \
        mim [dict create units $mim_units side_um [format %.2f $side] \
            cap_pf [format %.3f [expr {$capBuilt * 1e12}]]] \
        mirror $mirror \
        switch [dict create w_um $switch_w_um l_um $switch_l_um pw_um $switch_pw_um]]

    # trim figures at 27 C from the tt fit
    set trim [trim_figures $sizes [dict get $fits tt] \
        [expr {$i1_na * 1e-9 * [dict get $spread tt]}]]
    dict set sizes predicted [dict create \
        i1_na $i1_na \
        vo_hold_mv [format %.1f [expr {$voHold * 1e3}]] \
        droop_pct [format %.2f $droopPredicted] \
        droop_corner $corner \
        trim_step_mv [format %.2f [dict get $trim step_mv]] \
        trim_range_mv [list [format %.2f [dict get $trim low_mv]] [format %.2f [dict get $trim high_mv]]] \
        short_finger_shift_mv [format %.2f [dict get $trim fault_shift_mv]] \
        held_budget_mv [format %.2f [dict get $bankFigures budget_mv]] \
        zero_sigma_mv [format %.2f [dict get $bankFigures spreads sigma_mv]]]
    return $sizes
}

proc sartrim::ampdet::diode_sizes {side} {
    return [dict create side_um $side area_um2 [format %.4f [expr {$side * $side}]] \
        perim_um [format %.4f [expr {4.0 * $side}]]]
}

# M1 takes the fewest fingers, in pairs, whose held residual budget (the
# engine's worst corner of a LSB/2 + b |m|max over the zero-input row's
# samples) stays within its share of the zero-input limit, and whose codes
# null every untrimmed output within 4 sigma of the systematic one. M2's
# base is M1 less the mid code's bank fingers, each weighted by the unit
# finger's fitted share, so that the mid code gives I2 = I1.
proc sartrim::ampdet::bank {topology spec fits spread i1 diodeSide} {
    set where "topology [dict get $topology cell] design"
    set design [dict get $topology design]
    set unit [sartrim::need $where $design mirror_w_unit_um positive]
    set units [sartrim::need $where $design base_finger_units integer]
    set mid [sartrim::need $where $design trim_mid_code integer]
    set most [sartrim::need $where $design m1_fingers_max integer]
    set share [sartrim::need $where $design held_budget_share positive]
    if {$share >= 1.0} {
        sartrim::fail $where "held_budget_share $share leaves no margin to the zero-input limit"
    }
    if {$units < 1} {
        sartrim::fail $where "'base_finger_units' must be at least 1"
    }
    set rows [dict get $spec rows]
    set limit [dict get $rows zero_input max]
    set allowed [expr {$share * $limit}]
    set samples [dict get $rows zero_input samples]
    set bits [dict get $topology devices bank bits]
    set tt [dict get $fits tt]
    set current [expr {$i1 * [dict get $spread tt]}]
    set tried {}
    for {set m1 2} {$m1 <= $most} {incr m1 2} {
        set at [mirror_at [dict get $tt mirror_room] [expr {$current / $m1}] $sartrim::engine::room_c]
        set base [expr {int(round($m1 - $mid * [dict get $at unit_share]))}]
        if {$base < 1} {
            continue
        }
        set mirror [dict create w_unit_um $unit l_um [sartrim::need $where $design mirror_l_um positive] \
            finger_w_um [format %.2f [expr {$unit * $units}]] \
            m1_fingers $m1 base_fingers $base bank_bits $bits \
            mid_code $mid dummies [dict get $design dummies]]
        set sizes [dict create diode [diode_sizes $diodeSide] mirror $mirror]
        set figures [bank_budget $sizes $fits $spec $spread $i1 $samples]
        set budget [dict get $figures budget_mv]
        set ranges [lmap {corner range} [dict get $figures ranges_mv] {format "%s %.2f to %.2f" $corner {*}$range}]
        lappend tried [format "%d fingers: budget %.2f mV, ranges %s mV against +- %.2f mV" \
            $m1 $budget [join $ranges ", "] [dict get $figures cover_mv]]
        if {$budget <= $allowed && [dict get $figures covered]} {
            return [list $mirror $figures]
        }
    }
    sartrim::fail $where "no M1 of 2 to $most fingers keeps the held residual budget within\
        [format %.2f $allowed] mV with its range over 4 sigma ([join $tried {; }])"
}

# INSTANCES

# Fingers are separate instances so that no subcircuit needs m=.
proc sartrim::ampdet::instances {sizes topology} {
    check_sizes $sizes
    set devices [dict get $topology devices]
    set mirror [dict get $sizes mirror]
    set switch [dict get $sizes switch]
    set list {}

    foreach name {D1 D2} {
        set d [dict get $devices $name]
        lappend list [dict create name $name kind diode model [dict get $d model] \
            pins [list [dict get $d anode] [dict get $d cathode]] \
            params [dict create area [dict get $sizes diode area_um2] perim [dict get $sizes diode perim_um]]]
    }

    foreach name {C1 C2} {
        set c [dict get $devices $name]
        for {set i 0} {$i < [dict get $sizes mim units]} {incr i} {
            lappend list [dict create name ${name}_$i kind mim model [dict get $c model] \
                pins [list [dict get $c top] [dict get $c bottom]] \
                params [dict create W [dict get $sizes mim side_um] L [dict get $sizes mim side_um]]]
        }
    }

    # mirror and trim bank
    set fingerWidth [dict get $mirror finger_w_um]
    set unitWidth [dict get $mirror w_unit_um]
    set length [dict get $mirror l_um]
    foreach {name count} [list M1 [dict get $mirror m1_fingers] M2 [dict get $mirror base_fingers]] {
        lappend list {*}[sartrim::cells::fingers $name [dict get $devices $name] $count $fingerWidth $length]
    }

    set bank [dict get $devices bank]
    set code [dict get $bank code]
    set bit 0
    foreach fingers [dict get $mirror bank_bits] {
        for {set i 0} {$i < $fingers} {incr i} {
            lappend list [sartrim::cells::fet MB${bit}_$i [dict get $bank model] [dict get $bank d] G$bit \
                [dict get $bank s] [dict get $bank b] $unitWidth $length]
        }
        incr bit
    }

    for {set i 0} {$i < [dict get $mirror dummies]} {incr i} {
        lappend list [sartrim::cells::fet MD_$i [dict get $devices M1 model] VSS VSS VSS VSS $fingerWidth $length]
    }

    # gate switches of the bank
    set sw [dict get $devices sw]
    set w [dict get $switch w_um]
    set l [dict get $switch l_um]
    set pw [dict get $switch pw_um]
    for {set bit 0} {$bit < [llength [dict get $mirror bank_bits]]} {incr bit} {
        set input "$code\[$bit\]"
        lappend list [sartrim::cells::fet MSP$bit [dict get $sw nmodel] [dict get $sw on] $input G$bit VSS $w $l]
        lappend list [sartrim::cells::fet MSN$bit [dict get $sw nmodel] G$bit TDB$bit [dict get $sw off] VSS $w $l]
        lappend list [sartrim::cells::fet MIN$bit [dict get $sw nmodel] TDB$bit $input VSS VSS $w $l]
        lappend list [sartrim::cells::fet MIP$bit [dict get $sw pmodel] TDB$bit $input VDD VDD $pw $l pfet]
    }
    return $list
}

proc sartrim::ampdet::check_sizes {sizes} {
    set layout {
        diode  {side_um positive area_um2 positive perim_um positive}
        mim    {units integer side_um positive}
        mirror {w_unit_um positive l_um positive finger_w_um positive m1_fingers integer
                base_fingers integer bank_bits {} mid_code integer dummies integer}
        switch {w_um positive l_um positive pw_um positive}
    }
    sartrim::cells::check_groups ampdet $layout $sizes
}

# KIT FIT AND OPERATING POINT

# Fits under build/kit
proc sartrim::ampdet::kit_fits {spec topology} {
    return [fits $spec [fit_design $topology] [file join $sartrim::root build kit]]
}

# Devices that the kit fit sweeps
proc sartrim::ampdet::fit_design {topology} {
    set where "topology [dict get $topology cell] design"
    set design [dict get $topology design]
    set area [sartrim::need $where $design diode_area_um2 positive]
    set side [diode_side $area]
    set unit [sartrim::need $where $design mirror_w_unit_um positive]
    set units [sartrim::need $where $design base_finger_units integer]
    return [dict create diode_area_um2 [format %.4f [expr {$side * $side}]] \
        diode_perim_um [format %.4f [expr {4.0 * $side}]] \
        finger_w_um [format %.2f [expr {$unit * $units}]] unit_w_um $unit \
        mirror_l_um [sartrim::need $where $design mirror_l_um positive] \
        mirror_vds_v [sartrim::need $where $design fit_vds_v positive]]
}

# The specification's own corner when the values match, so that a sign-off
# corner takes the fit and I1 that sized the cell.
proc sartrim::ampdet::spec_corner {spec name corner} {
    if {![dict exists $spec corners $name]} {
        return ""
    }
    set own [dict get $spec corners $name]
    if {[dict get $own process] ne [dict get $corner process]} {
        return ""
    }
    foreach key {res cap} {
        if {[sartrim::harness::passive_word [dict get $own $key]] ne [sartrim::harness::passive_word [dict get $corner $key]]} {
            return ""
        }
    }
    foreach key {temp vdd} {
        if {[dict get $own $key] != [dict get $corner $key]} {
            return ""
        }
    }
    return $own
}

# A corner of the specification reads build/kit, which make engine fills.
# Any other, or one whose fit there is out of date, fits in the caller's
# folder, because parallel runs at one corner would share a folder under
# build/kit. Without a folder (a study, one process) the fit goes to
# build/kit.
proc sartrim::ampdet::corner_fit {name corner folder} {
    set spec [sartrim::harness::project_spec]
    set design [fit_design [sartrim::topology::read [file join $sartrim::root topology ampdet.tcl]]]
    set own [spec_corner $spec $name $corner]
    set shared [file join $sartrim::root build kit $name]
    if {$own ne ""} {
        set corner $own
        if {$folder eq "" || [sartrim::engine::cached_fit $corner $design $shared] ne ""} {
            return [sartrim::engine::corner_fit $name $corner $design $shared]
        }
    }
    if {$folder eq ""} {
        sartrim::fail $name "a corner outside the specification needs a run folder for its kit fit"
    }
    return [sartrim::engine::corner_fit $name $corner $design [file join $folder kit]]
}

# I1 at any corner: the sizing's I1 and bias spread at a corner of the
# specification, else what the drawn ibias gives M1 there.
proc sartrim::ampdet::bias_current {name corner folder} {
    set spec [sartrim::harness::project_spec]
    set topology [sartrim::topology::read [file join $sartrim::root topology ampdet.tcl]]
    set design [dict get $topology design]
    if {[spec_corner $spec $name $corner] ne ""} {
        set spread [bias_spread "topology ampdet design" $design $spec]
        return [expr {[dict get $design i1_na] * 1e-9 * [dict get $spread $name]}]
    }
    return [sartrim::ibias::corner_current $name $corner $folder]
}

# OUTP at zero input
proc sartrim::ampdet::zero_outp {fit current vcm} {
    set diode [dict get $fit diode]
    return [expr {$vcm - [dict get $diode nvt_v] * log($current / [dict get $diode is_a] + 1.0)}]
}

# M1's current with OUTP lifted by vo. The bias sets I1 with the
# reference's drain at its gate, so M1's output conductance adds about 6 %
# at 0.4 V above the zero-input level.
proc sartrim::ampdet::sink_current {fit current m1 vcm vo} {
    set finger [expr {double($current) / $m1}]
    set gate [dict get [mirror_at [dict get $fit mirror_corner] $finger [dict get $fit temp_c]] vgs_v]
    set drain [expr {[zero_outp $fit $current $vcm] + $vo}]
    return [expr {$current * [drain_factor $fit $finger $gate $drain]}]
}

# Settled reading at the lifted OUTP
proc sartrim::ampdet::burst_reading {kind vp fit current m1 vcm ratio} {
    set nvt [dict get $fit diode nvt_v]
    set base [sink_current $fit $current $m1 $vcm 0.0]
    set vo [reading $kind $vp $nvt $ratio]
    for {set i 0} {$i < 4} {incr i} {
        set lifted [sink_current $fit $current $m1 $vcm $vo]
        set vo [reading $kind $vp $nvt [expr {$ratio * $base / $lifted}]]
    }
    return $vo
}

# TRIM AND MISMATCH

# Zero-input Vo of a code at the fit's corner or at 27 C. Counts are in
# wide fingers, the bank's unit fingers weighted by their fitted share.
proc sartrim::ampdet::held_output {sizes fit current code where {baseDelta 0}} {
    set mirror [dict get $sizes mirror]
    set m1 [dict get $mirror m1_fingers]
    set base [expr {[dict get $mirror base_fingers] + $baseDelta}]
    if {$where eq "room"} {
        set temp $sartrim::engine::room_c
    } else {
        set temp [dict get $fit temp_c]
    }
    set at [mirror_at [dict get $fit mirror_$where] [expr {double($current) / $m1}] $temp]
    set units [expr {$base + [code_fingers [dict get $mirror bank_bits] $code] * [dict get $at unit_share]}]
    set nvt [expr {[dict get $fit diode n] * [thermal_voltage $temp]}]
    return [zero_output $nvt [expr {$units / double($m1)}]]
}

# Code that a 27 C search holds
proc sartrim::ampdet::nominal_code {sizes fit current} {
    set pairs {}
    set codes [expr {1 << [llength [dict get $sizes mirror bank_bits]]}]
    for {set code 0} {$code < $codes} {incr code} {
        lappend pairs $code [held_output $sizes $fit $current $code room]
    }
    return [least_abs $pairs]
}

proc sartrim::ampdet::trim_figures {sizes fit current} {
    set mid [dict get $sizes mirror mid_code]
    set top [expr {(1 << [llength [dict get $sizes mirror bank_bits]]) - 1}]
    set code [nominal_code $sizes $fit $current]
    set held [held_output $sizes $fit $current $code room]
    set fault [held_output $sizes $fit $current $code room -1]
    set m1 [dict get $sizes mirror m1_fingers]
    set at [mirror_at [dict get $fit mirror_room] [expr {double($current) / $m1}] $::sartrim::engine::room_c]
    return [dict create \
        step_mv [expr {1e3 * ([held_output $sizes $fit $current [expr {$mid + 1}] room]
            - [held_output $sizes $fit $current $mid room])}] \
        low_mv [expr {1e3 * [held_output $sizes $fit $current 0 room]}] \
        high_mv [expr {1e3 * [held_output $sizes $fit $current $top room]}] \
        code $code residual_mv [expr {1e3 * $held}] \
        fault_mv [expr {1e3 * $fault}] fault_shift_mv [expr {1e3 * ($fault - $held)}] \
        unit_share [dict get $at unit_share] mirror_n [dict get $at n]]
}

# Pelgrom coefficient and threshold sigmas of a wide and a unit finger, in V
proc sartrim::ampdet::finger_sigmas {mirror} {
    set avt [kit_number [kit_file continuous models_global.spice] sw_mm_vth0_sky130_fd_pr__nfet_01v8]
    set l [dict get $mirror l_um]
    set result [list $avt]
    foreach width [list [dict get $mirror finger_w_um] [dict get $mirror w_unit_um]] {
        lappend result [expr {$avt * [vth_geometry $width $l] / sqrt($width * $l)}]
    }
    return $result
}

# Random zero-input offset at 27 C, with an assumed Is mismatch of the
# diode pair beside the mirror's Pelgrom threshold mismatch.
proc sartrim::ampdet::mismatch {sizes fit current code} {
    set pnp [kit_number [kit_file continuous models_global.spice] sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is]
    set mirror [dict get $sizes mirror]
    lassign [finger_sigmas $mirror] avt sigmaWide sigmaNarrow
    set m1 [dict get $mirror m1_fingers]
    set base [dict get $mirror base_fingers]
    set at [mirror_at [dict get $fit mirror_room] [expr {double($current) / $m1}] $sartrim::engine::room_c]
    set share [dict get $at unit_share]
    set on [code_fingers [dict get $mirror bank_bits] $code]
    set total [expr {$base + $on * $share}]
    set varianceM1 [expr {$sigmaWide ** 2 / $m1}]
    set varianceM2 [expr {($base * $sigmaWide ** 2 + $on * ($share * $sigmaNarrow) ** 2) / ($total ** 2)}]
    set sigmaVt [expr {sqrt($varianceM1 + $varianceM2)}]
    set nd [dict get $fit diode n]
    set nvt [expr {$nd * [thermal_voltage $sartrim::engine::room_c]}]
    set sigmaMirror [expr {$nd / [dict get $at n] * $sigmaVt}]

    # pnp_05v5's emitter junction at 0.68 um, scaled by the square root of area
    set area [dict get $sizes diode area_um2]
    set sigmaIs [expr {$pnp * 0.68 / sqrt($area)}]
    set sigmaDiode [expr {$nvt * sqrt(2.0) * $sigmaIs}]
    return [dict create avt_mv_um [expr {1e3 * $avt}] sigma_vt_wide_mv [expr {1e3 * $sigmaWide}] \
        sigma_vt_narrow_mv [expr {1e3 * $sigmaNarrow}] sigma_dvt_mv [expr {1e3 * $sigmaVt}] \
        mirror_n [dict get $at n] sigma_mirror_mv [expr {1e3 * $sigmaMirror}] \
        diode_is_pct [expr {100.0 * $sigmaIs}] sigma_diode_mv [expr {1e3 * $sigmaDiode}] \
        sigma_mv [expr {1e3 * sqrt($sigmaMirror ** 2 + $sigmaDiode ** 2)}]]
}

# Step sigmas in mV at 27 C. A finger carrying i of I2 moves Vo by
# (n_d / n_m) i / I2 times its threshold shift, so a step varies through
# the fingers that it switches and, much less, the share of every other.
proc sartrim::ampdet::step_sigmas {sizes fit current} {
    set mirror [dict get $sizes mirror]
    lassign [finger_sigmas $mirror] avt sigmaWide sigmaNarrow
    set m1 [dict get $mirror m1_fingers]
    set base [dict get $mirror base_fingers]
    set bits [dict get $mirror bank_bits]
    set at [mirror_at [dict get $fit mirror_room] [expr {double($current) / $m1}] $sartrim::engine::room_c]
    set share [dict get $at unit_share]
    set scale [expr {[dict get $fit diode n] / [dict get $at n]}]
    set sigmas {}
    for {set code 0} {$code < (1 << [llength $bits]) - 1} {incr code} {
        set next [expr {$code + 1}]
        set before [expr {$base + [code_fingers $bits $code] * $share}]
        set after [expr {$base + [code_fingers $bits $next] * $share}]
        set variance [expr {$base * (1.0 / $after - 1.0 / $before) ** 2 * $sigmaWide ** 2}]
        set bit 0
        foreach fingers $bits {
            set was [expr {($code >> $bit) & 1 ? $share / $before : 0.0}]
            set is [expr {($next >> $bit) & 1 ? $share / $after : 0.0}]
            set variance [expr {$variance + $fingers * ($is - $was) ** 2 * $sigmaNarrow ** 2}]
            incr bit
        }
        lappend sigmas [expr {1e3 * $scale * sqrt($variance)}]
    }
    return $sigmas
}

# Vo held at a corner is a e + b m for a residual e and a mirror term m at
# 27 C, because the code and the diodes correct in proportion to T while
# the mirror's threshold term follows only its slope factor.
proc sartrim::ampdet::held_coefficients {fit current m1} {
    set a [expr {([dict get $fit temp_c] + 273.15) / ($sartrim::engine::room_c + 273.15)}]
    set finger [expr {double($current) / $m1}]
    set room [mirror_at [dict get $fit mirror_room] $finger $sartrim::engine::room_c]
    set hot [mirror_at [dict get $fit mirror_corner] $finger [dict get $fit temp_c]]
    return [list $a [expr {[dict get $room n] / [dict get $hot n] - $a}]]
}

# The spread before trim comes from the tt fit, with the 40-sample bound
# on its mirror term. At each corner's process the codes are read at 27 C:
# the untrimmed range that some code nulls to within half a step must hold
# the systematic output with 4 sigma either side, and the budget takes the
# widest step that an output in that spread can fall into.
proc sartrim::ampdet::bank_budget {sizes fits spec spread i1 samples} {
    set m1 [dict get $sizes mirror m1_fingers]
    set codes [expr {1 << [llength [dict get $sizes mirror bank_bits]]}]
    set tt [dict get $fits tt]
    set ttCurrent [expr {$i1 * [dict get $spread tt]}]
    set trim [trim_figures $sizes $tt $ttCurrent]
    set spreads [mismatch $sizes $tt $ttCurrent [dict get $trim code]]
    set bound [sample_bound $samples 0.9]
    set mirrorMax [expr {$bound * [dict get $spreads sigma_mirror_mv]}]
    set cover [expr {4.0 * [dict get $spreads sigma_mv]}]
    set coefficients {}
    set budgets {}
    set bounds {}
    set stepSigmas {}
    set steps {}
    set ranges {}
    set covered 1
    dict for {name corner} [dict get $spec corners] {
        set fit [dict get $fits $name]
        set current [expr {$i1 * [dict get $spread $name]}]
        set outputs {}
        for {set code 0} {$code < $codes} {incr code} {
            lappend outputs [expr {1e3 * [held_output $sizes $fit $current $code room]}]
        }
        set sigmas [step_sigmas $sizes $fit $current]
        set widest 0.0
        set stepSigma 0.0
        for {set code 1} {$code < $codes} {incr code} {
            set low [lindex $outputs $code-1]
            set high [lindex $outputs $code]
            if {$high > -$cover && $low < $cover} {
                set widest [expr {max($widest, $high - $low)}]
                set stepSigma [expr {max($stepSigma, [lindex $sigmas $code-1])}]
            }
        }
        set range [list [expr {-[lindex $outputs end] - $widest / 2.0}] [expr {-[lindex $outputs 0] + $widest / 2.0}]]
        if {[lindex $range 0] > -$cover || [lindex $range 1] < $cover} {
            set covered 0
        }
        set pair [held_coefficients $fit $current $m1]
        dict set coefficients $name $pair
        dict set steps $name $widest
        dict set ranges $name $range
        dict set budgets $name [held_budget $widest $mirrorMax $pair]
        dict set stepSigmas $name $stepSigma
        dict set bounds $name [held_budget [expr {$widest + $bound * $stepSigma}] $mirrorMax $pair]
    }
    set worst [lindex [lsort -real -decreasing [dict values $budgets]] 0]
    set worstBound [lindex [lsort -real -decreasing [dict values $bounds]] 0]
    set systematic [expr {1e3 * [held_output $sizes $tt $ttCurrent [dict get $sizes mirror mid_code] room]}]
    return [dict create step_mv [dict get $trim step_mv] steps_mv $steps spreads $spreads bound $bound \
        mirror_max_mv $mirrorMax systematic_mv $systematic cover_mv $cover ranges_mv $ranges covered $covered \
        coefficients $coefficients budgets $budgets budget_mv $worst step_sigmas_mv $stepSigmas bounds $bounds \
        bound_mv $worstBound fault_shift_mv [dict get $trim fault_shift_mv]]
}

# PREDICTIONS

# Engine predictions as rows
proc sartrim::ampdet::predict {spec topology sizes fits} {
    set design [dict get $topology design]
    set where "topology [dict get $topology cell] design"
    set spread [bias_spread $where $design $spec]
    set i1 [expr {[sartrim::need $where $design i1_na positive] * 1e-9}]
    set vcm [lindex [dict get $spec range vcm_v] 0]
    set rows [dict get $spec rows]
    set zeroLimit [dict get $rows zero_input_nominal max]
    set vps [dict get $rows transfer_error at vp]
    set units [dict get $sizes mim units]
    set side [dict get $sizes mim side_um]
    set m1 [dict get $sizes mirror m1_fingers]
    set hold 1e-6
    set productLimit [expr {[dict get $rows attack max] * 1e-9 * [dict get $rows droop max] / 100.0}]
    set out {}

    # paper
    set paper [paper_checks]
    set vt [expr {1e-3 * [dict get $paper vt_mv]}]
    lappend out [row "300 K" vt_ln2 [format %.2f [dict get $paper vt_ln2_mv]] mV "17.92 +- 0.05" \
        [expr {[dict get $paper vt_ln2_ok] ? "matches Section II" : "DIFFERS from 17.92 mV"}]]
    foreach vp {0.05 0.5} {
        set eq6 [paper_eq6 $vp $vt]
        set eq8 [paper_eq8 $vp $vt]
        lappend out [row "300 K" "eq6_vo at $vp V" [format %.2f [expr {1e3 * $eq6}]] mV "" \
            [format "law, square, n = 1, I2/I1 = 1: %.2f mV" [expr {1e3 * [reading square $vp $vt 1.0]}]]]
        lappend out [row "300 K" "eq8_vo at $vp V" [format %.2f [expr {1e3 * $eq8}]] mV "" \
            [format "law, square, n = 1, I2/I1 = 2: %.2f mV" [expr {1e3 * [reading square $vp $vt 2.0]}]]]
    }
    lappend out [row "300 K" table1_i1_over_i2 [format %.3f [dict get $paper table1_ratio]] "" "0.5 in Eq. (8)" \
        [format "FLAG: 64/0.8 and 112/0.8 give 0.571, not 0.5, so Eq. (8) moves by %.2f mV" [dict get $paper eq8_shift_mv]]]

    dict for {name corner} [dict get $spec corners] {
        set fit [dict get $fits $name]
        set diode [dict get $fit diode]
        set nvt [dict get $diode nvt_v]
        set current [expr {$i1 * [dict get $spread $name]}]
        set mirror [mirror_at [dict get $fit mirror_corner] [expr {$current / $m1}] [dict get $corner temp]]

        # kit fit and operating point
        lappend out [row $name diode_n [format %.4f [dict get $diode n]] "" "" "least squares, 1 nA to 10 uA"]
        lappend out [row $name diode_is [format %.4g [dict get $diode is_a]] A "" "[dict get $sizes diode area_um2] um^2"]
        lappend out [row $name diode_nvt [format %.2f [expr {1e3 * $nvt}]] mV "" \
            [format "slope %.2f mV at 1 nA, %.2f mV at 1 mA" [expr {1e3 * [dict get $diode slope_1na_v]}] \
                [expr {1e3 * [dict get $diode slope_1ma_v]}]]]
        lappend out [row $name i1 [format %.1f [expr {1e9 * $current}]] nA "" "bias spread [dict get $spread $name]"]
        lappend out [row $name mirror_n [format %.3f [dict get $mirror n]] "" "" \
            [format "NB %.3f V, unit finger carries %.3f of a wide one" [dict get $mirror vgs_v] [dict get $mirror unit_share]]]
        lappend out [row $name outp_zero [format %.3f [zero_outp $fit $current $vcm]] V "" \
            "VCM $vcm V less the diode drop at I1"]

        # trim held from 27 C
        set code [nominal_code $sizes $fit $current]
        set room [held_output $sizes $fit $current $code room]
        set held [held_output $sizes $fit $current $code corner]
        set fault [held_output $sizes $fit $current $code corner -1]
        lappend out [row $name trim_code $code "" "" [format "found at 27 C, residual %.2f mV" [expr {1e3 * $room}]]]
        lappend out [row $name zero_input_nominal [format %.2f [expr {1e3 * $held}]] mV "+- $zeroLimit" "code held from 27 C"]
        lappend out [row $name m2_short_finger [format %.2f [expr {1e3 * $fault}]] mV "+- $zeroLimit" \
            [expr {abs(1e3 * $fault) > $zeroLimit ? "trips the zero-input row" : "MISSES the zero-input row"}]]

        # transfer with the held code
        set ratio [expr {exp(($held) / $nvt)}]
        set worst 0.0
        foreach vp $vps {
            set vo [burst_reading sine $vp $fit $current $m1 $vcm $ratio]
            set error [err_ratio $vo $vp]
            set worst [expr {max($worst, $error)}]
            lappend out [row $name "transfer_vo at $vp V" [format %.1f [expr {1e3 * $vo}]] mV "" \
                [format "err_ratio %.2f" $error]]
        }
        lappend out [row $name transfer_err_ratio [format %.2f $worst] "" "at most [dict get $rows transfer_error max]" \
            "worst of the six amplitudes, sine"]
        set worstSquare 0.0
        foreach vp $vps {
            set vo [burst_reading square $vp $fit $current $m1 $vcm $ratio]
            set worstSquare [expr {max($worstSquare, [err_ratio $vo $vp])}]
        }
        lappend out [row $name transfer_sq_err_ratio [format %.2f $worstSquare] "" "at most 1.0" "square burst of Eq. (1)"]

        # zero input against transfer
        set window [list [expr {-$zeroLimit * 1e-3}] [expr {$zeroLimit * 1e-3}]]
        lassign [best_offset sine $nvt $vps $window] inside
        lassign [best_offset sine $nvt $vps] anywhere offset
        lappend out [row $name transfer_best_in_zero_window [format %.2f $inside] "" "at most 1.0" \
            [format "any I2/I1 from %.3f to %.3f" [expr {exp(-$zeroLimit * 1e-3 / $nvt)}] [expr {exp($zeroLimit * 1e-3 / $nvt)}]]]
        lappend out [row $name transfer_best_any_ratio [format %.2f $anywhere] "" "at most 1.0" \
            [format "needs a zero-input output of %.1f mV (I2/I1 = %.3f)" [expr {1e3 * $offset}] [expr {exp($offset / $nvt)}]]]

        # attack against droop
        set cap [mim_cap $units $side [dict get $corner cap]]
        set vo [burst_reading sine 0.5 $fit $current $m1 $vcm $ratio]
        set sink [sink_current $fit $current $m1 $vcm $vo]
        set timeConstant [tau $cap $sink $nvt]
        set attack [t90 $timeConstant $vo $nvt]
        set droop [droop_pct $sink $cap $vo $hold]
        lappend out [row $name i1_burst [format %.1f [expr {1e9 * $sink}]] nA "" "M1 with OUTP lifted by the 500 mV reading"]
        lappend out [row $name c1 [format %.3f [expr {1e12 * $cap}]] pF "" "passives [dict get $corner cap]"]
        lappend out [row $name tau [format %.2f [expr {1e6 * $timeConstant}]] us "" "C1 n VT / I1 at the settled reading"]
        lappend out [row $name attack_t90 [format %.0f [expr {1e9 * $attack}]] ns "at most [dict get $rows attack max]" \
            "500 mV sine, quasi-static bound"]
        lappend out [row $name droop [format %.2f $droop] % "at most [dict get $rows droop max]" "500 mV sine, 1 us"]
        lappend out [row $name attack_droop_product [format %.1f [expr {1e9 * $attack * $droop / 100.0}]] ns \
            "at most [format %.1f [expr {1e9 * $productLimit}]]" "t90 times droop, independent of C1 and I1"]
    }

    # mismatch and the held residual budget
    set samples [dict get $rows zero_input samples]
    set bank [bank_budget $sizes $fits $spec $spread $i1 $samples]
    set spreads [dict get $bank spreads]
    set step [dict get $bank step_mv]
    lappend out [row tt mirror_sigma [format %.2f [dict get $spreads sigma_mirror_mv]] mV "" \
        [format "Pelgrom %.3f mV um a device, sigma dVt %.2f mV" [dict get $spreads avt_mv_um] [dict get $spreads sigma_dvt_mv]]]
    lappend out [row tt diode_sigma [format %.2f [dict get $spreads sigma_diode_mv]] mV "" \
        [format "assumed Is mismatch %.2f %% a diode" [dict get $spreads diode_is_pct]]]
    lappend out [row tt zero_input_sigma [format %.2f [dict get $spreads sigma_mv]] mV "" "before trim, at 27 C"]
    lappend out [row tt zero_input_spread [format %.2f [expr {[dict get $bank bound] * [dict get $spreads sigma_mv]}]] mV "" \
        [format "worst of %d samples untrimmed (%.2f sigma, 90 %%)" $samples [dict get $bank bound]]]
    lappend out [row tt trim_step [format %.2f $step] mV "" \
        [format "at the mid code, whose untrimmed output is %.2f mV" [dict get $bank systematic_mv]]]
    set cover [dict get $bank cover_mv]
    dict for {name corner} [dict get $spec corners] {
        lassign [dict get $bank coefficients $name] a b
        lappend out [row $name trim_range [format "%.2f to %.2f" {*}[dict get $bank ranges_mv $name]] mV \
            [format "%.2f to %.2f" [expr {-$cover}] $cover] \
            "untrimmed shift from the nominal die that some code nulls at 27 C, against +- 4 sigma"]
        lappend out [row $name held_residual_budget [format %.2f [dict get $bank budgets $name]] mV \
            "at most $zeroLimit" [format "%.2f LSB/2 %+.2f m, LSB %.2f mV, |m|max %.2f mV" $a $b \
                [dict get $bank steps_mv $name] [dict get $bank mirror_max_mv]]]
    }
    lappend out [row all held_residual_budget [format %.2f [dict get $bank budget_mv]] mV "at most $zeroLimit" "worst corner"]
    dict for {name corner} [dict get $spec corners] {
        lassign [dict get $bank coefficients $name] a b
        lappend out [row $name held_residual_bound [format %.2f [dict get $bank bounds $name]] mV "at most $zeroLimit" \
            [format "a (LSB + %.2f sigma_step)/2 + |b| |m|max, LSB %.2f mV, sigma_step %.3f mV" [dict get $bank bound] \
                [dict get $bank steps_mv $name] [dict get $bank step_sigmas_mv $name]]]
    }
    lappend out [row all held_residual_bound [format %.2f [dict get $bank bound_mv]] mV "at most $zeroLimit" \
        "worst corner, with the bank fingers' own mismatch"]
    return $out
}

# BENCH CIRCUIT

# A table that the command names is relative to the bench's start folder.
proc sartrim::ampdet::facts {{table ""}} {
    set root $sartrim::root
    if {$table eq ""} {
        set table [file join $root $sartrim::trim::codes_default]
    }
    set spec [sartrim::harness::project_spec]
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
    return [dict create \
        bits [llength [dict get $topology devices bank bits]] \
        vcm [lindex [dict get $spec range vcm_v] 0] \
        vdd [dict get $spec supply vdd] \
        table [file normalize $table]]
}

proc sartrim::ampdet::held {environment facts} {
    return [sartrim::trim::held_code [dict get $facts table] ampdet [dict get $environment process] \
        [dict get $environment passives] [dict get $environment sample] [dict get $environment drawn] \
        [dict get $facts bits]]
}

# IN is left to the caller. Both inputs are ideal sources, because with
# 50 ohm in series the kit diode's internal node behind its 1 nohm series
# resistance stalls the time step under every integration setting tried.
# With nb given, a source holds NB there in place of ibias, whose nodes
# carry no signal during a carrier and cost most of each time step.
proc sartrim::ampdet::circuit {environment vdd code bits vcm {nb ""}} {
    variable iu_load_v
    set netlist [sartrim::read_text [dict get $environment netlist]]
    set nets {IN in REF ref NB nb VDD vdd VSS 0 OUTP outp OUTN outn IU iu}
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set nets "TD\[$bit\]" td$bit
    }
    set text ".include \"[dict get $environment header]\"\n"
    append text ".include \"[dict get $environment netlist]\"\n"
    append text "vdd vdd 0 $vdd\n"
    if {$nb eq ""} {
        append text [sartrim::harness::instance bias ibias [sartrim::harness::subckt_ports $netlist ibias] $nets]
        append text "viu iu 0 $iu_load_v\n"
    } else {
        append text "vnb nb 0 [format %.9g $nb]\n"
    }
    append text [sartrim::harness::instance det ampdet [sartrim::harness::subckt_ports $netlist ampdet] $nets]
    for {set bit 0} {$bit < $bits} {incr bit} {
        append text "vtd$bit td$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
    }
    append text "vref ref 0 $vcm\n"
    return $text
}

# TD sources set to a code
proc sartrim::ampdet::code_alters {code bits vdd} {
    set text ""
    for {set bit 0} {$bit < $bits} {incr bit} {
        append text "alter vtd$bit [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
    }
    return $text
}

# DECKS

# Zero-input Vo and operating point
proc sartrim::ampdet::zero_deck {environment code bits vcm} {
    set deck "zero-input output of ampdet with ibias, code $code\n"
    append deck [circuit $environment [dict get $environment vdd] $code $bits $vcm]
    append deck "vin in 0 $vcm\n"
    append deck [sartrim::harness::control "op\nlet vo = v(outp) - v(outn)\nlet nb = v(nb)\nlet outp = v(outp)\nlet outn = v(outn)\nprint vo nb outp outn\n"]
    return $deck
}

# Every code in one process
proc sartrim::ampdet::trim_deck {environment bits vdd temp vcm} {
    set deck "trim search of ampdet's TD at zero input, $temp C, $vdd V\n"
    append deck [circuit $environment $vdd 0 $bits $vcm]
    append deck "vin in 0 $vcm\n"
    set body "option temp=$temp\n"
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        append body [code_alters $code $bits $vdd]
        append body "op\nlet vo$code = v(outp) - v(outn)\nprint vo$code\n"
    }
    append deck [sartrim::harness::control $body]
    return $deck
}

# Sine, or the square of Eq. (1)
proc sartrim::ampdet::input_source {kind vcm frequency} {
    variable square_edge
    set period [expr {1.0 / $frequency}]
    switch -- $kind {
        sine {
            return "vin in 0 SIN($vcm {vp} $frequency 0)\n"
        }
        square {
            set edge [expr {$square_edge * $period}]
            set width [expr {$period / 2.0 - $edge}]
            return "vin in 0 PULSE($vcm {$vcm + vp} 0 $edge $edge $width $period)\n"
        }
        default {
            sartrim::fail bench "unknown burst '$kind' (sine or square)"
        }
    }
}

proc sartrim::ampdet::method_options {} {
    return ".option $sartrim::transient::options\n"
}

# The circuit with the detector's method options and the burst on IN
proc sartrim::ampdet::burst_circuit {environment code bits vcm nb burst} {
    lassign $burst kind vp frequency
    set text [circuit $environment [dict get $environment vdd] $code $bits $vcm $nb]
    append text [method_options]
    append text ".param vp=$vp\n[input_source $kind $vcm $frequency]"
    return $text
}

# Shooting runs {step start}, run N into NAME_N.txt
proc sartrim::ampdet::shooting_deck {environment code bits vcm nb burst runs name} {
    lassign $burst kind vp frequency
    set period [expr {1.0 / $frequency}]
    set stop [expr {($sartrim::transient::lead_periods + $sartrim::transient::window_periods) * $period}]
    set deck "shooting of ampdet, $kind burst of $vp V at $frequency Hz, code $code\n"
    append deck [burst_circuit $environment $code $bits $vcm $nb $burst]
    append deck ".param start=[format %.9f [lindex $runs 0 1]]\n.ic v(outp)={start}\n"
    set body [sartrim::harness::wave_saves {v(outp) v(outn)}]
    set index 0
    foreach run $runs {
        lassign $run step start
        if {$index} {
            append body "alterparam start=[format %.9f $start]\nreset\n"
        }
        incr index
        append body "tran [format %.6g $step] [format %.6g [expr {$stop + 2 * $step}]] 0 [format %.6g $step]\n"
        append body "let vo = v(outp) - v(outn)\nlet outn = v(outn)\nwrdata ${name}_$index.txt vo outn\n"
    }
    append deck [sartrim::harness::control $body]
    return $deck
}

# Attack from rest until Vo passes target
proc sartrim::ampdet::attack_deck {environment code bits vcm nb burst step target name} {
    variable attack_limit
    variable attack_margin
    lassign $burst kind vp frequency
    set deck "attack of ampdet, $kind burst of $vp V at $frequency Hz, code $code\n"
    append deck [burst_circuit $environment $code $bits $vcm $nb $burst]
    append deck "bvo vo 0 v=v(outp)-v(outn)\n"
    set body [sartrim::harness::wave_saves {v(vo)}]
    append body "stop when v(vo) > [format %.6f [expr {$target + $attack_margin}]]\n"
    append body "tran [format %.6g $step] $attack_limit 0 [format %.6g $step]\nwrdata $name.txt v(vo)\n"
    append deck [sartrim::harness::control $body]
    return $deck
}

# Carrier periods, then the hold at a coarse step
proc sartrim::ampdet::hold_deck {environment code bits vcm burst step start holdStep} {
    variable hold
    variable hold_periods
    lassign $burst kind vp frequency
    set end [expr {$hold_periods / $frequency}]
    set deck "hold of ampdet with ibias after a $kind burst of $vp V at $frequency Hz, code $code\n"
    append deck [burst_circuit $environment $code $bits $vcm "" $burst]
    append deck ".param outp=[format %.9f $start]\n.ic v(outp)={outp}\n"
    set body [sartrim::harness::wave_saves {v(outp) v(outn)}]
    append body "tran [format %.6g $step] [format %.6g [expr {$end + 2 * $step}]] 0 [format %.6g $step]\n"
    append body "let vo = v(outp) - v(outn)\nwrdata carrier.txt vo\n"
    append body "meas tran outp_end find v(outp) at=$end\n"
    append body "alterparam vp=0\nalterparam outp=\$&outp_end\nreset\n"
    append body "tran $holdStep $hold 0 $holdStep\n"
    append body "let vo = v(outp) - v(outn)\nwrdata hold.txt vo\n"
    append deck [sartrim::harness::control $body]
    return $deck
}

# MEASURES

# Droop in percent
proc sartrim::ampdet::droop {held after} {
    if {$held <= 0} {
        sartrim::fail bench "the held Vo of [format %.4g $held] V is not positive"
    }
    return [expr {100.0 * ($held - $after) / $held}]
}

# Vo in mV by code
proc sartrim::ampdet::code_outputs {output bits where} {
    set names {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        lappend names vo$code
    }
    set values [sartrim::printed $output $names $where]
    set pairs {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        lappend pairs $code [expr {1e3 * [dict get $values vo$code]}]
    }
    return $pairs
}

# Code of least |Vo|, in mV
proc sartrim::ampdet::pick_code {output bits where} {
    set pairs [code_outputs $output $bits $where]
    set code [least_abs $pairs]
    return [list $code [dict get $pairs $code]]
}

# BENCHES

# Command benches
proc sartrim::ampdet::bench {name table} {
    variable carrier_hz
    switch -- $name {
        trim        { return [trim] }
        zero        { return [zero $table] }
        burst       { return [burst $table] }
        hold        { return [hold $table] }
        transfer    { return [transfer sine $carrier_hz $table] }
        transfer_1g { return [transfer sine 1e9 $table] }
        transfer_sq { return [transfer square $carrier_hz $table] }
        default     { sartrim::fail bench "ampdet has no bench '$name'" }
    }
}

proc sartrim::ampdet::zero {{table ""}} {
    set environment [sartrim::harness::environment]
    set facts [facts $table]
    set code [held $environment $facts]
    set output [sartrim::harness::run_deck $environment zero [zero_deck $environment $code [dict get $facts bits] [dict get $facts vcm]]]
    set vo [dict get [sartrim::printed $output vo [file join [dict get $environment dir] zero.out]] vo]
    return [dict create vo_mv [expr {1e3 * $vo}] code $code]
}

proc sartrim::ampdet::trim {} {
    set environment [sartrim::harness::environment]
    set facts [facts]
    set bits [dict get $facts bits]
    set deck [trim_deck $environment $bits [dict get $facts vdd] $sartrim::engine::room_c [dict get $facts vcm]]
    set output [sartrim::harness::run_deck $environment trim $deck]
    lassign [pick_code $output $bits [file join [dict get $environment dir] trim.out]] code vo
    sartrim::write_text [file join [dict get $environment dir] trim_row.csv] \
        "[sartrim::trim::code_row ampdet [dict get $environment process] [dict get $environment passives] [dict get $environment sample] \
            [dict get $environment drawn] $code $vo]\n"
    return [dict create code $code vo_mv $vo]
}

# Transient bench setup, without mismatch
proc sartrim::ampdet::setup {bench table} {
    set environment [sartrim::harness::environment]
    sartrim::harness::nominal_only $environment $bench
    set facts [facts $table]
    set code [held $environment $facts]
    return [list $environment $facts $code [operating_point $environment $facts $code]]
}

proc sartrim::ampdet::operating_point {environment facts code} {
    set deck [zero_deck $environment $code [dict get $facts bits] [dict get $facts vcm]]
    set output [sartrim::harness::run_deck $environment point $deck]
    return [sartrim::printed $output {nb outp outn} [file join [dict get $environment dir] point.out]]
}

# Shooting with NB held at the operating point (ibias in place where nb is
# empty). With steps h and h/2 each start's drift and OUTP are
# extrapolated. The first starts are the engine's reading and one a little
# below it, each later one the drift's zero.
proc sartrim::ampdet::settle {environment facts code point burst name {steps ""}} {
    variable start_spacing
    lassign $burst kind vp frequency
    set period [expr {1.0 / $frequency}]
    if {$steps eq ""} {
        set steps [sartrim::transient::steps $period]
    }
    set nvt [expected_nvt $environment]
    set predicted [reading $kind $vp $nvt 1.0]
    set first [expr {[dict get $point outp] + $predicted}]
    set starts [list $first [expr {$first - $start_spacing * $nvt}]]
    set folder [dict get $environment dir]
    set points {}
    set coarsePoints {}
    for {set round 1} {$round <= $sartrim::transient::rounds} {incr round} {
        set runs {}
        foreach start $starts {
            foreach step $steps {
                lappend runs [list $step $start]
            }
        }
        set label ${name}_$round
        sartrim::harness::run_deck $environment $label [shooting_deck $environment $code [dict get $facts bits] [dict get $facts vcm] \
            [dict get $point nb] $burst $runs $label]
        set index 0
        foreach start $starts {
            set windows {}
            foreach step $steps {
                incr index
                lappend windows [sartrim::transient::window [sartrim::harness::read_wave [file join $folder ${label}_$index.txt] 2] $period]
            }
            set figures [lindex $windows 0]
            if {[llength $windows] == 2} {
                set figures [dict map {key value} $figures {
                    sartrim::transient::extrapolate $value [dict get [lindex $windows 1] $key]
                }]
            }
            lappend points [list [dict get $figures outp] [dict get $figures drift_mv_per_us]]
            if {$round == 1} {
                lappend coarsePoints [lindex $windows 0]
            }
        }
        if {[sartrim::transient::settled [dict get $figures drift_mv_per_us] $round $folder]} {
            break
        }
        set starts [list [sartrim::transient::zero_of_drift [sartrim::transient::nearest $points] $nvt]]
    }

    # coarse Vo from the first round
    set coarse [lmap window $coarsePoints {list [dict get $window outp] [dict get $window drift_mv_per_us]}]
    set outn [expr {[dict get [lindex $coarsePoints 0] outp] - [dict get [lindex $coarsePoints 0] vo]}]
    set coarseVo [expr {[sartrim::transient::zero_of_drift $coarse $nvt] - $outn}]
    return [dict merge $figures [dict create predicted_vo $predicted coarse_vo $coarseVo rounds $round]]
}

proc sartrim::ampdet::settled_figures {settled} {
    return [dict create vo_mv [expr {1e3 * [dict get $settled vo]}] \
        coarse_mv [expr {1e3 * [dict get $settled coarse_vo]}] \
        predicted_mv [expr {1e3 * [dict get $settled predicted_vo]}] \
        drift_mv_per_us [dict get $settled drift_mv_per_us] rounds [dict get $settled rounds]]
}

# Settled Vo at SIGNOFF_VP and its err_ratio
proc sartrim::ampdet::transfer {kind frequency {table ""}} {
    set vp [sartrim::harness::parameter vp]
    lassign [setup transfer $table] environment facts code point
    set settled [settle $environment $facts $code $point [list $kind $vp $frequency] settle]
    set vo [dict get $settled vo]
    return [dict merge [dict create err_ratio [err_ratio $vo $vp]] [settled_figures $settled] \
        [dict create code $code]]
}

# t90 of the 500 mV burst
proc sartrim::ampdet::burst {{table ""}} {
    variable burst_vp
    variable carrier_hz
    lassign [setup burst $table] environment facts code point
    set burst [list sine $burst_vp $carrier_hz]
    set settled [settle $environment $facts $code $point $burst settle]
    set vo [dict get $settled vo]
    set period [period]
    set waves {}
    foreach step [sartrim::transient::steps $period] name {attack_coarse attack_fine} {
        sartrim::harness::run_deck $environment $name [attack_deck $environment $code [dict get $facts bits] [dict get $facts vcm] \
            [dict get $point nb] $burst $step [expr {0.9 * $vo}] $name]
        lappend waves [sartrim::harness::read_wave [file join [dict get $environment dir] $name.txt]]
    }
    set t90 [sartrim::transient::t90 {*}$waves $period $vo]
    return [dict merge [dict create t90_ns [expr {1e9 * [dict get $t90 extrapolated]}] \
        coarse_t90_ns [expr {1e9 * [dict get $t90 coarse]}]] [settled_figures $settled] [dict create code $code]]
}

# Droop after the 500 mV burst
proc sartrim::ampdet::hold {{table ""} {holdStep ""}} {
    variable burst_vp
    variable carrier_hz
    variable hold
    variable hold_step
    variable hold_periods
    if {$holdStep eq ""} {
        set holdStep $hold_step
    }
    lassign [setup hold $table] environment facts code point
    set burst [list sine $burst_vp $carrier_hz]
    set settled [settle $environment $facts $code $point $burst settle]
    set period [period]
    set step [lindex [sartrim::transient::steps $period] 0]
    sartrim::harness::run_deck $environment hold [hold_deck $environment $code [dict get $facts bits] [dict get $facts vcm] $burst \
        $step [dict get $settled outp] $holdStep]
    set folder [dict get $environment dir]
    lassign [sartrim::harness::read_wave [file join $folder carrier.txt]] time wave
    set end [expr {$hold_periods * $period}]
    set held [sartrim::harness::window_mean $time [sartrim::harness::integral $time $wave] $period [expr {$end - $period}] $end]
    lassign [sartrim::harness::read_wave [file join $folder hold.txt]] time wave
    if {[lindex $time end] < $hold * (1.0 - 1e-9)} {
        sartrim::fail $folder "the hold ends at [lindex $time end] s, before $hold s"
    }
    set after [lindex $wave end]
    return [dict create droop_pct [droop $held $after] held_mv [expr {1e3 * $held}] after_mv [expr {1e3 * $after}] \
        fall_mv_per_us [expr {1e-3 * ($held - $after) / $hold}] settled_mv [expr {1e3 * [dict get $settled vo]}] \
        code $code]
}

proc sartrim::ampdet::period {} {
    return [expr {1.0 / $sartrim::ampdet::carrier_hz}]
}

# nVT of the run's corner
proc sartrim::ampdet::expected_nvt {environment} {
    set corner [dict create]
    foreach key {process temp vdd res cap} {
        dict set corner $key [sartrim::need "run environment" $environment $key]
    }
    set fit [corner_fit [dict get $environment corner] $corner [dict get $environment dir]]
    return [sartrim::need "kit fit" [sartrim::need "kit fit" $fit diode dict] nvt_v positive]
}

# HELD DRIFT

# A sample and its nominal twin, each stepped by alter from 27 C and the
# nominal supply to the corner's. The twin also reads the held code's
# neighbour. The sample's header has mismatch on under its seed, as signoff
# writes it for the zero_input row, and its 27 C value confirms the draw.
proc sartrim::ampdet::drift_decks {folder corner sample table} {
    set spec [sartrim::harness::project_spec]
    set values [sartrim::need "specification corners" [dict get $spec corners] $corner dict]
    set facts [facts $table]
    set bits [dict get $facts bits]
    set passives [sartrim::harness::passives [dict get $values res] [dict get $values cap]]
    set code [sartrim::trim::held_code [dict get $facts table] ampdet [dict get $values process] $passives $sample $sample $bits]
    set options [sartrim::harness::spice_options]
    file mkdir $folder
    set cells [sartrim::harness::extracted_cells $folder {ampdet ibias}]
    sartrim::write_text [file join $folder sample.spice] [sartrim::harness::model_header $values -seed $sample -options $options]
    sartrim::write_text [file join $folder nominal.spice] [sartrim::harness::model_header $values -options $options]

    # one deck a twin
    set next [expr {$code + 1 < (1 << $bits) ? $code + 1 : $code - 1}]
    set room [list $sartrim::engine::room_c [dict get $facts vdd]]
    set hot [list [dict get $values temp] [dict get $values vdd]]
    set points [dict create \
        sample [list sample_room $room $code sample_corner $hot $code] \
        nominal [list nominal_room $room $code next_room $room $next nominal_corner $hot $code next_corner $hot $next]]
    set decks {}
    dict for {twin steps} $points {
        set environment [dict create header [file join $folder $twin.spice] netlist $cells vdd [lindex $room 1]]
        set deck "zero-input output of the $twin of sample $sample at 27 C and at $corner, code $code\n"
        append deck [circuit $environment [lindex $room 1] $code $bits [dict get $facts vcm]]
        append deck "vin in 0 [dict get $facts vcm]\n"
        set body ""
        foreach {name where held} $steps {
            lassign $where temp vdd
            append body "option temp=$temp\nalter vdd $vdd\n[code_alters $held $bits $vdd]"
            append body "op\nlet $name = v(outp) - v(outn)\nprint $name\n"
        }
        append deck [sartrim::harness::control $body]
        set path [file join $folder $twin.sp]
        sartrim::write_text $path $deck
        dict set decks $twin $path
    }
    return [dict create decks $decks code $code next $next]
}

# Held drift against the engine's a e + b m, in mV. m is the sample less
# its nominal twin at 27 C, since the kit's diodes carry no mismatch. The
# twin's own drift beyond a times its 27 C value (supply and process, which
# the formula leaves out) is added to both predictions. a is also measured,
# as the twin's step to the neighbouring code at the corner against 27 C.
proc sartrim::ampdet::drift_figures {corner sample table outputs} {
    set spec [sartrim::harness::project_spec]
    set values [dict get $spec corners $corner]
    set passives [sartrim::harness::passives [dict get $values res] [dict get $values cap]]
    set rows [sartrim::trim::read_codes $table]
    set e [dict get $rows [list ampdet [dict get $values process] $passives $sample] vo_mv]
    set vo {}
    foreach {twin names} {sample {sample_room sample_corner} nominal {nominal_room next_room nominal_corner next_corner}} {
        dict for {name value} [sartrim::printed [dict get $outputs $twin] $names $twin] {
            dict set vo $name [expr {1e3 * $value}]
        }
    }
    lassign [coefficients $corner] a b
    set m [expr {[dict get $vo sample_room] - [dict get $vo nominal_room]}]
    set rest [expr {[dict get $vo nominal_corner] - $a * [dict get $vo nominal_room]}]
    set roomStep [expr {[dict get $vo next_room] - [dict get $vo nominal_room]}]
    if {$roomStep == 0} {
        sartrim::fail "held drift" "two codes read the same at 27 C; no step to take a from"
    }
    set stepRatio [expr {([dict get $vo next_corner] - [dict get $vo nominal_corner]) / $roomStep}]
    return [dict create e_mv $e room_mv [dict get $vo sample_room] m_mv $m a $a b $b step_ratio $stepRatio \
        held_mv [dict get $vo sample_corner] nominal_room_mv [dict get $vo nominal_room] \
        nominal_held_mv [dict get $vo nominal_corner] rest_mv $rest \
        predicted_mv [expr {$a * $e + $b * $m + $rest}] swapped_mv [expr {$a * $e - $b * $m + $rest}]]
}

# Engine's a and b for ampdet as sized
proc sartrim::ampdet::coefficients {corner} {
    set root $sartrim::root
    set spec [sartrim::harness::project_spec]
    set values [sartrim::need "specification corners" [dict get $spec corners] $corner dict]
    set path [file join $root build sizes ampdet.tcl]
    if {![file exists $path]} {
        sartrim::fail $path "no sizes of ampdet: run make views"
    }
    set m1 [sartrim::need $path [sartrim::need $path [sartrim::read_dict $path] mirror dict] m1_fingers integer]
    set current [bias_current $corner $values ""]
    return [held_coefficients [corner_fit $corner $values ""] $current $m1]
}

# Every pair's decks at once, one thread each
proc sartrim::ampdet::drift_study {folder pairs table} {
    set runs {}
    foreach {corner sample} $pairs {
        set where [file join $folder ${corner}_$sample]
        set made [drift_decks $where $corner $sample $table]
        dict for {name deck} [dict get $made decks] {
            dict set runs [list $corner $sample $name] [list $deck [sartrim::ngspice_start $deck]]
        }
    }
    set outputs {}
    set failure ""
    dict for {key run} $runs {
        lassign $run deck channel
        if {[catch {sartrim::ngspice_finish $deck $channel} output]} {
            set failure $output
            continue
        }
        dict set outputs [lrange $key 0 1] [lindex $key 2] $output
    }
    if {$failure ne ""} {
        error $failure $failure SARTRIM
    }
    set result {}
    foreach {corner sample} $pairs {
        dict set result [list $corner $sample] [drift_figures $corner $sample $table [dict get $outputs [list $corner $sample]]]
    }
    return $result
}
