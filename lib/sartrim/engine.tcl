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

proc sartrim::engine::thermal_voltage {celsius} {
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * ($celsius + 273.15)}]
}

proc sartrim::engine::thermal_voltage_kelvin {kelvin} {
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * $kelvin}]
}

# ln I0(x) by power series, summed in logs to stay finite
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

# ln <exp(vi / n VT)> at x = Vp / n VT. The square burst is Eq. (1) of the
# peak detector paper, 0 to Vp at 50 % duty.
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

# Settled Vo, ratio = I2 / I1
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

# Paper's Eqs. (6) and (8), VT alone
proc sartrim::engine::paper_eq6 {vp vt} {
    return [expr {$vt * log(exp($vp / $vt) + 1.0) - $vt * log(2.0)}]
}

proc sartrim::engine::paper_eq8 {vp vt} {
    return [expr {$vt * log(exp($vp / $vt) + 1.0)}]
}

# Section II and Table 1 checks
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

# Least worst err_ratio and its offset, within a window in V (empty for any)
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

# The mirror is swept at 27 C as well, where the trim code is found.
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
    append deck [sartrim::harness::model_header $corner]
    append deck ".options temp=$temp\n"
    append deck "vd a 0 0.5\n"
    append deck "xd a 0 sky130_fd_pr__diode_pw2nd_05v5 area=$diode_area_um2 perim=$diode_perim_um\n"
    append deck "vg g 0 0.4\n"
    append deck "vds d 0 $mirror_vds_v\n"
    append deck "xfinger d g 0 0 sky130_fd_pr__nfet_01v8 L=$mirror_l_um W=$finger_w_um nf=1\n"
    append deck "xunit d g 0 0 sky130_fd_pr__nfet_01v8 L=$mirror_l_um W=$unit_w_um nf=1\n"
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    # read the diode's own current, since the source's branch loses the nA range to the kit's rs
    append deck "save $diode\ndc vd 0.1 1.3 0.005\nwrdata diode.txt $diode\n"
    append deck "save $finger $unit\ndc vg 0.1 0.8 0.005\nwrdata mirror_corner.txt $finger $unit\n"
    append deck "save $finger\ndc vds 0.2 1.4 0.02 vg [join $drain_gates]\nwrdata mirror_drain.txt $finger\n"
    append deck "option temp=$room_c\ndc vg 0.1 0.8 0.005\nwrdata mirror_room.txt $finger $unit\n"
    append deck ".endc\n.end\n"
    return $deck
}

# Columns of wrdata with wr_singlescale and wr_vecnames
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

# Local n VT at a current, in V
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

# Least squares of ln I against V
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

# Diode figures and mirror sweeps of a corner
proc sartrim::engine::fit_corner {name corner design folder} {
    variable room_c
    variable drain_gates
    file mkdir $folder
    set deck [file join $folder fit.sp]
    foreach file {diode.txt mirror_corner.txt mirror_room.txt mirror_drain.txt} {
        file delete -force [file join $folder $file]
    }
    sartrim::write_text $deck [fit_deck $corner $design]
    sartrim::ngspice $deck
    set diode [lmap row [read_table [file join $folder diode.txt] 2] {lrange $row 0 1}]
    set result [dict create corner $name process [dict get $corner process] temp_c [dict get $corner temp] \
        diode [fit_diode $diode [dict get $corner temp]]]
    foreach which {corner room} {
        set rows [read_table [file join $folder mirror_$which.txt] 3]
        dict set result mirror_$which [lmap row $rows {
            lassign $row vgs finger unit
            list [format %.4f $vgs] [format %.6e $finger] [format %.6e $unit]
        }]
    }
    dict set result mirror_temp_c [list [dict get $corner temp] $room_c]

    # drain sweeps, one block a gate
    set blocks {}
    set block {}
    foreach row [read_table [file join $folder mirror_drain.txt] 2] {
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
        sartrim::fail [file join $folder mirror_drain.txt] "[llength $blocks] drain sweeps, expected $gates"
    }
    dict set result mirror_drain $blocks
    return $result
}

# Mirror at a finger current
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

# ln I at a drain voltage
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

# Fits, rerun on a changed deck
proc sartrim::engine::fits {spec design folder} {
    set result [dict create]
    dict for {name corner} [dict get $spec corners] {
        dict set result $name [corner_fit $name $corner $design [file join $folder $name]]
    }
    return $result
}

# Kept fit when its deck matches, else empty
proc sartrim::engine::cached_fit {corner design folder} {
    set cache [file join $folder fit.tcl]
    set deck [file join $folder fit.sp]
    if {[file exists $cache] && [file exists $deck] && [sartrim::read_text $deck] eq [fit_deck $corner $design]} {
        return [sartrim::read_dict $cache]
    }
    return ""
}

proc sartrim::engine::corner_fit {name corner design folder} {
    set kept [cached_fit $corner $design $folder]
    if {$kept ne ""} {
        return $kept
    }
    set cache [file join $folder fit.tcl]

    # a fit that fails must not leave an older result beside the new deck
    file delete -force $cache
    set fit [fit_corner $name $corner $design $folder]
    set text "# Generated by sartrim (kit fit of corner $name). Do not edit.\n"
    dict for {key value} $fit {
        append text "$key [list $value]\n"
    }
    sartrim::write_text $cache $text
    return $fit
}

# Square diode side on a 5 nm grid
proc sartrim::engine::diode_side {area} {
    return [expr {ceil(sqrt($area) * 200.0 - 1e-9) / 200.0}]
}

# MIM CAPACITOR

# cap_mim_m3_1 density (F/um^2) and edge growth (um) by passives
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

# Bank fingers on at a code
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

# Key of least |value|, the earlier on a tie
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

# MISMATCH

# Number from a kit .param line
proc sartrim::engine::kit_number {path name} {
    set text [sartrim::read_text $path]
    if {![regexp -line "^\\+?\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]
            || ![string is double -strict $value]} {
        sartrim::fail $path "cannot read $name"
    }
    return $value
}

# nfet_01v8 delvto factor at w and l in um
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
    set polynomial [expr {$t * (0.254829592 + $t * (-0.284496736 + $t * (1.421413741 + $t * (-1.453152027 + $t * 1.061405429))))}]
    return [expr {$sign * (1.0 - $polynomial * exp(-$x * $x))}]
}

# Sample bound in sigmas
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

# Worst held residual over corners, in mV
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

proc sartrim::engine::format_rows {rows} {
    set text [format "%-9s %-8s %-30s %14s %-4s %-18s %s\n" mark corner figure value unit limit note]
    foreach row $rows {
        append text [format "%-9s %-8s %-30s %14s %-4s %-18s %s\n" predicted [dict get $row corner] \
            [dict get $row figure] [dict get $row value] [dict get $row unit] [dict get $row limit] [dict get $row note]]
    }
    return $text
}

# SIZES OF A NEEDED CELL

# Sizes of a cell as 'sartrim sizes' makes them, with the cells that it
# needs sized the same way in turn
proc sartrim::engine::cell_sizes {cell spec} {
    sartrim::cells::need_known $cell
    set topology [sartrim::topology::read [sartrim::cells::topology_path $cell]]
    set needed {}
    foreach other [set ::sartrim::${cell}::needs] {
        lappend needed [cell_sizes $other $spec]
    }
    return [sartrim::${cell}::sizes $topology $spec {*}$needed]
}
