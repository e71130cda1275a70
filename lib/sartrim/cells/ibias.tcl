namespace eval sartrim::ibias {
    variable needs {ampdet}              ;# MB keeps ampdet's mirror length and sets I1 on its M1
    variable benches {}
    variable field_v_per_um 0.0074       ;# about 1.35 V over 183 um of 0.35 um poly
    variable short_um 10.0
    variable long_um 30.0
    variable iref_tolerance 0.02
}

# SIZING

# MB's finger count comes from the simulated current of one of M1's fingers
# at MB's gate voltage, because the kit's narrow fingers carry less than
# their width's share. The resistor's segments take their length from the
# same simulation at tt and 27 C.
proc sartrim::ibias::sizes {topology spec ampdet} {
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
    set points [sartrim::ibias::points $tt $finger_w_um $length $m1Width $load_v [file join $folder points]]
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

    # drawn cell at each corner
    set load [dict create fingers $m1Fingers w_um $m1Width load_v $load_v]
    set figures {}
    dict for {name corner} [dict get $spec corners] {
        dict set figures $name [sartrim::ibias::corner_figures $name $corner $sizes $load [file join $folder $name]]
    }
    set ttIref [dict get $figures tt iref_na]
    if {abs($ttIref / ($iref * 1e9) - 1.0) > $sartrim::ibias::iref_tolerance} {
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

# MB count at its fixed point
proc sartrim::ibias::mb_fingers {sweep iref i1 m1Fingers start} {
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

# INSTANCES

proc sartrim::ibias::instances {sizes topology} {
    check_sizes $sizes
    set devices [dict get $topology devices]
    set resistor [dict get $sizes resistor]
    set mirror [dict get $sizes mirror]
    set list {}

    # segments in series from VDD to NB, linked by metal in the layout
    set r [dict get $devices R]
    set count [dict get $resistor segments]
    for {set i 0} {$i < $count} {incr i} {
        set from [expr {$i == 0 ? [dict get $r top] : "RS$i"}]
        set to [expr {$i == $count - 1 ? [dict get $r bottom] : "RS[expr {$i + 1}]"}]
        lappend list [dict create name R_$i kind resistor model [dict get $r model] \
            pins [list $from $to [dict get $r body]] params [dict create L [dict get $resistor segment_l_um]]]
    }

    # mirror fingers and dummies
    set w [dict get $mirror finger_w_um]
    set l [dict get $mirror l_um]
    foreach {name count} [list MB [dict get $mirror mb_fingers] MU [dict get $mirror mu_fingers]] {
        lappend list {*}[sartrim::cells::fingers $name [dict get $devices $name] $count $w $l]
    }
    for {set i 0} {$i < [dict get $mirror dummies]} {incr i} {
        lappend list [sartrim::cells::fet MD_$i [dict get $devices MB model] VSS VSS VSS VSS $w $l]
    }
    return $list
}

proc sartrim::ibias::check_sizes {sizes} {
    set layout {
        resistor {model {} w_um positive segments integer segment_l_um positive}
        mirror   {finger_w_um positive l_um positive mb_fingers integer mu_fingers integer dummies integer}
    }
    sartrim::cells::check_groups ibias $layout $sizes
}

# SIMULATION

# Deck run or kept output
proc sartrim::ibias::cached_run {folder deck {written {}}} {
    set path [file join $folder run.sp]
    set out [file join $folder run.out]
    set kept [expr {[file exists $path] && [file exists $out] && [sartrim::read_text $path] eq $deck}]
    foreach file $written {
        set kept [expr {$kept && [file exists $file]}]
    }
    if {$kept} {
        return [sartrim::read_text $out]
    }
    file delete -force $out {*}$written
    sartrim::write_text $path $deck
    if {[catch {sartrim::ngspice $path} output options]} {
        # a failed run is not kept for the next call to read
        file delete -force $out {*}$written
        return -options $options $output
    }
    return $output
}

# SIZING POINTS

# Resistor lengths and MB gate sweep at 27 C
proc sartrim::ibias::points_deck {corner fingerWidth fingerLength loadWidth loadVoltage} {
    variable field_v_per_um
    variable short_um
    variable long_um
    set mb @m.xmb.msky130_fd_pr__nfet_01v8\[id\]
    set load @m.xload.msky130_fd_pr__nfet_01v8\[id\]
    set deck "ibias sizing points: res_xhigh_po_0p35 at two lengths, MB finger and ampdet finger against the gate\n"
    append deck [sartrim::harness::model_header $corner -temp 27]
    append deck "vg nb 0 0.4\n"
    append deck "xmb nb nb 0 0 sky130_fd_pr__nfet_01v8 L=$fingerLength W=$fingerWidth nf=1\n"
    append deck "vload load 0 $loadVoltage\n"
    append deck "xload load nb 0 0 sky130_fd_pr__nfet_01v8 L=$fingerLength W=$loadWidth nf=1\n"
    foreach {name length} [list short $short_um long $long_um] {
        append deck "v$name $name 0 [format %.4f [expr {$field_v_per_um * $length}]]\n"
        append deck "x$name $name 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=$length\n"
    }
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck "op\nprint i(vshort)\nprint i(vlong)\n"
    append deck "save $mb $load\ndc vg 0.2 0.8 0.001\nwrdata gate.txt $mb $load\n.endc\n.end\n"
    return $deck
}

# Resistor figures and gate sweep
proc sartrim::ibias::points {corner fingerWidth fingerLength loadWidth loadVoltage folder} {
    variable field_v_per_um
    variable short_um
    variable long_um
    set gate [file join $folder gate.txt]
    set output [cached_run $folder [points_deck $corner $fingerWidth $fingerLength $loadWidth $loadVoltage] [list $gate]]
    set values [sartrim::printed $output {i(vshort) i(vlong)} [file join $folder run.out]]
    set short [expr {$field_v_per_um * $short_um / abs([dict get $values i(vshort)])}]
    set long [expr {$field_v_per_um * $long_um / abs([dict get $values i(vlong)])}]
    set slope [expr {($long - $short) / ($long_um - $short_um)}]
    if {$slope <= 0} {
        sartrim::fail $folder "the resistor does not grow with its length"
    }
    return [dict create ohm_per_um $slope fixed_ohm [expr {$short - $slope * $short_um}] \
        sweep [sartrim::engine::read_table $gate 3]]
}

# CORNER CHECK

# Drawn ibias, IU into 0.5 V
proc sartrim::ibias::corner_deck {corner sizes load} {
    set resistor [dict get $sizes resistor]
    set mirror [dict get $sizes mirror]
    set deck "ibias at [dict get $corner process], [dict get $corner temp] C, [dict get $corner vdd] V\n"
    append deck [sartrim::harness::model_header $corner -temp [dict get $corner temp]]
    append deck "vdd vdd 0 [dict get $corner vdd]\nvsense vdd r0 0\nviu iu 0 0.5\nvi1 i1 0 [dict get $load load_v]\n"
    set count [dict get $resistor segments]
    for {set i 0} {$i < $count} {incr i} {
        set to [expr {$i == $count - 1 ? "nb" : "r[expr {$i + 1}]"}]
        append deck "xr$i r$i $to 0 sky130_fd_pr__res_xhigh_po_0p35 l=[dict get $resistor segment_l_um]\n"
    }
    foreach {name drain count} [list mb nb [dict get $mirror mb_fingers] mu iu [dict get $mirror mu_fingers]] {
        for {set i 0} {$i < $count} {incr i} {
            append deck "x${name}$i $drain nb 0 0 sky130_fd_pr__nfet_01v8 L=[dict get $mirror l_um] W=[dict get $mirror finger_w_um] nf=1\n"
        }
    }
    for {set i 0} {$i < [dict get $load fingers]} {incr i} {
        append deck "xm1$i i1 nb 0 0 sky130_fd_pr__nfet_01v8 L=[dict get $mirror l_um] W=[dict get $load w_um] nf=1\n"
    }
    append deck ".control\nset num_threads=1\nop\nprint i(vsense)\nprint v(nb)\nprint i(viu)\nprint i(vi1)\n.endc\n.end\n"
    return $deck
}

proc sartrim::ibias::corner_figures {name corner sizes load folder} {
    set output [cached_run $folder [corner_deck $corner $sizes $load]]
    set values [sartrim::printed $output {i(vsense) v(nb) i(viu) i(vi1)} [file join $folder run.out]]
    return [dict create \
        iref_na [format %.1f [expr {1e9 * [dict get $values i(vsense)]}]] \
        nb_v [format %.4f [dict get $values v(nb)]] \
        iu_na [format %.1f [expr {-1e9 * [dict get $values i(viu)]}]] \
        i1_na [format %.1f [expr {-1e9 * [dict get $values i(vi1)]}]]]
}

# M1's current from the drawn ibias at any corner
proc sartrim::ibias::corner_current {name corner folder} {
    if {$folder eq ""} {
        sartrim::fail $name "ibias at a corner outside the specification needs a run folder"
    }
    set paths {}
    foreach cell {ibias ampdet} {
        set path [file join $sartrim::root build sizes $cell.tcl]
        if {![file exists $path]} {
            sartrim::fail $path "no sizes of $cell: run make views"
        }
        dict set paths $cell $path
    }
    set sizes [sartrim::read_dict [dict get $paths ibias]]
    check_sizes $sizes
    set mirror [sartrim::need [dict get $paths ampdet] [sartrim::read_dict [dict get $paths ampdet]] mirror dict]
    set topology [sartrim::topology::read [file join $sartrim::root topology ibias.tcl]]
    set load [dict create fingers [sartrim::need "ampdet sizes, mirror" $mirror m1_fingers integer] \
        w_um [sartrim::need "ampdet sizes, mirror" $mirror finger_w_um positive] \
        load_v [sartrim::need "topology ibias design" [dict get $topology design] load_v positive]]
    set figures [corner_figures $name $corner $sizes $load [file join $folder ibias_$name]]
    return [expr {[dict get $figures i1_na] * 1e-9}]
}
