namespace eval sartrim::sizing {}

# Bias current at each corner as a share of its tt value, until ibias
# gives it.
proc sartrim::sizing::bias_spread {where design spec} {
    set spread [sartrim::need $where $design bias_spread dict]
    dict for {name corner} [dict get $spec corners] {
        sartrim::need "$where bias_spread" $spread $name positive
    }
    return $spread
}

proc sartrim::sizing::ampdet {topology spec {fits {}}} {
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
        set fits [sartrim::engine::kit_fits $spec $topology]
    }

    # diodes
    set diodeSide [sartrim::engine::diode_side $diode_area_um2]

    # mirror and trim bank
    lassign [bank $topology $spec $fits $spread [expr {$i1_na * 1e-9}] $diodeSide] mirror bankFigures
    set m1Fingers [dict get $mirror m1_fingers]

    # hold capacitors, sized for droop at the droop corner
    set hot [dict get $spec corners $corner]
    set vcm [lindex [dict get $spec range vcm_v] 0]
    set biasHot [expr {$i1_na * 1e-9 * [dict get $spread $corner]}]
    set voHold [sartrim::engine::burst_reading sine [expr {$hold_vp_mv * 1e-3}] [dict get $fits $corner] \
        $biasHot $m1Fingers $vcm 1.0]
    set currentHot [sartrim::engine::sink_current [dict get $fits $corner] $biasHot $m1Fingers $vcm $voHold]
    set capHot [expr {$currentHot * 1e-6 / ($droop_target_pct / 100.0 * $voHold)}]
    set mim [sartrim::engine::mim_figures [dict get $hot cap]]
    set side [expr {sqrt($capHot / $mim_units / [dict get $mim density]) - [dict get $mim grow_um]}]
    set side [expr {ceil($side * 100.0 - 1e-9) / 100.0}]
    if {$side > 30.0} {
        sartrim::fail $where "a MIM unit of $side um is above the kit's 30 um; use more units"
    }
    set capBuilt [sartrim::engine::mim_cap $mim_units $side nominal]
    set droopPredicted [sartrim::engine::droop_pct $currentHot \
        [sartrim::engine::mim_cap $mim_units $side [dict get $hot cap]] $voHold]

    set sizes [dict create \
        cell [dict get $topology cell] \
        diode [diode_sizes $diodeSide] \
        mim [dict create units $mim_units side_um [format %.2f $side] \
            cap_pf [format %.3f [expr {$capBuilt * 1e12}]]] \
        mirror $mirror \
        switch [dict create w_um $switch_w_um l_um $switch_l_um pw_um $switch_pw_um]]

    # trim figures at 27 C from the tt fit
    set trim [sartrim::engine::trim_figures $sizes [dict get $fits tt] \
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

proc sartrim::sizing::diode_sizes {side} {
    return [dict create side_um $side area_um2 [format %.4f [expr {$side * $side}]] \
        perim_um [format %.4f [expr {4.0 * $side}]]]
}

# The M1 finger count and the M2 base of the trim bank. M1 takes the fewest
# fingers, in pairs, whose held residual budget (the engine's worst corner of
# a LSB/2 + b |m|max over the zero-input row's samples) stays within its
# share of the zero-input limit, and whose codes null every untrimmed output
# within 4 sigma of the systematic one. The base is M1 less the mid code's
# bank fingers, each counted by the current that the kit fit gives a unit
# finger against a wide one, so that the mid code gives I2 = I1. Returns the
# mirror sizes and the engine's bank figures.
proc sartrim::sizing::bank {topology spec fits spread i1 diodeSide} {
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
        set at [sartrim::engine::mirror_at [dict get $tt mirror_room] [expr {$current / $m1}] $sartrim::engine::room_c]
        set base [expr {int(round($m1 - $mid * [dict get $at unit_share]))}]
        if {$base < 1} {
            continue
        }
        set mirror [dict create w_unit_um $unit l_um [sartrim::need $where $design mirror_l_um positive] \
            finger_w_um [format %.2f [expr {$unit * $units}]] \
            m1_fingers $m1 base_fingers $base bank_bits $bits \
            mid_code $mid dummies [dict get $design dummies]]
        set sizes [dict create diode [diode_sizes $diodeSide] mirror $mirror]
        set figures [sartrim::engine::bank_budget $sizes $fits $spec $spread $i1 $samples]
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

proc sartrim::sizing::write {sizes path generator} {
    set text "# Generated by sartrim ($generator). Do not edit: change the topology or the specification.\n"
    dict for {key value} $sizes {
        append text "$key [list $value]\n"
    }
    sartrim::write_text $path $text
}

# The flat device list of ampdet that the schematic writer draws. Fingers are
# separate instances so that no subcircuit needs m=.
proc sartrim::sizing::ampdet_instances {sizes topology} {
    check_ampdet $sizes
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

    set fingerW [dict get $mirror finger_w_um]
    set unitW [dict get $mirror w_unit_um]
    set length [dict get $mirror l_um]
    foreach {name count} [list M1 [dict get $mirror m1_fingers] M2 [dict get $mirror base_fingers]] {
        lappend list {*}[fingers $name [dict get $devices $name] $count $fingerW $length]
    }

    set bank [dict get $devices bank]
    set code [dict get $bank code]
    set bit 0
    foreach fingers [dict get $mirror bank_bits] {
        for {set i 0} {$i < $fingers} {incr i} {
            lappend list [fet MB${bit}_$i [dict get $bank model] [dict get $bank d] G$bit \
                [dict get $bank s] [dict get $bank b] $unitW $length]
        }
        incr bit
    }

    for {set i 0} {$i < [dict get $mirror dummies]} {incr i} {
        lappend list [fet MD_$i [dict get $devices M1 model] VSS VSS VSS VSS $fingerW $length]
    }

    set sw [dict get $devices sw]
    set w [dict get $switch w_um]
    set l [dict get $switch l_um]
    set pw [dict get $switch pw_um]
    for {set bit 0} {$bit < [llength [dict get $mirror bank_bits]]} {incr bit} {
        set input "$code\[$bit\]"
        lappend list [fet MSP$bit [dict get $sw nmodel] [dict get $sw on] $input G$bit VSS $w $l]
        lappend list [fet MSN$bit [dict get $sw nmodel] G$bit TDB$bit [dict get $sw off] VSS $w $l]
        lappend list [fet MIN$bit [dict get $sw nmodel] TDB$bit $input VSS VSS $w $l]
        lappend list [fet MIP$bit [dict get $sw pmodel] TDB$bit $input VDD VDD $pw $l pfet]
    }
    return $list
}

proc sartrim::sizing::check_ampdet {sizes} {
    set layout {
        diode  {side_um positive area_um2 positive perim_um positive}
        mim    {units integer side_um positive}
        mirror {w_unit_um positive l_um positive finger_w_um positive m1_fingers integer
                base_fingers integer bank_bits {} mid_code integer dummies integer}
        switch {w_um positive l_um positive pw_um positive}
    }
    check_groups ampdet $layout $sizes
}

# Each group of a cell's sizes is a dict with the keys that the layout
# reads, each passing its test of sartrim::need.
proc sartrim::sizing::check_groups {cell layout sizes} {
    dict for {group keys} $layout {
        set part [sartrim::need "sizes of $cell" $sizes $group dict]
        dict for {key test} $keys {
            sartrim::need "sizes of $cell, $group" $part $key $test
        }
    }
}

# Equal fingers of one topology device, named NAME_0 on.
proc sartrim::sizing::fingers {name device count w l} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list [fet ${name}_$i [dict get $device model] [dict get $device d] [dict get $device g] \
            [dict get $device s] [dict get $device b] $w $l]
    }
    return $list
}

proc sartrim::sizing::fet {name model d g s b w l {kind nfet}} {
    return [dict create name $name kind $kind model $model pins [list $d $g $s $b] \
        params [dict create W $w L $l]]
}

# IBIAS

# MB takes the length of ampdet's mirror. Its finger count comes from the
# simulated current of one of M1's fingers at MB's gate voltage, because
# the kit's narrow fingers carry less than their width's share. The
# resistor is cut into equal straight segments whose length comes from the
# same simulation at tt and 27 C.
proc sartrim::sizing::ibias {topology spec ampdet} {
    set where "topology [dict get $topology cell] design"
    set design [sartrim::need "topology [dict get $topology cell]" $topology design dict]
    foreach key {iref_ua iu_na finger_w_um resistor_w_um load_v} {
        set $key [sartrim::need $where $design $key positive]
    }
    foreach key {segments dummies} {
        set $key [sartrim::need $where $design $key integer]
        if {[set $key] < 1} {
            sartrim::fail $where "'$key' must be at least 1"
        }
    }
    if {$resistor_w_um != 0.35} {
        sartrim::fail $where "the resistor is drawn as res_xhigh_po_0p35 only, not $resistor_w_um um wide"
    }
    set mirror [sartrim::need "ampdet sizes" $ampdet mirror dict]
    set i1 [expr {[sartrim::need "ampdet sizes" [sartrim::need "ampdet sizes" $ampdet predicted dict] i1_na positive] * 1e-9}]
    set m1Fingers [sartrim::need "ampdet sizes, mirror" $mirror m1_fingers integer]
    set m1Width [sartrim::need "ampdet sizes, mirror" $mirror finger_w_um positive]
    set length [sartrim::need "ampdet sizes, mirror" $mirror l_um positive]
    set iref [expr {$iref_ua * 1e-6}]
    set tt [dict get $spec corners tt]
    set folder [file join $sartrim::root build kit ibias]

    # MB fingers by width first, then by M1's simulated finger current
    set points [sartrim::bias::points $tt $finger_w_um $length $m1Width $load_v [file join $folder points]]
    set start [expr {max(1, round($iref / $i1 * $m1Fingers * $m1Width / $finger_w_um))}]
    set mbFingers [mb_fingers [dict get $points sweep] $iref $i1 $m1Fingers $start]
    set at [sartrim::engine::mirror_at [dict get $points sweep] [expr {$iref / $mbFingers}] $sartrim::engine::room_c]
    set share [dict get $at unit_share]
    set muFingers [expr {round($iu_na * 1e-9 / $iref * $mbFingers)}]
    if {$muFingers < 1} {
        sartrim::fail $where "IU of $iu_na nA is under half of one of $mbFingers MB fingers"
    }

    # resistor segments
    set total [expr {([dict get $tt vdd] - [dict get $at vgs_v]) / $iref}]
    set segment [expr {($total / $segments - [dict get $points fixed_ohm]) / [dict get $points ohm_per_um]}]
    set segment [expr {round($segment * 100.0) / 100.0}]
    if {$segment < 1.0} {
        sartrim::fail $where "a resistor segment of $segment um is too short: use fewer segments"
    }

    set sizes [dict create \
        cell [dict get $topology cell] \
        resistor [dict create model [dict get $topology devices R model] w_um $resistor_w_um \
            segments $segments segment_l_um [format %.2f $segment]] \
        mirror [dict create finger_w_um $finger_w_um l_um $length \
            mb_fingers $mbFingers mu_fingers $muFingers dummies $dummies]]

    # each corner of the drawn cell, with M1 on NB
    set load [dict create fingers $m1Fingers w_um $m1Width load_v $load_v]
    set figures {}
    dict for {name corner} [dict get $spec corners] {
        dict set figures $name [sartrim::bias::corner_figures $name $corner $sizes $load [file join $folder $name]]
    }
    set ttIref [dict get $figures tt iref_na]
    if {abs($ttIref / ($iref * 1e9) - 1.0) > $sartrim::bias::iref_tolerance} {
        sartrim::fail $where "the drawn resistor gives Iref = $ttIref nA at tt, not [expr {$iref * 1e9}] nA"
    }
    dict for {name values} $figures {
        dict set figures $name spread [format %.3f [expr {[dict get $values iref_na] / $ttIref}]]
    }
    dict set sizes predicted [dict create \
        vgs_v [format %.4f [dict get $at vgs_v]] \
        resistor_mohm [format %.4f [expr {$total * 1e-6}]] \
        finger_share [format %.4f $share] \
        corners $figures]
    return $sizes
}

# MB's finger count for I1 on M1's fingers: the count whose finger current
# gives, by the gate sweep, a mirror finger current that asks for that same
# count. Each step takes the share at the last count's finger current.
proc sartrim::sizing::mb_fingers {sweep iref i1 m1Fingers start} {
    set count $start
    set tried [list $count]
    for {set step 0} {$step < 8} {incr step} {
        set at [sartrim::engine::mirror_at $sweep [expr {double($iref) / $count}] $sartrim::engine::room_c]
        set next [expr {max(1, round($iref * [dict get $at unit_share] * $m1Fingers / $i1))}]
        if {$next == $count} {
            return $count
        }
        set count $next
        lappend tried $count
    }
    sartrim::fail "ibias sizing" "MB's finger count does not settle: [join $tried {, }]"
}

proc sartrim::sizing::check_ibias {sizes} {
    set layout {
        resistor {model {} w_um positive segments integer segment_l_um positive}
        mirror   {finger_w_um positive l_um positive mb_fingers integer mu_fingers integer dummies integer}
    }
    check_groups ibias $layout $sizes
}

# Segments in series from VDD to NB, linked by metal in the layout.
proc sartrim::sizing::ibias_instances {sizes topology} {
    check_ibias $sizes
    set devices [dict get $topology devices]
    set resistor [dict get $sizes resistor]
    set mirror [dict get $sizes mirror]
    set list {}

    set r [dict get $devices R]
    set count [dict get $resistor segments]
    for {set i 0} {$i < $count} {incr i} {
        set from [expr {$i == 0 ? [dict get $r top] : "RS$i"}]
        set to [expr {$i == $count - 1 ? [dict get $r bottom] : "RS[expr {$i + 1}]"}]
        lappend list [dict create name R_$i kind resistor model [dict get $r model] \
            pins [list $from $to [dict get $r body]] params [dict create L [dict get $resistor segment_l_um]]]
    }

    set w [dict get $mirror finger_w_um]
    set l [dict get $mirror l_um]
    foreach {name count} [list MB [dict get $mirror mb_fingers] MU [dict get $mirror mu_fingers]] {
        lappend list {*}[fingers $name [dict get $devices $name] $count $w $l]
    }
    for {set i 0} {$i < [dict get $mirror dummies]} {incr i} {
        lappend list [fet MD_$i [dict get $devices MB model] VSS VSS VSS VSS $w $l]
    }
    return $list
}
