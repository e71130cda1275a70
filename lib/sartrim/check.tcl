namespace eval sartrim::check {
    variable corners {tt ss_cold ff_hot}
    variable amplitudes {0.05 0.5}
    variable extrapolation_mv 0.5        ;# (h, h/2) against (h/2, h/4)
    variable reference_mv 1.0            ;# against the plain transient
    variable reference_span 24e-6        ;# from rest, plain transient
    variable reference_window 200e-9
    variable reference_ends {16e-6 20e-6 24e-6}
    variable lever_mv 0.1                ;# NB held against ibias in place
    variable t90_share 0.05
    variable droop_share 0.02
    variable drift_aim 0.002             ;# mV/us, tighter than the benches' for the order
    variable rounds 5
}

# Run folder as signoff sets it, without mismatch
proc sartrim::check::environment {folder corner} {
    set values [dict get [sartrim::harness::project_spec] corners $corner]
    file mkdir $folder
    set header [file join $folder header.spice]
    sartrim::write_text $header [sartrim::harness::model_header $values -options "seed=1 [sartrim::harness::spice_options]" \
        -temp [dict get $values temp] -vdd [dict get $values vdd]]
    return [dict create header $header netlist [sartrim::harness::extracted_cells $folder {ampdet ibias}] dir $folder corner $corner \
        process [dict get $values process] vdd [dict get $values vdd] temp [dict get $values temp] \
        res [dict get $values res] cap [dict get $values cap] passives [sartrim::harness::passives [dict get $values res] [dict get $values cap]] sample nominal drawn none]
}

proc sartrim::check::setup {folder corner} {
    set environment [environment $folder $corner]
    set facts [sartrim::ampdet::facts]
    set code [sartrim::ampdet::held $environment $facts]
    set point [sartrim::ampdet::operating_point $environment $facts $code]
    return [list $environment $facts $code $point]
}

proc sartrim::check::verdict {pass} {
    return [expr {$pass ? "pass" : "MISS"}]
}

# ORDER AND EXTRAPOLATION

# Settled Vo at h, h/2 and h/4
proc sartrim::check::order_case {root corner vp} {
    set folder [file join $root order_${corner}_$vp]
    lassign [setup $folder $corner] environment facts code point
    set period [sartrim::ampdet::period]
    lassign [sartrim::transient::steps $period] coarse fine
    set steps [list $coarse $fine [expr {$fine / 2.0}]]
    set burst [list sine $vp $sartrim::ampdet::carrier_hz]
    set readings {}
    set drifts {}
    foreach step $steps name {h h2 h4} {
        set settled [sartrim::ampdet::settle $environment $facts $code $point $burst $name [list $step]]
        lappend readings [dict get $settled vo]
        lappend drifts [dict get $settled drift_mv_per_us]
    }
    set order [sartrim::transient::order_of $readings]
    set first [sartrim::transient::extrapolate {*}[lrange $readings 0 1]]
    set second [sartrim::transient::extrapolate {*}[lrange $readings 1 2]]
    set bench [sartrim::ampdet::settle $environment $facts $code $point $burst bench]
    return [dict create corner $corner vp $vp steps $steps readings $readings drifts $drifts order $order \
        first $first second $second bench [dict get $bench vo] \
        pass [expr {1e3 * abs($first - $second) <= $sartrim::check::extrapolation_mv}]]
}

# REFERENCE

# Plain transient, 500 mV at tt from rest, h/4
proc sartrim::check::reference_deck {root} {
    variable reference_span
    variable reference_window
    variable reference_ends
    set folder [file join $root reference]
    lassign [setup $folder tt] environment facts code point
    set step [expr {[lindex [sartrim::transient::steps [sartrim::ampdet::period]] 1] / 2.0}]
    set deck "plain transient of the 500 mV burst from rest at tt, step $step s, code $code\n"
    append deck [sartrim::ampdet::burst_circuit $environment $code [dict get $facts bits] [dict get $facts vcm] \
        [dict get $point nb] [list sine $sartrim::ampdet::burst_vp $sartrim::ampdet::carrier_hz]]
    set body "save v(outp) v(outn)\ntran [format %.6g $step] [format %.6g [expr {$reference_span + $step}]] 0\
        [format %.6g $step]\n"
    set index 0
    foreach end $reference_ends {
        incr index
        foreach node {outp outn} {
            append body "meas tran ${node}$index avg v($node) from=[format %.6g [expr {$end - $reference_window}]]\
                to=[format %.6g $end]\nprint ${node}$index\n"
        }
    }
    append deck [sartrim::harness::control $body]
    set path [file join $folder reference.sp]
    sartrim::write_text $path $deck
    return $path
}

# Aitken's limit of three equally spaced means
proc sartrim::check::tail_limit {values} {
    lassign $values first second third
    set denominator [expr {$first + $third - 2.0 * $second}]
    if {$denominator == 0} {
        return $third
    }
    return [expr {$third - ($third - $second) ** 2 / $denominator}]
}

proc sartrim::check::reference_figures {deck output} {
    set windows {}
    set index 0
    foreach end $sartrim::check::reference_ends {
        incr index
        set values [sartrim::printed $output [list outp$index outn$index] $deck]
        lappend windows [expr {[dict get $values outp$index] - [dict get $values outn$index]}]
    }
    return [dict create windows $windows settled [tail_limit $windows]]
}

# ATTACK, HOLD AND NB

# Attack at h, h/2 and h/4 at tt
proc sartrim::check::attack_case {root} {
    set folder [file join $root attack]
    lassign [setup $folder tt] environment facts code point
    set burst [list sine $sartrim::ampdet::burst_vp $sartrim::ampdet::carrier_hz]
    set settled [dict get [sartrim::ampdet::settle $environment $facts $code $point $burst settle] vo]
    set period [sartrim::ampdet::period]
    lassign [sartrim::transient::steps $period] coarse fine
    set waves {}
    foreach step [list $coarse $fine [expr {$fine / 2.0}]] name {attack_h attack_h2 attack_h4} {
        sartrim::harness::run_deck $environment $name [sartrim::ampdet::attack_deck $environment $code \
            [dict get $facts bits] [dict get $facts vcm] [dict get $point nb] $burst $step [expr {0.9 * $settled}] $name]
        lappend waves [sartrim::harness::read_wave [file join $folder $name.txt]]
    }
    set bench [sartrim::transient::t90 [lindex $waves 0] [lindex $waves 1] $period $settled]
    set finer [sartrim::transient::t90 [lindex $waves 1] [lindex $waves 2] $period $settled]
    set coarseAlone [dict get $bench coarse]
    set reference [dict get $finer extrapolated]
    return [dict create settled $settled coarse $coarseAlone middle [dict get $finer coarse] \
        bench [dict get $bench extrapolated] reference $reference \
        pass [expr {abs([dict get $bench extrapolated] / $reference - 1.0) <= $sartrim::check::t90_share}]]
}

# Hold at the coarse and carrier steps
proc sartrim::check::hold_case {root} {
    set result {}
    foreach name {coarse fine} holdStep [list $sartrim::ampdet::hold_step \
            [lindex [sartrim::transient::steps [sartrim::ampdet::period]] 0]] {
        set environment [environment [file join $root hold_$name] tt]
        dict for {key value} {CORNER tt PROCESS tt RES nominal CAP nominal SEED ""} {
            set ::env(SIGNOFF_$key) $value
        }
        set ::env(SIGNOFF_HEADER) [dict get $environment header]
        set ::env(SIGNOFF_NETLIST) [dict get $environment netlist]
        set ::env(SIGNOFF_DIR) [dict get $environment dir]
        set ::env(SIGNOFF_VDD) [dict get $environment vdd]
        set ::env(SIGNOFF_TEMP) [dict get $environment temp]
        dict set result $name [sartrim::ampdet::hold "" $holdStep]
    }
    set coarse [dict get $result coarse droop_pct]
    set fine [dict get $result fine droop_pct]
    return [dict create coarse $coarse fine $fine pass [expr {abs($coarse / $fine - 1.0) <= $sartrim::check::droop_share}]]
}

# NB held against ibias at h. The settled shift adds the drift difference,
# taken back to Vo through the drift's slope, to the window's difference.
proc sartrim::check::lever_case {root corner} {
    set folder [file join $root lever_$corner]
    lassign [setup $folder $corner] environment facts code point
    set burst [list sine $sartrim::ampdet::burst_vp $sartrim::ampdet::carrier_hz]
    set period [sartrim::ampdet::period]
    set step [lindex [sartrim::transient::steps $period] 0]
    set nvt [sartrim::ampdet::expected_nvt $environment]
    set start [expr {[dict get $point outp] + [sartrim::engine::reading sine $sartrim::ampdet::burst_vp $nvt 1.0]}]
    set runs [list [list $step $start] [list $step [expr {$start - 0.01}]]]
    set windows {}
    foreach name {held ibias} nb [list [dict get $point nb] ""] {
        sartrim::harness::run_deck $environment $name [sartrim::ampdet::shooting_deck $environment $code \
            [dict get $facts bits] [dict get $facts vcm] $nb $burst $runs $name]
        dict set windows $name [lmap index {1 2} {
            sartrim::transient::window [sartrim::harness::read_wave [file join $folder ${name}_$index.txt] 2] $period
        }]
    }
    lassign [dict get $windows held] upper lower
    set slope [expr {([dict get $lower drift_mv_per_us] - [dict get $upper drift_mv_per_us]) \
        / (1e3 * ([dict get $upper outp] - [dict get $lower outp]))}]
    set window [expr {1e3 * ([dict get [lindex [dict get $windows held] 0] vo] - [dict get [lindex [dict get $windows ibias] 0] vo])}]
    set drift [expr {[dict get [lindex [dict get $windows held] 0] drift_mv_per_us] \
        - [dict get [lindex [dict get $windows ibias] 0] drift_mv_per_us]}]
    set shift [expr {$window + $drift / $slope}]
    return [dict create corner $corner window_mv $window drift $drift shift_mv $shift \
        pass [expr {abs($shift) <= $sartrim::check::lever_mv}]]
}

# REPORT

proc sartrim::check::run {root} {
    variable corners
    variable amplitudes
    variable drift_aim
    variable rounds
    set sartrim::transient::drift_aim $drift_aim
    set sartrim::transient::rounds $rounds
    file delete -force $root
    file mkdir $root
    set deck [reference_deck $root]
    set channel [sartrim::ngspice_start $deck]
    set lines {}
    set orders {}
    set failures 0

    lappend lines "ORDER AND EXTRAPOLATION (settled Vo in mV at h, h/2, h/4)"
    foreach corner $corners {
        foreach vp $amplitudes {
            if {[catch {order_case $root $corner $vp} case]} {
                lappend lines "$corner $vp V  FAIL: $case"
                incr failures
                continue
            }
            lassign [lmap value [dict get $case readings] {expr {1e3 * $value}}] v1 v2 v3
            lappend lines [format "%-8s %5.3f V  %9.4f %9.4f %9.4f  order %.3f  (h,h/2) %9.4f  (h/2,h/4) %9.4f  %s" \
                $corner $vp $v1 $v2 $v3 [dict get $case order] [expr {1e3 * [dict get $case first]}] \
                [expr {1e3 * [dict get $case second]}] [verdict [dict get $case pass]]]
            lappend orders [format "%s %s %.4f" $corner $vp [dict get $case order]]
            if {$corner eq "tt" && $vp == 0.5} {
                set ttCase $case
            }
        }
    }

    lappend lines "" "NB HELD AGAINST IBIAS (500 mV, h)"
    foreach corner $corners {
        if {[catch {lever_case $root $corner} case]} {
            lappend lines "$corner  FAIL: $case"
            incr failures
            continue
        }
        lappend lines [format "%-8s window Vo %+.4f mV, drift %+.4f mV/us, settled %+.4f mV  %s" $corner \
            [dict get $case window_mv] [dict get $case drift] [dict get $case shift_mv] [verdict [dict get $case pass]]]
    }

    lappend lines "" "ATTACK AT TT (t90 in ns)"
    if {[catch {attack_case $root} attack]} {
        lappend lines "FAIL: $attack"
        incr failures
    } else {
        lappend lines [format "settled %.4f mV: h alone %.2f, h/2 alone %.2f, bench (h,h/2) %.2f, (h/2,h/4) %.2f  %s" \
            [expr {1e3 * [dict get $attack settled]}] [expr {1e9 * [dict get $attack coarse]}] \
            [expr {1e9 * [dict get $attack middle]}] [expr {1e9 * [dict get $attack bench]}] \
            [expr {1e9 * [dict get $attack reference]}] [verdict [dict get $attack pass]]]
    }

    lappend lines "" "HOLD AT TT (droop in %)"
    if {[catch {hold_case $root} hold]} {
        lappend lines "FAIL: $hold"
        incr failures
    } else {
        lappend lines [format "coarse step %.4f, carrier step %.4f  %s" [dict get $hold coarse] [dict get $hold fine] \
            [verdict [dict get $hold pass]]]
    }

    lappend lines "" "PLAIN TRANSIENT AT TT, 500 mV, h/4, FROM REST"
    if {[catch {reference_figures $deck [sartrim::ngspice_finish $deck $channel]} reference]} {
        lappend lines "FAIL: $reference"
        incr failures
    } elseif {![info exists ttCase]} {
        lappend lines "FAIL: no shooting at tt and 500 mV to compare"
        incr failures
    } else {
        set plain [dict get $reference settled]
        set fine [lindex [dict get $ttCase readings] 2]
        set bench [dict get $ttCase bench]
        lappend lines [format "window means %s mV, settled %.4f mV" \
            [join [lmap value [dict get $reference windows] {format %.4f [expr {1e3 * $value}]}] " "] [expr {1e3 * $plain}]]
        lappend lines [format "shooting at h/4 %.4f mV, difference %+.4f mV  %s" [expr {1e3 * $fine}] \
            [expr {1e3 * ($fine - $plain)}] [verdict [expr {1e3 * abs($fine - $plain) <= $sartrim::check::reference_mv}]]]
        lappend lines [format "bench (h,h/2) %.4f mV, difference %+.4f mV  %s" [expr {1e3 * $bench}] \
            [expr {1e3 * ($bench - $plain)}] [verdict [expr {1e3 * abs($bench - $plain) <= $sartrim::check::reference_mv}]]]
    }

    set text "[join $lines \n]\n"
    sartrim::write_text [file join $root report.txt] $text
    sartrim::write_text [file join $root orders.txt] "# Generated by sartrim (make transfer-check). Do not edit.\n# corner vp order\n[join $orders \n]\n"
    if {$failures} {
        sartrim::fail $root "$failures parts of the check could not run:\n$text"
    }
    return $text
}
