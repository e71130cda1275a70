namespace eval sartrim::engine {
    variable boltzmann_over_q 8.617333262e-5
    variable room_c 27.0
    variable paper_kelvin 300.0
    variable paper_vt_ln2_mv 17.92
    variable paper_tolerance_mv 0.05
    variable paper_mirror {m1 {64 0.8} m2 {112 0.8}}
    variable transfer_floor_v 0.006
    variable transfer_slope 0.04
    variable drain_gates {0.3 0.62 0.02} ;# gate voltages of the drain sweeps
}

# CONSTANTS

proc sartrim::engine::thermal_voltage {temp_c} {
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * ($temp_c + 273.15)}]
}

proc sartrim::engine::thermal_voltage_kelvin {kelvin} {
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * $kelvin}]
}

# ln I0(x) by its power series, summed in logs to stay finite.
proc sartrim::engine::ln_bessel_i0 {x} {
    if {$x < 0} {
        set x [expr {-$x}]
    }
    set half [expr {$x / 2.0}]
    set terms {}
    set logTerm 0.0
    lappend terms 0.0
    for {set k 1} {$k < 400} {incr k} {
        if {$half == 0} {
            break
        }
        set logTerm [expr {$logTerm + 2.0 * log($half) - 2.0 * log($k)}]
        lappend terms $logTerm
        if {$k > $x && $logTerm < [lindex [lsort -real $terms] end] - 40} {
            break
        }
    }
    set top [lindex [lsort -real $terms] end]
    set sum 0.0
    foreach term $terms {
        set sum [expr {$sum + exp($term - $top)}]
    }
    return [expr {$top + log($sum)}]
}

# DETECTOR LAW

# ln <exp(vi / n VT)> for a burst of peak x = Vp / n VT. The square burst is
# Eq. (1) of the peak detector paper, 0 to Vp at 50 % duty.
proc sartrim::engine::ln_mean_exp {kind x} {
    switch -- $kind {
        square {
            set top [expr {max($x, 0.0)}]
            return [expr {$top + log(exp($x - $top) + exp(-$top)) - log(2.0)}]
        }
        sine {
            return [ln_bessel_i0 $x]
        }
        default {
            sartrim::fail engine "unknown burst '$kind' (square or sine)"
        }
    }
}

# Settled Vo for a burst of peak vp, with ratio = I2 / I1.
proc sartrim::engine::reading {kind vp nvt ratio} {
    if {![string is double -strict $nvt] || $nvt <= 0} {
        sartrim::fail engine "n VT must be a positive number, not '$nvt'"
    }
    if {![string is double -strict $ratio] || $ratio <= 0} {
        sartrim::fail engine "mirror ratio must be a positive number, not '$ratio'"
    }
    return [expr {$nvt * ([ln_mean_exp $kind [expr {$vp / $nvt}]] + log($ratio))}]
}

# Zero-input output at a mirror ratio I2 / I1.
proc sartrim::engine::zero_output {nvt ratio} {
    return [reading square 0.0 $nvt $ratio]
}

# The paper's Eqs. (6) and (8), in its own form, with VT alone.
proc sartrim::engine::paper_eq6 {vp vt} {
    return [expr {$vt * log(exp($vp / $vt) + 1.0) - $vt * log(2.0)}]
}

proc sartrim::engine::paper_eq8 {vp vt} {
    return [expr {$vt * log(exp($vp / $vt) + 1.0)}]
}

# The checks of Section II and Table 1 of the peak detector paper.
proc sartrim::engine::paper_checks {} {
    variable paper_kelvin
    variable paper_vt_ln2_mv
    variable paper_tolerance_mv
    variable paper_mirror
    set vt [thermal_voltage_kelvin $paper_kelvin]
    set vtLn2 [expr {1e3 * $vt * log(2.0)}]
    lassign [dict get $paper_mirror m1] w1 l1
    lassign [dict get $paper_mirror m2] w2 l2
    set ratio [expr {($w1 / $l1) / ($w2 / $l2)}]
    set shift [expr {-1e3 * $vt * log(2.0 * $ratio)}]
    return [dict create vt_mv [expr {1e3 * $vt}] vt_ln2_mv $vtLn2 \
        vt_ln2_ok [expr {abs($vtLn2 - $paper_vt_ln2_mv) <= $paper_tolerance_mv}] \
        table1_ratio $ratio table1_flag [expr {abs($ratio - 0.5) > 1e-3}] eq8_shift_mv $shift]
}

# TRANSFER, ATTACK AND DROOP

proc sartrim::engine::err_ratio {vo vp} {
    variable transfer_floor_v
    variable transfer_slope
    return [expr {abs($vo - $vp) / ($transfer_floor_v + $transfer_slope * $vp)}]
}

# Least worst err_ratio over the amplitudes for a reading shifted by any
# constant offset, that is for any mirror ratio inside the window of offsets
# (in volts, an empty window meaning any). Returns the err_ratio and the
# offset that reaches it.
proc sartrim::engine::best_offset {kind nvt vps {window {}}} {
    variable transfer_floor_v
    variable transfer_slope
    set rows {}
    foreach vp $vps {
        set deficit [expr {$vp - [reading $kind $vp $nvt 1.0]}]
        lappend rows [list $deficit [expr {$transfer_floor_v + $transfer_slope * $vp}]]
    }
    set worst {apply {{rows offset} {
        set worst 0.0
        foreach row $rows {
            lassign $row deficit scale
            set worst [expr {max($worst, abs($deficit - $offset) / $scale)}]
        }
        return $worst
    }}}
    if {$window eq ""} {
        set low [expr {-1.0}]
        set high 1.0
    } else {
        lassign $window low high
    }

    # the worst ratio is convex in the offset
    for {set i 0} {$i < 200} {incr i} {
        set a [expr {$low + ($high - $low) / 3.0}]
        set b [expr {$high - ($high - $low) / 3.0}]
        if {[{*}$worst $rows $a] <= [{*}$worst $rows $b]} {
            set high $b
        } else {
            set low $a
        }
    }
    set offset [expr {($low + $high) / 2.0}]
    return [list [{*}$worst $rows $offset] $offset]
}

proc sartrim::engine::tau {cap current nvt} {
    return [expr {$cap * $nvt / $current}]
}

# During the attack dV/dt = I1 / C1 (exp(e / n VT) - 1), where e is the
# distance to the settled Vo, so the time from the zero-input state
# to 90 % of the settled vo is tau ln((1 - exp(-x0)) / (1 - exp(-x0 / 10)))
# with x0 = vo / n VT.
proc sartrim::engine::t90 {tau vo nvt} {
    set x0 [expr {$vo / $nvt}]
    return [expr {$tau * log((1.0 - exp(-$x0)) / (1.0 - exp(-0.1 * $x0)))}]
}

proc sartrim::engine::droop_pct {current cap vo {hold 1e-6}} {
    return [expr {100.0 * $current * $hold / ($cap * $vo)}]
}

# t90 times droop is independent of C1 and I1.
proc sartrim::engine::attack_droop_product {vo nvt {hold 1e-6}} {
    set tau 1.0
    return [expr {[t90 $tau $vo $nvt] / $tau * $nvt * $hold / $vo}]
}

# KIT FIT

proc sartrim::engine::kit_file {args} {
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)]} {
            sartrim::fail "kit fit" "$name is not set"
        }
    }
    return [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined {*}$args]
}

# The combined cards of one process with the corner's passives, listed as
# signoff lists them: the kit's .lib section of the process, whose
# passives are nominal, with those of the corner in their place.
proc sartrim::engine::model_header {corner} {
    set process [sartrim::need "corner" $corner process]
    set res [dict get {nominal nom low low high high} [sartrim::need "corner" $corner res]]
    set cap [dict get {nominal nom low low high high} [sartrim::need "corner" $corner cap]]
    set rescap "res_[dict get {nom typical low low high high} $res]__cap_[dict get {nom typical low low high high} $cap]"
    set text ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach name [list parameters_fet_$process parameters_res_$res parameters_cap_$cap models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        append text ".include [kit_file continuous $name.spice]\n"
    }
    foreach path [list corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        append text ".include [kit_file {*}[file split $path]]\n"
    }
    return $text
}

# One deck a corner. The diode is swept at the corner's temperature, the
# mirror's two finger widths at the corner's temperature and at 27 C, where
# the trim code is found.
proc sartrim::engine::fit_deck {corner design} {
    variable room_c
    variable drain_gates
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    foreach key {diode_area_um2 diode_perim_um finger_w_um unit_w_um mirror_l_um mirror_vds_v} {
        set $key [sartrim::need "kit fit" $design $key positive]
    }
    set diode @d.xd.dsky130_fd_pr__diode_pw2nd_05v5\[id\]
    set finger @m.xfinger.msky130_fd_pr__nfet_01v8\[id\]
    set unit @m.xunit.msky130_fd_pr__nfet_01v8\[id\]
    set deck "kit fit of pw2nd_05v5 and the mirror fingers, $process at $temp C\n"
    append deck [model_header $corner]
    append deck ".options temp=$temp\n"
    append deck "vd a 0 0.5\n"
    append deck "xd a 0 sky130_fd_pr__diode_pw2nd_05v5 area=$diode_area_um2 perim=$diode_perim_um\n"
    append deck "vg g 0 0.4\n"
    append deck "vds d 0 $mirror_vds_v\n"
    append deck "xfinger d g 0 0 sky130_fd_pr__nfet_01v8 L=$mirror_l_um W=$finger_w_um nf=1\n"
    append deck "xunit d g 0 0 sky130_fd_pr__nfet_01v8 L=$mirror_l_um W=$unit_w_um nf=1\n"
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    # the diode's own current, because the source's branch loses the nA range to the kit's rs
    append deck "save $diode\ndc vd 0.1 1.3 0.005\nwrdata diode.txt $diode\n"
    append deck "save $finger $unit\ndc vg 0.1 0.8 0.005\nwrdata mirror_corner.txt $finger $unit\n"
    append deck "save $finger\ndc vds 0.2 1.4 0.02 vg [join $drain_gates]\nwrdata mirror_drain.txt $finger\n"
    append deck "option temp=$room_c\ndc vg 0.1 0.8 0.005\nwrdata mirror_room.txt $finger $unit\n"
    append deck ".endc\n.end\n"
    return $deck
}

# Columns of a wrdata file written with wr_singlescale and wr_vecnames.
proc sartrim::engine::read_table {path columns} {
    set lines [split [string trim [sartrim::read_text $path]] \n]
    if {[llength $lines] < 3} {
        sartrim::fail $path "too few lines"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != $columns} {
        sartrim::fail $path "header has [llength $header] columns, expected $columns"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            sartrim::fail "$path:$number" "expected $columns numbers"
        }
        foreach word $words {
            if {![sartrim::finite $word]} {
                sartrim::fail "$path:$number" "'$word' is not a number"
            }
        }
        lappend rows $words
    }
    return $rows
}

# n VT of the interval of the sweep that holds the current, in volts.
proc sartrim::engine::local_slope {points current} {
    foreach this [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $this v1 i1
        lassign $next v2 i2
        if {$i1 > 0 && $i2 > $i1 && $i1 <= $current && $current <= $i2} {
            return [expr {($v2 - $v1) / log($i2 / $i1)}]
        }
    }
    sartrim::fail "kit fit" "the sweep does not reach [format %.3g $current] A"
}

# Least squares of ln I against V over the detector's range.
proc sartrim::engine::fit_diode {points temp {low 1e-9} {high 1e-5}} {
    set count 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point v i
        if {$i < $low || $i > $high} {
            continue
        }
        set y [expr {log($i)}]
        set sx [expr {$sx + $v}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $v * $v}]
        set sxy [expr {$sxy + $v * $y}]
        incr count
    }
    if {$count < 10} {
        sartrim::fail "kit fit" "only $count sweep points between $low and $high A"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    if {$slope <= 0} {
        sartrim::fail "kit fit" "the diode current does not rise with voltage"
    }
    set nvt [expr {1.0 / $slope}]
    return [dict create nvt_v $nvt n [expr {$nvt / [thermal_voltage $temp]}] is_a [expr {exp($intercept)}] \
        slope_1na_v [local_slope $points 1e-9] slope_1ma_v [local_slope $points 1e-3]]
}

# Runs the fit of one corner in workdir and returns the diode's figures and
# the mirror sweeps.
proc sartrim::engine::fit_corner {name corner design workdir} {
    variable room_c
    variable drain_gates
    file mkdir $workdir
    set deck [file join $workdir fit.sp]
    foreach file {diode.txt mirror_corner.txt mirror_room.txt mirror_drain.txt} {
        file delete -force [file join $workdir $file]
    }
    sartrim::write_text $deck [fit_deck $corner $design]
    sartrim::ngspice $deck
    set diode [lmap row [read_table [file join $workdir diode.txt] 2] {lrange $row 0 1}]
    set result [dict create corner $name process [dict get $corner process] temp_c [dict get $corner temp] \
        diode [fit_diode $diode [dict get $corner temp]]]
    foreach which {corner room} {
        set rows [read_table [file join $workdir mirror_$which.txt] 3]
        dict set result mirror_$which [lmap row $rows {
            lassign $row vgs finger unit
            list [format %.4f $vgs] [format %.6e $finger] [format %.6e $unit]
        }]
    }
    dict set result mirror_temp_c [list [dict get $corner temp] $room_c]

    # drain sweeps, one block of drain voltages a gate voltage
    set blocks {}
    set block {}
    foreach row [read_table [file join $workdir mirror_drain.txt] 2] {
        lassign $row vds current
        if {[llength $block] && $vds < [lindex $block end-1]} {
            lappend blocks $block
            set block {}
        }
        lappend block [format %.4f $vds] [format %.6e $current]
    }
    lappend blocks $block
    lassign $drain_gates first last step
    set gates [expr {round(($last - $first) / $step) + 1}]
    if {[llength $blocks] != $gates} {
        sartrim::fail [file join $workdir mirror_drain.txt] "[llength $blocks] drain sweeps, expected $gates"
    }
    dict set result mirror_drain $blocks
    return $result
}

# The mirror at a finger current: gate voltage, weak-inversion slope factor
# and the unit finger's current as a share of the wide finger's.
proc sartrim::engine::mirror_at {sweep current temp} {
    foreach this [lrange $sweep 0 end-1] next [lrange $sweep 1 end] {
        lassign $this v1 f1 u1
        lassign $next v2 f2 u2
        if {$f1 > 0 && $f2 > $f1 && $f1 <= $current && $current <= $f2} {
            set share [expr {log($current / $f1) / log($f2 / $f1)}]
            set unit [expr {exp(log($u1) + $share * (log($u2) - log($u1)))}]
            set slope [expr {log($f2 / $f1) / ($v2 - $v1)}]
            return [dict create vgs_v [expr {$v1 + $share * ($v2 - $v1)}] \
                n [expr {1.0 / ($slope * [thermal_voltage $temp])}] unit_share [expr {$unit / $current}]]
        }
    }
    sartrim::fail "kit fit" "the mirror sweep does not reach [format %.3g $current] A"
}

# ln I of a drain sweep at a drain voltage.
proc sartrim::engine::drain_log_current {block vds} {
    foreach {v1 i1} [lrange $block 0 end-2] {v2 i2} [lrange $block 2 end] {
        if {$v1 <= $vds && $vds <= $v2 && $i1 > 0 && $i2 > 0} {
            return [expr {log($i1) + ($vds - $v1) / ($v2 - $v1) * (log($i2) - log($i1))}]
        }
    }
    sartrim::fail "kit fit" "the drain sweep does not reach $vds V"
}

# The wide finger's current at drain voltage to, as a share of its current at
# from, with the gate where the finger carries current at from.
proc sartrim::engine::drain_factor {fit current from to} {
    set blocks [dict get $fit mirror_drain]
    set target [expr {log($current)}]
    foreach low [lrange $blocks 0 end-1] high [lrange $blocks 1 end] {
        set a [drain_log_current $low $from]
        set b [drain_log_current $high $from]
        if {$a <= $target && $target <= $b} {
            set share [expr {($target - $a) / ($b - $a)}]
            set at [expr {[drain_log_current $low $to] + $share * ([drain_log_current $high $to] - [drain_log_current $low $to])}]
            return [expr {exp($at - $target)}]
        }
    }
    sartrim::fail "kit fit" "the drain sweeps do not reach [format %.3g $current] A"
}

# Fits of every corner of the specification, kept in build/kit and run
# again only when the deck changes.
proc sartrim::engine::fits {spec design folder} {
    set result [dict create]
    dict for {name corner} [dict get $spec corners] {
        set workdir [file join $folder $name]
        set cache [file join $workdir fit.tcl]
        set deck [fit_deck $corner $design]
        if {[file exists $cache] && [file exists [file join $workdir fit.sp]]
                && [sartrim::read_text [file join $workdir fit.sp]] eq $deck} {
            dict set result $name [sartrim::read_dict $cache]
            continue
        }

        # a fit that fails must not leave an older result beside the new deck
        file delete -force $cache
        set fit [fit_corner $name $corner $design $workdir]
        set text "# Generated by sartrim (kit fit of corner $name). Do not edit.\n"
        dict for {key value} $fit {
            append text "$key [list $value]\n"
        }
        sartrim::write_text $cache $text
        dict set result $name $fit
    }
    return $result
}

# The fit of every corner for a cell's topology.
proc sartrim::engine::kit_fits {spec topology} {
    set where "topology [dict get $topology cell] design"
    set design [dict get $topology design]
    set area [sartrim::need $where $design diode_area_um2 positive]
    set side [diode_side $area]
    set unit [sartrim::need $where $design mirror_w_unit_um positive]
    set units [sartrim::need $where $design base_finger_units integer]
    return [fits $spec [dict create diode_area_um2 [format %.4f [expr {$side * $side}]] \
        diode_perim_um [format %.4f [expr {4.0 * $side}]] \
        finger_w_um [format %.2f [expr {$unit * $units}]] unit_w_um $unit \
        mirror_l_um [sartrim::need $where $design mirror_l_um positive] \
        mirror_vds_v [sartrim::need $where $design fit_vds_v positive]] \
        [file join $sartrim::root build kit]]
}

# Square diode side on a 5 nm grid.
proc sartrim::engine::diode_side {area} {
    return [expr {ceil(sqrt($area) * 200.0 - 1e-9) / 200.0}]
}

# OUTP at zero input, and M1's current with OUTP lifted by vo from there.
# The bias sets I1 with the reference's drain at its gate, so M1's output
# conductance adds about 6 % at 0.4 V above the zero-input level.
proc sartrim::engine::zero_outp {fit current vcm} {
    set diode [dict get $fit diode]
    return [expr {$vcm - [dict get $diode nvt_v] * log($current / [dict get $diode is_a] + 1.0)}]
}

proc sartrim::engine::sink_current {fit current m1 vcm vo} {
    set finger [expr {double($current) / $m1}]
    set gate [dict get [mirror_at [dict get $fit mirror_corner] $finger [dict get $fit temp_c]] vgs_v]
    set drain [expr {[zero_outp $fit $current $vcm] + $vo}]
    return [expr {$current * [drain_factor $fit $finger $gate $drain]}]
}

# MIM CAPACITOR

# Area density (F/um^2) and edge growth (um) of cap_mim_m3_1 for passives
# nominal, low or high, from the kit's parameter files.
proc sartrim::engine::mim_figures {passives} {
    set file [dict get {nominal nom low low high high} $passives]
    set path [kit_file continuous parameters_cap_$file.spice]
    set text [sartrim::read_text $path]
    set result {}
    foreach {name key scale} {sw_cap_mim_ca density 1.0 sw_cap_mim_dw grow_um 1e6} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*\\{(\[^+\}\]+)\\+corner_factor\\*(\[^\}\]+)\\}" $text -> base offset]
                || ![string is double -strict $base] || ![string is double -strict $offset]} {
            sartrim::fail $path "cannot read $name"
        }
        # corner_factor is 1 in every corner section of the kit's library
        dict set result $key [expr {($base + $offset) * $scale}]
    }
    return $result
}

proc sartrim::engine::mim_cap {units side passives} {
    set mim [mim_figures $passives]
    return [expr {$units * [dict get $mim density] * pow($side + [dict get $mim grow_um], 2)}]
}

# MIRROR AND TRIM

# Bank fingers switched on by a code.
proc sartrim::engine::code_fingers {bits code} {
    set on 0
    set bit 0
    foreach fingers $bits {
        if {($code >> $bit) & 1} {
            incr on $fingers
        }
        incr bit
    }
    return $on
}

# Vo at zero input for a code, where (temp_c) is the fit's corner
# temperature or 27 C. Counts are in wide fingers, the bank's unit fingers
# weighted by their fitted share.
proc sartrim::engine::held_output {sizes fit current code where {baseDelta 0}} {
    variable room_c
    set mirror [dict get $sizes mirror]
    set m1 [dict get $mirror m1_fingers]
    set base [expr {[dict get $mirror base_fingers] + $baseDelta}]
    if {$where eq "room"} {
        set temp $room_c
    } else {
        set temp [dict get $fit temp_c]
    }
    set at [mirror_at [dict get $fit mirror_$where] [expr {double($current) / $m1}] $temp]
    set units [expr {$base + [code_fingers [dict get $mirror bank_bits] $code] * [dict get $at unit_share]}]
    set nvt [expr {[dict get $fit diode n] * [thermal_voltage $temp]}]
    return [zero_output $nvt [expr {$units / double($m1)}]]
}

# The key of the least |value| in a list of key and value pairs, the
# earlier key on a tie.
proc sartrim::engine::least_abs {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        sartrim::fail engine "least_abs needs key and value pairs"
    }
    set best {}
    foreach {key value} $pairs {
        if {![string is double -strict $value]} {
            sartrim::fail engine "'$value' for '$key' is not a number"
        }
        if {$best eq "" || abs($value) < abs([lindex $best 1])} {
            set best [list $key $value]
        }
    }
    return [lindex $best 0]
}

# The code that a search at 27 C would hold.
proc sartrim::engine::nominal_code {sizes fit current} {
    set pairs {}
    set codes [expr {1 << [llength [dict get $sizes mirror bank_bits]]}]
    for {set code 0} {$code < $codes} {incr code} {
        lappend pairs $code [held_output $sizes $fit $current $code room]
    }
    return [least_abs $pairs]
}

proc sartrim::engine::trim_figures {sizes fit current} {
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

# MISMATCH

# A number from a '.param' line of a kit file, 'name = value'.
proc sartrim::engine::kit_number {path name} {
    set text [sartrim::read_text $path]
    if {![regexp -line "^\\+?\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]
            || ![string is double -strict $value]} {
        sartrim::fail $path "cannot read $name"
    }
    return $value
}

# The factor that the nfet_01v8 subcircuit puts on its threshold shift, as
# a function of w and l in um.
proc sartrim::engine::vth_geometry {w l} {
    set path [kit_file continuous models_fet.spice]
    set text [sartrim::read_text $path]
    set start [string first ".subckt  sky130_fd_pr__nfet_01v8  " $text]
    set end [string first ".ends" $text $start]
    if {$start < 0 || $end < 0
            || ![regexp -line {^\+\s*delvto\s*=\s*\{swx_vth\*(.+)\}\s*$} [string range $text $start $end] -> factor]} {
        sartrim::fail $path "cannot read the delvto line of sky130_fd_pr__nfet_01v8"
    }
    if {![regexp {^[-+*/() 0-9.eElw]+$} $factor]} {
        sartrim::fail $path "unexpected delvto factor '$factor'"
    }
    regsub -all {\m([lw])\M} $factor {$\1} factor
    return [expr $factor]
}

proc sartrim::engine::erf {x} {
    # Abramowitz and Stegun 7.1.26, error under 1.5e-7
    set sign [expr {$x < 0 ? -1.0 : 1.0}]
    set x [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $x)}]
    set poly [expr {$t * (0.254829592 + $t * (-0.284496736 + $t * (1.421413741 + $t * (-1.453152027 + $t * 1.061405429))))}]
    return [expr {$sign * (1.0 - $poly * exp(-$x * $x))}]
}

# The bound, in sigmas, that all of count normal samples stay inside with
# the given probability.
proc sartrim::engine::sample_bound {count probability} {
    set low 0.0
    set high 10.0
    for {set i 0} {$i < 100} {incr i} {
        set z [expr {($low + $high) / 2.0}]
        if {pow([erf [expr {$z / sqrt(2.0)}]], $count) < $probability} {
            set low $z
        } else {
            set high $z
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Random zero-input offset at 27 C: the mirror's threshold mismatch from
# the kit's Pelgrom coefficient, fingers weighted by their currents, and
# the diode pair's assumed saturation-current mismatch.
proc sartrim::engine::mismatch {sizes fit current code} {
    variable room_c
    set global [kit_file continuous models_global.spice]
    set avt [kit_number $global sw_mm_vth0_sky130_fd_pr__nfet_01v8]
    set pnp [kit_number $global sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is]
    set mirror [dict get $sizes mirror]
    set l [dict get $mirror l_um]
    set wide [dict get $mirror finger_w_um]
    set narrow [dict get $mirror w_unit_um]
    set sigmaWide [expr {$avt * [vth_geometry $wide $l] / sqrt($wide * $l)}]
    set sigmaNarrow [expr {$avt * [vth_geometry $narrow $l] / sqrt($narrow * $l)}]
    set m1 [dict get $mirror m1_fingers]
    set base [dict get $mirror base_fingers]
    set at [mirror_at [dict get $fit mirror_room] [expr {double($current) / $m1}] $room_c]
    set share [dict get $at unit_share]
    set on [code_fingers [dict get $mirror bank_bits] $code]
    set total [expr {$base + $on * $share}]
    set varM1 [expr {$sigmaWide ** 2 / $m1}]
    set varM2 [expr {($base * $sigmaWide ** 2 + $on * ($share * $sigmaNarrow) ** 2) / ($total ** 2)}]
    set sigmaVt [expr {sqrt($varM1 + $varM2)}]
    set nd [dict get $fit diode n]
    set nvt [expr {$nd * [thermal_voltage $room_c]}]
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

# Vo held at a corner is a e + b m for a residual e and a mirror term m at
# 27 C, because the code and the diodes correct in proportion to T while
# the mirror's threshold term follows only its slope factor.
proc sartrim::engine::held_coefficients {fit current m1} {
    variable room_c
    set a [expr {([dict get $fit temp_c] + 273.15) / ($room_c + 273.15)}]
    set finger [expr {double($current) / $m1}]
    set room [mirror_at [dict get $fit mirror_room] $finger $room_c]
    set hot [mirror_at [dict get $fit mirror_corner] $finger [dict get $fit temp_c]]
    return [list $a [expr {[dict get $room n] / [dict get $hot n] - $a}]]
}

# Worst held residual over corners for a step and a largest mirror term,
# with coefficients a b of each corner, all in mV.
proc sartrim::engine::held_budget {step mirrorMax coefficients} {
    if {[llength $coefficients] == 0 || [llength $coefficients] % 2} {
        sartrim::fail engine "held_budget needs a and b pairs"
    }
    set worst {}
    foreach {a b} $coefficients {
        set value [expr {abs($a) * $step / 2.0 + abs($b) * $mirrorMax}]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# The trim bank's figures at 27 C and the held residual budget over the
# corners. The random spread before trim comes from the tt fit, with the
# 40-sample bound on its mirror term. At each corner's process the codes
# are read at 27 C: the range of untrimmed outputs that some code nulls to
# within half a step must hold the systematic output with 4 sigma either
# side, and the budget takes the widest step that an output in that spread
# can fall into.
proc sartrim::engine::bank_budget {sizes fits spec spread i1 samples} {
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
        set widest 0.0
        for {set code 1} {$code < $codes} {incr code} {
            set low [lindex $outputs $code-1]
            set high [lindex $outputs $code]
            if {$high > -$cover && $low < $cover} {
                set widest [expr {max($widest, $high - $low)}]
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
    }
    set worst [lindex [lsort -real -decreasing [dict values $budgets]] 0]
    set systematic [expr {1e3 * [held_output $sizes $tt $ttCurrent [dict get $sizes mirror mid_code] room]}]
    return [dict create step_mv [dict get $trim step_mv] steps_mv $steps spreads $spreads bound $bound \
        mirror_max_mv $mirrorMax systematic_mv $systematic cover_mv $cover ranges_mv $ranges covered $covered \
        coefficients $coefficients budgets $budgets budget_mv $worst fault_shift_mv [dict get $trim fault_shift_mv]]
}

# The settled reading with M1's current at the lifted OUTP, by a few
# fixed-point steps (the correction is a few mV).
proc sartrim::engine::burst_reading {kind vp fit current m1 vcm ratio} {
    set nvt [dict get $fit diode nvt_v]
    set base [sink_current $fit $current $m1 $vcm 0.0]
    set vo [reading $kind $vp $nvt $ratio]
    for {set i 0} {$i < 4} {incr i} {
        set lifted [sink_current $fit $current $m1 $vcm $vo]
        set vo [reading $kind $vp $nvt [expr {$ratio * $base / $lifted}]]
    }
    return $vo
}

# PREDICTIONS

proc sartrim::engine::row {corner figure value unit {limit ""} {note ""}} {
    return [dict create corner $corner figure $figure value $value unit $unit limit $limit note $note]
}

proc sartrim::engine::limit_text {row} {
    set parts {}
    foreach key {min max} word {"at least" "at most"} {
        if {[dict exists $row $key]} {
            lappend parts "$word [dict get $row $key]"
        }
    }
    return [join $parts ", "]
}

# Every figure that the engine predicts for ampdet, as rows of corner,
# figure, value, unit, limit and note. Values are in the units named.
proc sartrim::engine::predict {spec topology sizes fits} {
    variable room_c
    set design [dict get $topology design]
    set where "topology [dict get $topology cell] design"
    set spread [sartrim::sizing::bias_spread $where $design $spec]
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
    return $out
}

proc sartrim::engine::format_rows {rows} {
    set text [format "%-9s %-8s %-30s %14s %-4s %-18s %s\n" mark corner figure value unit limit note]
    foreach row $rows {
        append text [format "%-9s %-8s %-30s %14s %-4s %-18s %s\n" predicted [dict get $row corner] \
            [dict get $row figure] [dict get $row value] [dict get $row unit] [dict get $row limit] [dict get $row note]]
    }
    return $text
}
