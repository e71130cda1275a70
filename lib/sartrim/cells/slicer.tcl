namespace eval sartrim::slicer {
    variable needs {ibias}               ;# IU sets the DAC unit and the tails
    variable benches {}
}

# SIZING

# Input-referred offset of two pairs with equal gm, each device sigma_vt
proc sartrim::slicer::pair_sigma_mv {avt w l fingers} {
    return [expr {2.0 * $avt * 1e3 / sqrt($fingers * $w * $l)}]
}

# Pelgrom coefficient of a model, in V um
proc sartrim::slicer::avt {model} {
    set path [sartrim::engine::kit_file continuous models_global.spice]
    return [sartrim::engine::kit_number $path sw_mm_vth0_$model]
}

proc sartrim::slicer::sizes {topology spec ibias} {
    set where "topology [dict get $topology cell] design"
    set design [sartrim::need "topology [dict get $topology cell]" $topology design dict]
    foreach key {offset_sigma_mv pair_l_um pair_finger_w_um tail_l_um tail_finger_w_um tail_to_unit
            unit_w_um unit_l_um latch_p_w_um latch_p_l_um latch_n_w_um reset_w_um logic_l_um
            logic_n_w_um logic_p_w_um clock_n_w_um clock_p_w_um switch_w_um output_n_w_um output_p_w_um} {
        set $key [sartrim::need $where $design $key positive]
    }
    foreach key {dac_fixed_units dummies} {
        set $key [sartrim::need $where $design $key integer]
        if {[set $key] < 1} {
            sartrim::fail $where "'$key' must be at least 1"
        }
    }
    if {$dummies % 2} {
        sartrim::fail $where "'dummies' must be even, half at each end of a row"
    }
    set bits [sartrim::need $where $design dac_bits]
    set total 0
    set weight 1
    foreach units $bits {
        if {$units != $weight} {
            sartrim::fail $where "dac_bits must be binary weights from 1 up, not '$bits'"
        }
        incr total $units
        set weight [expr {2 * $weight}]
    }
    if {$dac_fixed_units != ($total + 1) / 2} {
        sartrim::fail $where "the fixed side must carry half the code range plus one half unit (offset binary), [expr {($total + 1) / 2}] units, not $dac_fixed_units"
    }

    # pairs from the offset target
    set pairModel [dict get $topology devices MP1A model]
    set coefficient [avt $pairModel]
    set area [expr {pow(2.0 * $coefficient * 1e3 / $offset_sigma_mv, 2)}]
    # even, so that each pair's row is exactly common-centroid
    set pairFingers [expr {int(ceil($area / ($pair_l_um * $pair_finger_w_um) - 1e-9))}]
    incr pairFingers [expr {$pairFingers % 2}]
    set tailWidth [expr {$tail_to_unit * $unit_w_um}]
    set tailFingers [expr {max(1, round($tailWidth / $tail_finger_w_um))}]

    set iu [sartrim::need "ibias sizes" [sartrim::need "ibias sizes" $ibias predicted dict] corners dict]
    set iuTt [sartrim::need "ibias sizes, tt" [dict get $iu tt] iu_na positive]

    return [dict create \
        cell [dict get $topology cell] \
        pair [dict create l_um $pair_l_um finger_w_um $pair_finger_w_um fingers $pairFingers] \
        tail [dict create l_um $tail_l_um finger_w_um $tail_finger_w_um fingers $tailFingers] \
        dac [dict create unit_w_um $unit_w_um unit_l_um $unit_l_um fixed_units $dac_fixed_units bits $bits] \
        latch [dict create p_w_um $latch_p_w_um p_l_um $latch_p_l_um n_w_um $latch_n_w_um reset_w_um $reset_w_um] \
        logic [dict create l_um $logic_l_um n_w_um $logic_n_w_um p_w_um $logic_p_w_um \
            clock_n_w_um $clock_n_w_um clock_p_w_um $clock_p_w_um switch_w_um $switch_w_um \
            output_n_w_um $output_n_w_um output_p_w_um $output_p_w_um] \
        dummies $dummies \
        predicted [dict create \
            pair_area_um2 [format %.2f [expr {$pairFingers * $pair_l_um * $pair_finger_w_um}]] \
            avt_mv_um [format %.3f [expr {1e3 * $coefficient}]] \
            offset_sigma_mv [format %.2f [pair_sigma_mv $coefficient $pair_finger_w_um $pair_l_um $pairFingers]] \
            iu_na $iuTt \
            tail_to_unit [format %.1f [expr {$tailFingers * $tail_finger_w_um / $unit_w_um}]]]]
}

# INSTANCES

proc sartrim::slicer::check_sizes {sizes} {
    set layout {
        pair  {l_um positive finger_w_um positive fingers integer}
        tail  {l_um positive finger_w_um positive fingers integer}
        dac   {unit_w_um positive unit_l_um positive fixed_units integer bits {}}
        latch {p_w_um positive p_l_um positive n_w_um positive reset_w_um positive}
        logic {l_um positive n_w_um positive p_w_um positive clock_n_w_um positive clock_p_w_um positive
               switch_w_um positive output_n_w_um positive output_p_w_um positive}
    }
    sartrim::cells::check_groups slicer $layout $sizes
    sartrim::need "sizes of slicer" $sizes dummies integer
}

# Device from its topology entry, with nets renamed
proc sartrim::slicer::device {devices name instance w l {nets {}}} {
    set d [dict get $devices $name]
    set pins {}
    foreach key {d g s b} {
        set net [dict get $d $key]
        if {[dict exists $nets $net]} {
            set net [dict get $nets $net]
        }
        lappend pins $net
    }
    return [sartrim::cells::fet $instance [dict get $d model] {*}$pins $w $l [dict get $d kind]]
}

# Fingers and DAC units are separate instances so that no subcircuit needs m=.
proc sartrim::slicer::instances {sizes topology} {
    check_sizes $sizes
    set devices [dict get $topology devices]
    set pair [dict get $sizes pair]
    set tail [dict get $sizes tail]
    set dac [dict get $sizes dac]
    set latch [dict get $sizes latch]
    set logic [dict get $sizes logic]
    set half [expr {[dict get $sizes dummies] / 2}]
    set list {}

    # input pairs and tails
    foreach name {MP1A MP1B MP2A MP2B} {
        for {set i 0} {$i < [dict get $pair fingers]} {incr i} {
            lappend list [device $devices $name ${name}_$i [dict get $pair finger_w_um] [dict get $pair l_um]]
        }
    }
    foreach name {MT1 MT2} {
        for {set i 0} {$i < [dict get $tail fingers]} {incr i} {
            lappend list [device $devices $name ${name}_$i [dict get $tail finger_w_um] [dict get $tail l_um]]
        }
    }

    # DAC array: reference, fixed side, its off units, coded side
    set w [dict get $dac unit_w_um]
    set l [dict get $dac unit_l_um]
    lappend list [device $devices MR MR $w $l]
    set total 0
    foreach units [dict get $dac bits] {
        incr total $units
    }
    for {set i 0} {$i < [dict get $dac fixed_units]} {incr i} {
        lappend list [device $devices MUX MUX_$i $w $l]
    }
    for {set i 0} {$i < $total - [dict get $dac fixed_units]} {incr i} {
        lappend list [device $devices MUXD MUXD_$i $w $l]
    }
    set bit 0
    foreach units [dict get $dac bits] {
        for {set i 0} {$i < $units} {incr i} {
            lappend list [device $devices MUY MUY${bit}_$i $w $l [list G G$bit]]
        }
        incr bit
    }

    # code switches
    set logicLength [dict get $logic l_um]
    set switch [dict get $logic switch_w_um]
    for {set bit 0} {$bit < [llength [dict get $dac bits]]} {incr bit} {
        set nets [list G G$bit TS "TS\[$bit\]" TSB TSB$bit]
        lappend list [device $devices MGP MGP$bit $switch $logicLength $nets]
        lappend list [device $devices MGU MGU$bit $switch $logicLength $nets]
        lappend list [device $devices MIP MIP$bit [dict get $logic n_w_um] $logicLength $nets]
        lappend list [device $devices MIN MIN$bit $switch $logicLength $nets]
    }

    # latch, reset and clock
    foreach name {MLA MLB} {
        lappend list [device $devices $name $name [dict get $latch p_w_um] [dict get $latch p_l_um]]
    }
    foreach name {MNA MNB} {
        lappend list [device $devices $name $name [dict get $latch n_w_um] $logicLength]
    }
    foreach name {MRX MRY MRA MRB} {
        lappend list [device $devices $name $name [dict get $latch reset_w_um] $logicLength]
    }
    lappend list [device $devices MCP MCP [dict get $logic clock_p_w_um] $logicLength]
    lappend list [device $devices MCN MCN [dict get $logic clock_n_w_um] $logicLength]

    # set-reset latch and output
    foreach name {MS1A MS1B MS2A MS2B} {
        lappend list [device $devices $name $name [dict get $logic p_w_um] $logicLength]
    }
    foreach name {MS1C MS1D MS2C MS2D} {
        lappend list [device $devices $name $name [dict get $logic n_w_um] $logicLength]
    }
    lappend list [device $devices MQP MQP [dict get $logic output_p_w_um] $logicLength]
    lappend list [device $devices MQN MQN [dict get $logic output_n_w_um] $logicLength]

    # row dummies, tied to VDD
    set model [dict get $devices MP1A model]
    foreach {prefix rows width length} [list MDP 2 [dict get $pair finger_w_um] [dict get $pair l_um] \
            MDT 1 [dict get $tail finger_w_um] [dict get $tail l_um] MDU 1 $w $l] {
        for {set i 0} {$i < 2 * $half * $rows} {incr i} {
            lappend list [sartrim::cells::fet ${prefix}_$i $model VDD VDD VDD VDD $width $length pfet]
        }
    }
    return $list
}

# KIT FIT AND PREDICTIONS

# BENCH CIRCUIT AND BENCHES
