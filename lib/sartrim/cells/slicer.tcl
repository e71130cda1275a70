namespace eval sartrim::slicer {
    variable needs {ibias}               ;# IU sets the DAC unit and the tails
    variable benches {decision trim_ts}
    variable trim_bench trim_ts
    variable trim_samples 0              ;# nominal rows only until rxfe draws the samples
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
            unit_w_um unit_l_um latch_in_w_um latch_in_l_um latch_p_w_um latch_p_l_um latch_n_w_um
            precharge_w_um source_precharge_w_um reset_w_um logic_l_um logic_n_w_um logic_p_w_um
            clock_n_w_um clock_p_w_um switch_w_um output_n_w_um output_p_w_um buffer_n_w_um buffer_p_w_um} {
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
        latch [dict create in_w_um $latch_in_w_um in_l_um $latch_in_l_um p_w_um $latch_p_w_um p_l_um $latch_p_l_um \
            n_w_um $latch_n_w_um precharge_w_um $precharge_w_um source_precharge_w_um $source_precharge_w_um \
            reset_w_um $reset_w_um] \
        logic [dict create l_um $logic_l_um n_w_um $logic_n_w_um p_w_um $logic_p_w_um \
            clock_n_w_um $clock_n_w_um clock_p_w_um $clock_p_w_um switch_w_um $switch_w_um \
            output_n_w_um $output_n_w_um output_p_w_um $output_p_w_um \
            buffer_n_w_um $buffer_n_w_um buffer_p_w_um $buffer_p_w_um] \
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
        latch {in_w_um positive in_l_um positive p_w_um positive p_l_um positive n_w_um positive
               precharge_w_um positive source_precharge_w_um positive reset_w_um positive}
        logic {l_um positive n_w_um positive p_w_um positive clock_n_w_um positive clock_p_w_um positive
               switch_w_um positive output_n_w_um positive output_p_w_um positive
               buffer_n_w_um positive buffer_p_w_um positive}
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

    # second stage, reset and clock
    foreach name {MIA MIB} {
        lappend list [device $devices $name $name [dict get $latch in_w_um] [dict get $latch in_l_um]]
    }
    foreach name {MNA MNB} {
        lappend list [device $devices $name $name [dict get $latch n_w_um] $logicLength]
    }
    foreach name {MLA MLB} {
        lappend list [device $devices $name $name [dict get $latch p_w_um] [dict get $latch p_l_um]]
    }
    foreach name {MHA MHB} {
        lappend list [device $devices $name $name [dict get $latch precharge_w_um] $logicLength]
    }
    foreach name {MKA MKB} {
        lappend list [device $devices $name $name [dict get $latch source_precharge_w_um] $logicLength]
    }
    foreach name {MRX MRY} {
        lappend list [device $devices $name $name [dict get $latch reset_w_um] $logicLength]
    }
    lappend list [device $devices MCP MCP [dict get $logic clock_p_w_um] $logicLength]
    lappend list [device $devices MCN MCN [dict get $logic clock_n_w_um] $logicLength]

    # buffers, set-reset latch and output
    foreach name {MBPA MBPB} {
        lappend list [device $devices $name $name [dict get $logic buffer_p_w_um] $logicLength]
    }
    foreach name {MBNA MBNB} {
        lappend list [device $devices $name $name [dict get $logic buffer_n_w_um] $logicLength]
    }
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

namespace eval sartrim::slicer {
    variable engine_clock_hz 50e6
    variable engine_overdrive_v 0.01
    variable engine_mid_code 8
    variable fit_hz 1e9                  ;# AC probe of the node capacitances
    variable fit_points 24
    variable integration_sweep {0.0 0.05}  ;# X and Y from reset, start and step in V
    variable merged_sweep {0.75 0.04}      ;# X, Y and the tails merged after the decision
    variable cover_sigmas 4.0
    variable detect_vth_mv 8.0
    variable transfer_note {doc transfer.rst}
    variable transfer_section "Study, attempt 1"
}

# DETECTOR AND BIAS

# Sizes of the cells around the slicer, as 'sartrim sizes' makes them
proc sartrim::slicer::neighbour_sizes {spec} {
    return [dict create ampdet [sartrim::engine::cell_sizes ampdet $spec] \
        ibias [sartrim::engine::cell_sizes ibias $spec]]
}

# Corner of the trim: the corner's process and passives at 27 C and the nominal supply
proc sartrim::slicer::room_corner {spec corner} {
    dict set corner temp $sartrim::engine::room_c
    dict set corner vdd [dict get $spec supply vdd]
    return $corner
}

# The detector's side at each corner: zero-input OUTP (the common mode of
# both pairs), n VT, C1 and C2, and the held residual bound that ampdet's
# engine prints (held_residual_bound)
proc sartrim::slicer::detector_side {spec ampdet} {
    set topology [sartrim::topology::read [sartrim::cells::topology_path ampdet]]
    set design [dict get $topology design]
    set where "topology ampdet design"
    set fits [sartrim::ampdet::kit_fits $spec $topology]
    set spread [sartrim::ampdet::bias_spread $where $design $spec]
    set i1 [expr {[sartrim::need $where $design i1_na positive] * 1e-9}]
    set vcm [lindex [dict get $spec range vcm_v] 0]
    set units [dict get $ampdet mim units]
    set side [dict get $ampdet mim side_um]
    set samples [dict get $spec rows zero_input samples]
    set bank [sartrim::ampdet::bank_budget $ampdet $fits $spec $spread $i1 $samples]
    set result {}
    dict for {name corner} [dict get $spec corners] {
        set fit [dict get $fits $name]
        set current [expr {$i1 * [dict get $spread $name]}]
        set cap [sartrim::engine::mim_cap $units $side [dict get $corner cap]]
        dict set result $name [dict create \
            outp_v [sartrim::ampdet::zero_outp $fit $current $vcm] \
            nvt_v [dict get $fit diode nvt_v] \
            c1_f $cap c2_f $cap residual_mv [dict get $bank bounds $name]]
    }
    return $result
}

# FIT DECK

# Schematic devices whose names match, with their nets renamed
proc sartrim::slicer::fit_devices {instances part patterns nets} {
    set text ""
    foreach instance $instances {
        set name [dict get $instance name]
        set keep 0
        foreach pattern $patterns {
            if {[string match $pattern $name]} {
                set keep 1
            }
        }
        if {!$keep} {
            continue
        }
        set pins {}
        foreach net [dict get $instance pins] {
            if {[dict exists $nets $net]} {
                lappend pins [dict get $nets $net]
            } elseif {$net eq "VDD"} {
                lappend pins vdd
            } elseif {$net eq "VSS"} {
                lappend pins 0
            } else {
                sartrim::fail "slicer kit fit" "net $net of $name has no node in part $part"
            }
        }
        set line [format "x%s_%s %s %s" $part [string tolower $name] [join $pins] [dict get $instance model]]
        if {[dict get $instance kind] in {nfet pfet}} {
            append text "$line W=[dict get $instance params W] L=[dict get $instance params L] nf=1\n"
        } else {
            append text "$line L=[dict get $instance params L]\n"
        }
    }
    return $text
}

proc sartrim::slicer::fit_probe {part name model key} {
    return "@m.x${part}_[string tolower $name].m$model\[$key\]"
}

# Columns of the fit's printed points
proc sartrim::slicer::fit_columns {} {
    return {
        op {iu_id pair_id pair_gm tail_v tail_id unit_id unit_gm input_id input_vth
            merged_cgg merged_tail_id pull_id push_id clock_id buffer_id}
        ac {node_f stage_f merged_f clock_f an_f qb_f q_f gate_f merged_gate_f}
    }
}

# Parts of the deck, each on nodes of its own: the integration nodes from
# reset with both pairs and the DAC at the mid code (a), beside a second
# stage input on the same level, A with SA as the second stage discharges
# them (c), the nodes merged after a decision (d), and the clock, AN, QB and
# Q nodes (k, n, f, q). Each probed node takes its DC level through 1 H,
# open at the probe.
proc sartrim::slicer::fit_deck {corner room sizes topology ibias levels loadF} {
    variable engine_mid_code
    variable fit_hz
    variable fit_points
    variable integration_sweep
    variable merged_sweep
    set instances [instances $sizes $topology]
    set bias [sartrim::ibias::instances $ibias [sartrim::topology::read [sartrim::cells::topology_path ibias]]]
    set pairModel [dict get $topology devices MP1A model]
    set inputModel [dict get $topology devices MIA model]
    set nModel [dict get $topology devices MS1C model]
    set pModel [dict get $topology devices MQP model]
    set logic [dict get $sizes logic]
    set vdd [dict get $corner vdd]

    set deck "slicer kit fit, [dict get $corner process] at [dict get $corner temp] C and at [dict get $room temp] C\n"
    append deck [sartrim::harness::model_header $corner]
    append deck ".options temp=[dict get $corner temp]\nvdd vdd 0 $vdd\nvhalf half 0 [expr {$vdd / 2.0}]\n"
    set segments [lsearch -all -inline -glob [concat {*}[lmap instance $bias {dict get $instance pins}]] RS*]

    # the drawn ibias feeds MR in parts a and d
    foreach part {a d} {
        append deck "vcm$part cm$part 0 [dict get $levels corner]\nvp$part p$part 0 [dict get $levels corner]\n"
        set nets [list NB nb$part IU iu$part]
        foreach net [lsort -unique $segments] {
            lappend nets $net [string tolower $net]$part
        }
        append deck [fit_devices $bias $part {R_* MB_* MU_*} $nets]
        set code$part {}
        for {set bit 0} {$bit < [llength [dict get $sizes dac bits]]} {incr bit} {
            lappend code$part G$bit [expr {($engine_mid_code >> $bit) & 1 ? "iu$part" : "vdd"}]
        }
    }

    # integration nodes at the mid code, the second stage's inputs on them
    append deck [fit_devices $instances a {MP* MT* MR MUX_* MUXD_* MUY* MRX MRY MIA MIB} \
        [list X xa Y ya T1 t1a T2 t2a IU iua OUTP pa OUTN cma THP cma THN cma SA half SB half CLKB 0 {*}$codea]]
    append deck "vxa xas 0 0\nlxa xas xa 1\nlya xas ya 1\niacxa 0 xa dc 0 ac 1\niacya 0 ya dc 0 ac 1\n"
    append deck "xa_input half xas 0 0 $inputModel W=[dict get $sizes latch in_w_um] L=[dict get $sizes latch in_l_um] nf=1\n"

    # A and SA together as the second stage discharges them, B still high
    append deck [fit_devices $instances c {MIA MNA MLA MHA MKA MBPA MBNA} \
        {X xc SA ac A ac B vdd CLK vdd CLKB 0 AN 0}]
    append deck "vxc xc 0 0.5\nlac half ac 1\niacac 0 ac dc 0 ac 1\n"

    # merged after a decision for A
    append deck [fit_devices $instances d {MP* MT* MR MUX_* MUXD_* MUY* MRX MRY MIA MIB} \
        [list X md Y md T1 md T2 md IU iud OUTP pd OUTN cmd THP cmd THN cmd SA 0 SB 0 CLKB 0 {*}$coded]]
    append deck "vmd mds 0 1\nlmd mds md 1\niacmd 0 md dc 0 ac 1\n"

    # clock, AN, QB and Q at half the supply
    append deck [fit_devices $instances k {MCP MCN MRX MRY MKA MKB} {CLKB kk CLK 0 X 0 Y 0 SA half SB half}]
    append deck [fit_devices $instances n {MBPA MBNA MS1A MS1C} {AN an A 0 N1 vdd QI 0}]
    append deck [fit_devices $instances f {MS2B MS2C MS2D MQP MQN MS1B MS1D} {QB bf QI 0 N2 vdd N1 vdd BN 0 Q half}]
    append deck [fit_devices $instances q {MQP MQN} {QB half Q qq}]
    append deck "lkk half kk 1\nlan half an 1\nlbf half bf 1\nlqq half qq 1\ncqq qq 0 $loadF\n"
    append deck "iackk 0 kk dc 0 ac 1\niacan 0 an dc 0 ac 1\niacbf 0 bf dc 0 ac 1\niacqq 0 qq dc 0 ac 1\n"
    append deck "xg_pull half vdd 0 0 $nModel W=[dict get $logic n_w_um] L=[dict get $logic l_um] nf=1\n"
    append deck "xg_push half 0 vdd vdd $pModel W=[dict get $logic output_p_w_um] L=[dict get $logic l_um] nf=1\n"
    append deck "xg_clock half vdd 0 0 $nModel W=[dict get $logic clock_n_w_um] L=[dict get $logic l_um] nf=1\n"
    append deck "xg_buffer half 0 vdd vdd $pModel W=[dict get $logic buffer_p_w_um] L=[dict get $logic l_um] nf=1\n"

    set opValues [list [fit_probe a MR $pairModel id] \
        [fit_probe a MP1A_0 $pairModel id] [fit_probe a MP1A_0 $pairModel gm] v(t1a) \
        [fit_probe a MT1_0 $pairModel id] [fit_probe a MUX_0 $pairModel id] [fit_probe a MUX_0 $pairModel gm] \
        [fit_probe a input $inputModel id] [fit_probe a input $inputModel vth] \
        [fit_probe d MP1A_0 $pairModel cgg] [fit_probe d MT1_0 $pairModel id] \
        [fit_probe g pull $nModel id] [fit_probe g push $pModel id] [fit_probe g clock $nModel id] \
        [fit_probe g buffer $pModel id]]
    set acValues [lmap node {xa ac md kk an bf qq} {
        format "imag(1/v(%s))/(2*pi*%s)" $node $fit_hz
    }]
    foreach {source node} {vpa xa vpd md} {
        lappend acValues [format "abs(i(%s))/abs(v(%s))/(2*pi*%s)" $source $node $fit_hz]
    }
    lassign $integration_sweep integrationFrom integrationStep
    lassign $merged_sweep mergedFrom mergedStep
    set body ""
    foreach which {corner room} {
        if {$which eq "room"} {
            append body "option temp=[dict get $room temp]\nalter vdd dc=[dict get $room vdd]\n"
            append body "alter vhalf dc=[expr {[dict get $room vdd] / 2.0}]\n"
            foreach part {a d} {
                append body "alter vcm$part dc=[dict get $levels room]\n"
                append body "alter vp$part dc=[dict get $levels room]\n"
            }
        }
        for {set i 0} {$i < $fit_points} {incr i} {
            append body "alter vxa dc=[expr {$integrationFrom + $i * $integrationStep}]\n"
            append body "alter vmd dc=[expr {$mergedFrom + $i * $mergedStep}]\n"
            append body "op\necho \"point $which $i op[join [lmap value $opValues {format " \$&%s" $value}] {}]\"\n"
            append body "ac lin 1 $fit_hz $fit_hz\n"
            set names {}
            foreach value $acValues {
                set name fit_[llength $names]
                append body "let $name = $value\n"
                lappend names \$&$name
            }
            append body "echo \"point $which $i ac [join $names]\"\ndestroy all\n"
        }
    }
    append deck [sartrim::harness::control $body]
    return $deck
}

# Points of one condition as a list of dicts, with the sweep voltages
proc sartrim::slicer::read_points {output which where} {
    variable fit_points
    variable integration_sweep
    variable merged_sweep
    set columns [fit_columns]
    set points {}
    for {set i 0} {$i < $fit_points} {incr i} {
        set point [dict create \
            x_v [expr {[lindex $integration_sweep 0] + $i * [lindex $integration_sweep 1]}] \
            merged_v [expr {[lindex $merged_sweep 0] + $i * [lindex $merged_sweep 1]}]]
        foreach kind {op ac} {
            set lines [regexp -all -inline -line "^point $which $i $kind (.*)\$" $output]
            if {[llength $lines] != 2} {
                sartrim::fail $where "ngspice printed [expr {[llength $lines] / 2}] $kind lines of point $which $i, expected 1"
            }
            set values [regexp -all -inline {\S+} [lindex $lines 1]]
            set names [dict get $columns $kind]
            if {[llength $values] != [llength $names]} {
                sartrim::fail $where "point $which $i $kind has [llength $values] values, expected [llength $names]"
            }
            foreach name $names value $values {
                if {![sartrim::finite $value]} {
                    sartrim::fail $where "point $which $i: $name is '$value', not a number"
                }
                dict set point $name $value
            }
        }
        lappend points $point
    }
    return $points
}

# KIT FIT

# Fits under build/kit/slicer, rerun on a changed deck
proc sartrim::slicer::kit_fits {spec topology} {
    set neighbours [neighbour_sizes $spec]
    set ibias [dict get $neighbours ibias]
    set sizes [sizes $topology $spec $ibias]
    set detector [detector_side $spec [dict get $neighbours ampdet]]
    set loadF [expr {[dict get $spec range q_load_ff] * 1e-15}]
    set result {}
    dict for {name corner} [dict get $spec corners] {
        set here $corner
        set room [room_corner $spec $corner]

        # the trim's common mode is tt's, at 27 C as the trim runs
        set levels [dict create corner [dict get $detector $name outp_v] room [dict get $detector tt outp_v]]
        set folder [file join $sartrim::root build kit slicer $name]
        set output [sartrim::ibias::cached_run $folder [fit_deck $here $room $sizes $topology $ibias $levels $loadF]]
        set where [file join $folder run.out]
        dict set result $name [dict create corner $here room $room levels $levels \
            detector [dict get $detector $name] \
            points [dict create corner [read_points $output corner $where] room [read_points $output room $where]]]
    }
    return $result
}

# TABLES

# Value of column y at x by linear interpolation, x ascending
proc sartrim::slicer::fit_at {points x y value} {
    return [fit_interpolate [lmap point $points {list [dict get $point $x] [dict get $point $y]}] $value $x]
}

proc sartrim::slicer::fit_interpolate {pairs value {name x}} {
    foreach this [lrange $pairs 0 end-1] next [lrange $pairs 1 end] {
        lassign $this x1 y1
        lassign $next x2 y2
        if {$x1 <= $value && $value <= $x2} {
            return [expr {$x2 == $x1 ? $y1 : $y1 + ($value - $x1) / ($x2 - $x1) * ($y2 - $y1)}]
        }
    }
    sartrim::fail "slicer kit fit" "$name [format %.4g $value] is outside the sweep\
        ([format %.4g [lindex $pairs 0 0]] to [format %.4g [lindex $pairs end 0]])"
}

# Integral of y over x from a to b, trapezoids on the sweep
proc sartrim::slicer::fit_area {pairs a b} {
    set cuts [list $a]
    foreach pair $pairs {
        set x [lindex $pair 0]
        if {$x > $a && $x < $b} {
            lappend cuts $x
        }
    }
    lappend cuts $b
    set sum 0.0
    foreach x1 [lrange $cuts 0 end-1] x2 [lrange $cuts 1 end] {
        set sum [expr {$sum + 0.5 * ([fit_interpolate $pairs $x1] + [fit_interpolate $pairs $x2]) * ($x2 - $x1)}]
    }
    return $sum
}

# X where the second stage's input reaches its threshold
proc sartrim::slicer::fit_trip {points} {
    foreach this [lrange $points 0 end-1] next [lrange $points 1 end] {
        set d1 [expr {[dict get $this x_v] - [dict get $this input_vth]}]
        set d2 [expr {[dict get $next x_v] - [dict get $next input_vth]}]
        if {$d1 <= 0 && $d2 > 0} {
            return [expr {[dict get $this x_v] - $d1 * ([dict get $next x_v] - [dict get $this x_v]) / ($d2 - $d1)}]
        }
    }
    sartrim::fail "slicer kit fit" "the second stage's input never reaches its threshold in the sweep"
}

# X where the second stage's input has taken charge from its side, X
# rising at a constant slope from the trip: the integral of its current
# over X is the charge times the slope.
proc sartrim::slicer::fit_fire {points trip charge slope} {
    set pairs [lmap point $points {list [dict get $point x_v] [expr {abs([dict get $point input_id])}]}]
    set target [expr {$charge * $slope}]
    set done 0.0
    set x $trip
    foreach pair $pairs {
        set next [lindex $pair 0]
        if {$next <= $x} {
            continue
        }
        set area [fit_area $pairs $x $next]
        if {$done + $area >= $target} {
            set low $x
            set high $next
            for {set i 0} {$i < 40} {incr i} {
                set middle [expr {($low + $high) / 2.0}]
                if {$done + [fit_area $pairs $x $middle] >= $target} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            return $high
        }
        set done [expr {$done + $area}]
        set x $next
    }
    sartrim::fail "slicer kit fit" "the second stage does not fire within the sweep"
}

# OPERATING POINT AND TIMING

# Figures of one condition (corner or room) at a code: the currents and
# the DAC step, the decision's phases at the overdrive, and from the
# decision to the clock's fall the tails' current and the charge that the
# detector pair's gates take
proc sartrim::slicer::operating_point {sizes fit which {code ""}} {
    variable engine_mid_code
    variable engine_overdrive_v
    variable engine_clock_hz
    if {$code eq ""} {
        set code $engine_mid_code
    }
    set points [dict get $fit points $which]
    set condition [dict get $fit $which]
    set vdd [dict get $condition vdd]
    set half [expr {$vdd / 2.0}]
    set pairFingers [dict get $sizes pair fingers]
    set tailFingers [dict get $sizes tail fingers]
    set fixed [dict get $sizes dac fixed_units]
    set first [lindex $points 0]
    set unit [expr {abs([dict get $first unit_id])}]
    set tail [expr {$tailFingers * abs([dict get $first tail_id])}]
    set gm [expr {$pairFingers * abs([dict get $first pair_gm])}]
    set pairCurrent [expr {$pairFingers * abs([dict get $first pair_id])}]

    # integration
    set into {}
    set delay {}
    set gain {}
    set cap {}
    foreach point $points {
        set x [dict get $point x_v]
        set current [expr {$tailFingers * abs([dict get $point tail_id]) + $fixed * abs([dict get $point unit_id])}]
        lappend into [list $x $current]
        lappend delay [list $x [expr {[dict get $point node_f] / $current}]]
        lappend gain [list $x [expr {$pairFingers * abs([dict get $point pair_gm]) / $current}]]
        lappend cap [list $x [dict get $point node_f]]
    }
    set trip [fit_trip $points]
    set integration [fit_area $delay 0.0 $trip]
    set integrationGain [fit_area $gain 0.0 $trip]
    set node [fit_interpolate $into $trip]
    set slope [expr {$node / [fit_interpolate $cap $trip]}]

    # The second stage fires as its input takes A and SA down to half the supply.
    set stageCap [dict get $first stage_f]
    set fire [fit_fire $points $trip [expr {$stageCap * $half}] $slope]
    set firing [expr {($fire - $trip) / $slope}]
    if {$half <= $fire} {
        sartrim::fail "slicer kit fit" "the second stage fires with X at [format %.3f $fire] V, above half the supply"
    }
    set start [expr {$engine_overdrive_v * $integrationGain}]

    # buffer, NOR and Q inverter
    set clock [expr {[dict get $first clock_f] * $half / abs([dict get $first clock_id])}]
    set pull [expr {abs([dict get $first pull_id])}]
    set push [expr {abs([dict get $first push_id])}]
    set buffer [expr {[dict get $first an_f] * $half / abs([dict get $first buffer_id])}]
    set output [expr {$buffer + [dict get $first qb_f] * $half / $pull + [dict get $first q_f] * $half / $push}]
    set decision [expr {$clock + $integration + $firing + $output}]

    # X and Y meet the tails' level and rise with them until the clock falls
    set period [expr {1.0 / $engine_clock_hz}]
    set resetLevel [dict get $first tail_v]
    set merge [expr {$clock + [fit_area $delay 0.0 $resetLevel]}]
    if {$merge >= $period / 2.0} {
        sartrim::fail "slicer kit fit" "the nodes merge after the clock falls"
    }
    set units [expr {$fixed + $code}]
    set level $resetLevel
    set charge [expr {2.0 * $tail * $merge}]
    set steps 400
    set step [expr {($period / 2.0 - $merge) / $steps}]
    for {set i 0} {$i < $steps} {incr i} {
        set current [expr {2.0 * $tailFingers * abs([fit_at $points merged_v merged_tail_id $level])}]
        set level [expr {$level + $step * ($current + $units * $unit) / [fit_at $points merged_v merged_f $level]}]
        set charge [expr {$charge + $step * $current}]
    }
    set evaluationTail [expr {$charge / ($period / 2.0)}]
    set iu [expr {abs([dict get $first iu_id])}]
    set stageSupply [expr {$stageCap * $vdd / $period}]
    set supply [expr {$tail + $evaluationTail / 2.0 + $units * $unit + $iu
        + [dict get $first clock_f] * $vdd / $period + $stageSupply}]

    # gate charge, X rising to the merge and on to the clock's fall
    set rising [lmap point $points {list [dict get $point x_v] [dict get $point gate_f]}]
    set merged [lmap point $points {list [dict get $point merged_v] [dict get $point merged_gate_f]}]
    set kick [expr {[fit_area $rising 0.0 $resetLevel] + [fit_area $merged $resetLevel $level]}]
    set pairCap [expr {$pairFingers * [fit_at $points merged_v merged_cgg $level]}]

    return [dict create iu_a $iu unit_a $unit tail_a $tail pair_a $pairCurrent gm_s $gm \
        gm_id [expr {$gm / $pairCurrent}] unit_gm_id [expr {abs([dict get $first unit_gm]) / $unit}] \
        step_v [expr {$unit / $gm}] node_f [dict get $first node_f] trip_v $trip slope_v_s $slope \
        integration_s $integration integration_gain $integrationGain into_a $node start_v $start \
        stage_f $stageCap fire_v $fire firing_s $firing clock_s $clock buffer_s $buffer output_s $output \
        decision_s $decision reset_level_v $resetLevel merge_s $merge end_level_v $level \
        evaluation_tail_a $evaluationTail stage_supply_a $stageSupply supply_a $supply kick_c $kick pair_cap_f $pairCap]
}

# MISMATCH, RANGE AND CASE 4

# Input-referred offset terms in V at an operating point. The second stage's
# inputs count as a shift of X against Y at the trip, divided by the
# integration's gain; its latch acts only after SA and SB have parted and is
# left out.
# MR shifts both DAC sides alike and the tails move no pair off balance at
# zero input.
proc sartrim::slicer::offset_terms {sizes topology point {code ""}} {
    variable engine_mid_code
    if {$code eq ""} {
        set code $engine_mid_code
    }
    set devices [dict get $topology devices]
    set pair [dict get $sizes pair]
    set dac [dict get $sizes dac]
    set latch [dict get $sizes latch]
    set pairs [expr {1e-3 * [pair_sigma_mv [avt [dict get $devices MP1A model]] [dict get $pair finger_w_um] \
        [dict get $pair l_um] [dict get $pair fingers]]}]
    set unitVt [expr {[avt [dict get $devices MUX model]] / sqrt([dict get $dac unit_w_um] * [dict get $dac unit_l_um])}]
    set units [expr {[dict get $dac fixed_units] + $code}]
    set dacTerm [expr {sqrt($units) * [dict get $point unit_gm_id] * $unitVt * [dict get $point step_v]}]
    set stageTerm [expr {sqrt(2.0) * [avt [dict get $devices MIA model]] / sqrt([dict get $latch in_w_um] * [dict get $latch in_l_um])
        / [dict get $point integration_gain]}]
    return [dict create pairs_v $pairs dac_v $dacTerm stage_v $stageTerm \
        sigma_v [expr {sqrt($pairs ** 2 + $dacTerm ** 2 + $stageTerm ** 2)}]]
}

# Offsets that some code nulls to half a step: code 0 moves the flip by
# +8 steps and code 15 by -7, so -8.5 to +7.5 steps, against the cover
proc sartrim::slicer::dac_range {sizes step sigma} {
    variable cover_sigmas
    set fixed [dict get $sizes dac fixed_units]
    set total 0
    foreach units [dict get $sizes dac bits] {
        incr total $units
    }
    set low [expr {-($fixed + 0.5) * $step}]
    set high [expr {($total - $fixed + 0.5) * $step}]
    set cover [expr {$cover_sigmas * $sigma}]
    return [dict create low_v $low high_v $high cover_v $cover \
        covered [expr {$low <= -$cover && $high >= $cover}]]
}

# Largest code offset from mid that the cover needs, within the DAC
proc sartrim::slicer::code_reach {sizes step sigma} {
    variable cover_sigmas
    foreach {name value} [list step $step sigma $sigma] {
        if {![sartrim::finite $value] || $value <= 0} {
            sartrim::fail engine "the DAC $name must be a positive number, not '$value'"
        }
    }
    set reach [expr {int(floor($cover_sigmas * $sigma / $step + 0.5))}]
    return [expr {min($reach, [dict get $sizes dac fixed_units])}]
}

# Case 4 at a corner, in mV: LSB/2 + |k - 1| c LSB + r against min(8, R50 - 8)
proc sartrim::slicer::case4 {step k reach residual reading} {
    variable detect_vth_mv
    foreach {name value} [list LSB $step k $k c $reach r $residual R50 $reading] {
        if {![sartrim::finite $value] || $value < 0} {
            sartrim::fail engine "case 4 needs $name as a number of at least 0, not '$value'"
        }
    }
    set half [expr {$step / 2.0}]
    set drift [expr {abs($k - 1.0) * $reach * $step}]
    set sum [expr {$half + $drift + $residual}]
    set bound [expr {min($detect_vth_mv, $reading - $detect_vth_mv)}]
    return [dict create half_mv $half drift_mv $drift residual_mv $residual sum_mv $sum bound_mv $bound \
        margin_mv [expr {$bound - $sum}] kept [expr {$sum <= $bound}]]
}

# Key of the least value, the earlier on a tie
proc sartrim::slicer::least {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        sartrim::fail engine "least needs key and value pairs"
    }
    set best {}
    foreach {key value} $pairs {
        if {![sartrim::finite $value]} {
            sartrim::fail engine "'$value' for '$key' is not a number"
        }
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    return [lindex $best 0]
}

# The transfer bench's 50 mV readings at each corner, from the table in
# section "Study, attempt 1" of the note "Detector transients and the
# transfer row" (doc/transfer.rst), where a corner's column reads
# "bench (engine)" in mV
proc sartrim::slicer::transfer_readings {path corners} {
    variable transfer_section
    set lines [split [sartrim::read_text $path] \n]
    set start [lsearch -exact $lines $transfer_section]
    if {$start < 0} {
        sartrim::fail $path "no section '$transfer_section'"
    }
    set table -1
    for {set i [expr {$start + 2}]} {$i < [llength $lines] - 1} {incr i} {
        if {[regexp {^-{3,}$} [lindex $lines $i+1]]} {
            break
        }
        if {[string trim [lindex $lines $i]] eq ".. list-table::"} {
            set table $i
            break
        }
    }
    if {$table < 0} {
        sartrim::fail $path "section '$transfer_section' has no table"
    }
    set rows {}
    set row {}
    foreach line [lrange $lines [expr {$table + 1}] end] {
        if {[regexp {^\S} $line]} {
            break
        }
        if {[regexp {^\s*\* - (.*)$} $line -> cell]} {
            if {[llength $row]} {
                lappend rows $row
            }
            set row [list [string trim $cell]]
        } elseif {[regexp {^\s+- (.*)$} $line -> cell] && [llength $row]} {
            lappend row [string trim $cell]
        }
    }
    if {[llength $row]} {
        lappend rows $row
    }
    set header [lindex $rows 0]
    set found [lsearch -exact -index 0 $rows "50 mV"]
    if {$found < 1} {
        sartrim::fail $path "section '$transfer_section' has no row for 50 mV"
    }
    set values [lindex $rows $found]
    set result {}
    foreach corner $corners {
        set column [lsearch -exact $header "$corner Vo (engine)"]
        if {$column < 0} {
            sartrim::fail $path "section '$transfer_section' has no column '$corner Vo (engine)'"
        }
        if {![regexp {^([-+0-9.eE]+)\s+\(([-+0-9.eE]+)\)$} [lindex $values $column] -> bench]
                || ![sartrim::finite $bench]} {
            sartrim::fail $path "the 50 mV reading at $corner is '[lindex $values $column]', not 'bench (engine)' in mV"
        }
        dict set result $corner $bench
    }
    return $result
}

# KICKBACK

# OUTP and OUTN ramp up with the detector pair's gate charge from the
# merge to the clock's fall and return within the reset. The detector's
# loop is far slower than a period, so their level at the sampling edge
# settles where the mean of exp(-ripple / n VT) over a period is one.
proc sartrim::slicer::kickback {point detector} {
    variable engine_clock_hz
    set period [expr {1.0 / $engine_clock_hz}]
    set charge [dict get $point kick_c]
    set c1 [expr {[dict get $detector c1_f] + [dict get $point pair_cap_f]}]
    set c2 [expr {[dict get $detector c2_f] + [dict get $point pair_cap_f]}]
    set kick [expr {$charge / $c1}]
    set nvt [dict get $detector nvt_v]
    set share [expr {($period / 2.0 - [dict get $point merge_s]) / $period}]
    set ramp [expr {abs($kick) < 1e-12 ? 1.0 : $nvt / $kick * (1.0 - exp(-$kick / $nvt))}]
    set shift [expr {$nvt * log(1.0 - $share + $share * $ramp)}]
    return [dict create kick_v $kick differential_v [expr {$charge / $c1 - $charge / $c2}] \
        mean_v [expr {$kick * $share / 2.0}] shift_v $shift]
}

# PREDICTIONS

proc sartrim::slicer::predict {spec topology sizes fits} {
    variable engine_mid_code
    variable engine_overdrive_v
    variable engine_clock_hz
    variable cover_sigmas
    variable transfer_note
    variable transfer_section
    set corners [dict keys [dict get $spec corners]]
    set note [file join $sartrim::root {*}$transfer_note]
    set readings [transfer_readings $note $corners]
    set delayLimit [dict get $spec rows slicer_delay max]
    set out {}
    set points {}
    set rooms {}
    dict for {name corner} [dict get $spec corners] {
        dict set points $name [operating_point $sizes [dict get $fits $name] corner]
        dict set rooms $name [operating_point $sizes [dict get $fits $name] room]
    }

    dict for {name corner} [dict get $spec corners] {
        set fit [dict get $fits $name]
        set point [dict get $points $name]
        set room [dict get $rooms $name]
        set detector [dict get $fit detector]

        # kit fit and operating point
        lappend out [sartrim::engine::row $name iu [format %.1f [expr {1e9 * [dict get $point iu_a]}]] nA "" \
            [format "drawn ibias into MR, %.1f nA at 27 C and %.2f V; a DAC unit %.1f nA" \
                [expr {1e9 * [dict get $room iu_a]}] [dict get $fit room vdd] [expr {1e9 * [dict get $point unit_a]}]]]
        lappend out [sartrim::engine::row $name pair_cm [format %.3f [dict get $fit levels corner]] V "" "the detector's zero-input OUTP, both pairs"]
        lappend out [sartrim::engine::row $name tail_current [format %.2f [expr {1e6 * [dict get $point tail_a]}]] uA "" \
            [format "each tail in reset, %.3f V on its drain" [dict get $point reset_level_v]]]
        lappend out [sartrim::engine::row $name pair_gm [format %.1f [expr {1e6 * [dict get $point gm_s]}]] uS "" \
            [format "each pair device at %.2f uA, gm/Id %.1f /V" [expr {1e6 * [dict get $point pair_a]}] [dict get $point gm_id]]]
        lappend out [sartrim::engine::row $name node_cap [format %.1f [expr {1e15 * [dict get $point node_f]}]] fF "" \
            "X or Y from reset"]
        lappend out [sartrim::engine::row $name stage_trip [format %.3f [dict get $point trip_v]] V "" \
            [format "X where the second stage's input reaches its threshold, X rising %.2f V/ns" \
                [expr {1e-9 * [dict get $point slope_v_s]}]]]
        lappend out [sartrim::engine::row $name stage_fire [format %.3f [dict get $point fire_v]] V "" \
            [format "X where the input has taken A and SA (%.1f fF) to half the supply" [expr {1e15 * [dict get $point stage_f]}]]]

        # DAC step
        set step [expr {1e3 * [dict get $point step_v]}]
        set roomStep [expr {1e3 * [dict get $room step_v]}]
        lappend out [sartrim::engine::row $name dac_step [format %.3f $step] mV "" \
            [format "unit current / gm, %.1f nA / %.1f uS" [expr {1e9 * [dict get $point unit_a]}] [expr {1e6 * [dict get $point gm_s]}]]]
        lappend out [sartrim::engine::row $name dac_step_27c [format %.3f $roomStep] mV "" \
            [format "%s at 27 C and %.2f V, where the code is found" [dict get $corner process] [dict get $fit room vdd]]]
        lappend out [sartrim::engine::row $name k [format %.3f [expr {$step / $roomStep}]] "" "" "step at the corner over its 27 C value"]

        # decision time
        set od [format %.0f [expr {1e3 * $engine_overdrive_v}]]
        lappend out [sartrim::engine::row $name "t_integration at $od mV" [format %.2f [expr {1e9 * [dict get $point integration_s]}]] ns "" \
            [format "reset to the trip, then %.1f mV on X - Y (gain %.2f)" [expr {1e3 * [dict get $point start_v]}] \
                [dict get $point integration_gain]]]
        lappend out [sartrim::engine::row $name "t_firing at $od mV" [format %.2f [expr {1e9 * [dict get $point firing_s]}]] ns "" \
            "trip to A at half the supply"]
        lappend out [sartrim::engine::row $name "t_output at $od mV" [format %.2f [expr {1e9 * ([dict get $point clock_s] + [dict get $point output_s])}]] ns "" \
            [format "clock buffer %.2f ns, buffer, NOR and Q inverter into %g fF %.2f ns" [expr {1e9 * [dict get $point clock_s]}] \
                [dict get $spec range q_load_ff] [expr {1e9 * [dict get $point output_s]}]]]
        lappend out [sartrim::engine::row $name "decision_time at $od mV" [format %.2f [expr {1e9 * [dict get $point decision_s]}]] ns \
            "at most $delayLimit" "CLK 50 % to Q 50 %, code $engine_mid_code"]

        # supply
        set clockMhz [format %g [expr {$engine_clock_hz / 1e6}]]
        lappend out [sartrim::engine::row $name "supply_current at $clockMhz MHz" [format %.2f [expr {1e6 * [dict get $point supply_a]}]] uA "" \
            [format "tails %.2f uA in reset and %.2f uA in evaluation, DAC %d units, IU, clock buffer, second stage %.2f uA" \
                [expr {2e6 * [dict get $point tail_a]}] [expr {1e6 * [dict get $point evaluation_tail_a]}] \
                [expr {[dict get $sizes dac fixed_units] + $engine_mid_code}] [expr {1e6 * [dict get $point stage_supply_a]}]]]

        # kickback
        set kick [kickback $point $detector]
        lappend out [sartrim::engine::row $name "kick_cm at $clockMhz MHz" [format %.2f [expr {1e3 * [dict get $kick kick_v]}]] mV "" \
            [format "OUTP and OUTN lifted by %.1f fC on C1 %.3f pF from the decision to the clock's fall" \
                [expr {1e15 * [dict get $point kick_c]}] [expr {1e12 * [dict get $detector c1_f]}]]]
        lappend out [sartrim::engine::row $name "kick_shift_cm at $clockMhz MHz" [format %.3f [expr {1e3 * [dict get $kick shift_v]}]] mV "" \
            [format "settled common mode at the sampling edge, mean ripple %.3f mV" [expr {1e3 * [dict get $kick mean_v]}]]]
        lappend out [sartrim::engine::row $name "kick_vo at $clockMhz MHz" [format %.3f [expr {1e3 * [dict get $kick differential_v]}]] mV "" \
            [format "differential: the same charge on C1 %.3f pF and C2 %.3f pF" [expr {1e12 * [dict get $detector c1_f]}] \
                [expr {1e12 * [dict get $detector c2_f]}]]]
    }

    # offset and range, each process at 27 C
    set sigmas {}
    set margins {}
    dict for {name corner} [dict get $spec corners] {
        set room [dict get $rooms $name]
        set terms [offset_terms $sizes $topology $room]
        dict set sigmas $name [dict get $terms sigma_v]
        lappend out [sartrim::engine::row $name offset_sigma [format %.2f [expr {1e3 * [dict get $terms sigma_v]}]] mV "" \
            [format "%s at 27 C: pairs %.2f (Pelgrom, %.1f um^2 a device), DAC units %.2f, second stage inputs %.2f mV" \
                [dict get $corner process] [expr {1e3 * [dict get $terms pairs_v]}] \
                [expr {[dict get $sizes pair fingers] * [dict get $sizes pair finger_w_um] * [dict get $sizes pair l_um]}] \
                [expr {1e3 * [dict get $terms dac_v]}] [expr {1e3 * [dict get $terms stage_v]}]]]
        set range [dac_range $sizes [dict get $room step_v] [dict get $terms sigma_v]]
        dict set margins $name [expr {min([dict get $range high_v], -[dict get $range low_v]) - [dict get $range cover_v]}]
        lappend out [sartrim::engine::row $name dac_range [format "%.2f to %.2f" [expr {1e3 * [dict get $range low_v]}] [expr {1e3 * [dict get $range high_v]}]] mV \
            [format "at least +- %.2f" [expr {1e3 * [dict get $range cover_v]}]] \
            [format "%+.1f to %+.1f steps at 27 C against +- %g sigma: %s" \
                [expr {[dict get $range low_v] / [dict get $room step_v]}] [expr {[dict get $range high_v] / [dict get $room step_v]}] $cover_sigmas \
                [expr {[dict get $range covered] ? "covered" : "NOT COVERED"}]]]
    }
    set worst [least $margins]
    lappend out [sartrim::engine::row all dac_range_margin [format %.2f [expr {1e3 * [dict get $margins $worst]}]] mV "at least 0" \
        "the nearer end's reach beyond $cover_sigmas sigma, least at $worst"]

    # case 4
    set margins {}
    dict for {name corner} [dict get $spec corners] {
        set fit [dict get $fits $name]
        set step [expr {1e3 * [dict get $rooms $name step_v]}]
        set k [expr {[dict get $points $name step_v] / [dict get $rooms $name step_v]}]
        set reach [code_reach $sizes $step [expr {1e3 * [dict get $sigmas $name]}]]
        set residual [dict get $fit detector residual_mv]
        set reading [dict get $readings $name]
        set terms [case4 $step $k $reach $residual $reading]
        dict set margins $name [dict get $terms margin_mv]
        set needed [expr {int(floor($cover_sigmas * 1e3 * [dict get $sigmas $name] / $step + 0.5))}]
        lappend out [sartrim::engine::row $name c $reach "" "" [format "steps from mid that %g sigma needs%s, %.2f mV a step at 27 C" \
            $cover_sigmas [expr {$needed > $reach ? " ($needed, past the DAC's end)" : ""}] $step]]
        lappend out [sartrim::engine::row $name r [format %.2f $residual] mV "" "ampdet engine, held_residual_bound at this corner"]
        lappend out [sartrim::engine::row $name r50 [format %.2f $reading] mV "" "transfer bench, 50 mV sine: $transfer_section of [file tail $note]"]
        lappend out [sartrim::engine::row $name case4_lsb_half [format %.3f [dict get $terms half_mv]] mV "" "LSB/2 of the 27 C trim"]
        lappend out [sartrim::engine::row $name case4_drift [format %.3f [dict get $terms drift_mv]] mV "" \
            [format "|k - 1| c LSB, k %.3f, c %d" $k $reach]]
        lappend out [sartrim::engine::row $name held_residual [format %.3f [expr {[dict get $terms half_mv] + [dict get $terms drift_mv]}]] mV "" \
            "the slicer's own, LSB/2 + |k - 1| c LSB"]
        lappend out [sartrim::engine::row $name case4_sum [format %.2f [dict get $terms sum_mv]] mV \
            [format "at most %.2f" [dict get $terms bound_mv]] \
            [format "LSB/2 + |k - 1| c LSB + r against min(8, R50 - 8): %s" [expr {[dict get $terms kept] ? "kept" : "BROKEN"}]]]
    }
    set worst [least $margins]
    lappend out [sartrim::engine::row all case4_margin [format %.2f [dict get $margins $worst]] mV "at least 0" "least at $worst"]
    return $out
}

# BENCH CIRCUIT AND BENCHES

namespace eval sartrim::slicer {
    variable edge 100e-12                ;# CLK rise and fall
    variable first_edge 1e-9
    variable max_step 20e-12             ;# decision times moved under 8 ps at half of it
    variable vo_ramp 1e-9
    variable rail 0.1                    ;# of VDD: Q nearer a rail than this is a decision
    variable offset_range 0.05           ;# V either side of zero, 11 halvings to 49 uV
    variable offset_steps 11
    variable trim_range 0.01             ;# V, the codes on either side of the flip
    variable trim_steps 9
    variable overdrive 0.01
    variable detector_cms {0.30 0.68}    ;# the detector's zero over temperature and VCM
    variable case3_margin 0.005
    variable trace_tolerance 2e-7        ;# V, ngspice echoes six digits
}

# The header carries signoff's abstol=1e-4 and reltol=1e-4, which leave
# truncation-error control blind to currents well under 0.1 mA, and the
# latch runs on microamps; the deck sets ngspice's defaults again after it.
proc sartrim::slicer::tolerances {} {
    return ".option reltol=1e-3 abstol=1e-12 vntol=1e-6\n"
}

# A table that the command names is relative to the bench's start folder.
proc sartrim::slicer::facts {{table ""}} {
    set detector [sartrim::ampdet::facts $table]
    set spec [sartrim::harness::project_spec]
    set range [sartrim::need "specification" $spec range dict]
    set topology [sartrim::topology::read [file join $sartrim::root topology slicer.tcl]]
    set design [sartrim::need "topology slicer" $topology design dict]
    return [dict create \
        detector $detector \
        table [dict get $detector table] \
        vcm [dict get $detector vcm] \
        vdd [dict get $detector vdd] \
        bits [llength [sartrim::need "topology slicer design" $design dac_bits]] \
        period [expr {1e-6 / [sartrim::need "specification range" $range clk_mhz_max positive]}] \
        load [expr {1e-15 * [sartrim::need "specification range" $range q_load_ff positive]}] \
        vth [expr {1e-3 * [lindex [sartrim::need "specification range" $range vth_mv] end]}] \
        threshold_cms [sartrim::need "specification range" $range vth_cm_v]]
}

proc sartrim::slicer::held {environment facts} {
    return [sartrim::trim::held_code [dict get $facts table] slicer [dict get $environment process] \
        [dict get $environment passives] [dict get $environment sample] [dict get $environment drawn] \
        [dict get $facts bits]]
}

# TIMING

# Rising edge N of CLK, from 1, starts at first_edge + (N - 1) T
proc sartrim::slicer::edge_start {period cycle} {
    variable first_edge
    return [expr {$first_edge + ($cycle - 1) * $period}]
}

# Q is read as the evaluation ends, one edge before CLK falls.
proc sartrim::slicer::read_time {period cycle} {
    variable edge
    return [expr {[edge_start $period $cycle] + $period / 2.0 - $edge}]
}

# Halfway through the reset, where the set-reset latch holds Q
proc sartrim::slicer::held_time {period cycle} {
    return [expr {[edge_start $period $cycle] + 0.75 * $period}]
}

# Two cycles for a decision, four for the cycle runs
proc sartrim::slicer::timing {period step} {
    variable edge
    return [dict create period $period step $step \
        read2 [held_time $period 2] stop2 [expr {[held_time $period 2] + $edge}] \
        stop4 [expr {[read_time $period 4] + $edge}]]
}

# CIRCUIT

# ibias sinks the DAC's IU and feeds ampdet's mirror, so NB carries its real
# load. OUTP and OUTN of the slicer are ideal: the common mode of each pair
# and Vo and Vth are sources that the control script alters, and Vo steps
# from vo_a to vo_b between the second and third rising edges and back
# between the third and fourth.
proc sartrim::slicer::circuit {environment vdd facts tdCode} {
    variable edge
    variable vo_ramp
    set netlist [sartrim::read_text [dict get $environment netlist]]
    set period [dict get $facts period]
    set vcm [dict get $facts vcm]
    set tdBits [dict get $facts detector bits]
    set text ".include \"[dict get $environment header]\"\n"
    append text ".include \"[dict get $environment netlist]\"\n"
    append text [tolerances]
    append text "vdd vdd 0 $vdd\nvin in 0 $vcm\nvref ref 0 $vcm\n"

    # detector and bias
    set nets {IN in REF ref NB nb IU iu VDD vdd VSS 0 OUTP det_outp OUTN det_outn}
    for {set bit 0} {$bit < $tdBits} {incr bit} {
        dict set nets "TD\[$bit\]" td$bit
        append text "vtd$bit td$bit 0 [expr {($tdCode >> $bit) & 1 ? $vdd : 0}]\n"
    }
    append text [sartrim::harness::instance bias ibias [sartrim::harness::subckt_ports $netlist ibias] $nets]
    append text [sartrim::harness::instance det ampdet [sartrim::harness::subckt_ports $netlist ampdet] $nets]

    # slicer inputs
    append text "vcm_det cm_det 0 0\nvcm_thr cm_thr 0 0\nvvo_a vo_a 0 0\nvvo_b vo_b 0 0\nvvth vth 0 0\n"
    set change [expr {[edge_start $period 2] + 0.75 * $period}]
    append text [format "vphase phase 0 pulse(0 1 %.6g %.6g %.6g %.6g %.6g)\n" $change $vo_ramp $vo_ramp \
        [expr {$period - $vo_ramp}] [expr {10 * $period}]]
    append text "bvo vo_now 0 v = v(vo_a) + (v(vo_b) - v(vo_a)) * v(phase)\n"
    append text "boutp outp 0 v = v(cm_det) + 0.5 * v(vo_now)\nboutn outn 0 v = v(cm_det) - 0.5 * v(vo_now)\n"
    append text "bthp thp 0 v = v(cm_thr) + 0.5 * v(vth)\nbthn thn 0 v = v(cm_thr) - 0.5 * v(vth)\n"
    append text [format "vclk clk 0 pulse(0 %s %.6g %.6g %.6g %.6g %.6g)\n" $vdd [edge_start $period 1] $edge $edge \
        [expr {$period / 2.0 - $edge}] $period]

    # slicer
    set nets {OUTP outp OUTN outn THP thp THN thn CLK clk IU iu VDD vdd VSS 0 Q q}
    for {set bit 0} {$bit < [dict get $facts bits]} {incr bit} {
        dict set nets "TS\[$bit\]" ts$bit
        append text "vts$bit ts$bit 0 0\n"
    }
    append text [sartrim::harness::instance slicer slicer [sartrim::harness::subckt_ports $netlist slicer] $nets]
    append text [format "cq q 0 %.6g\n" [dict get $facts load]]
    return $text
}

# CONTROL SCRIPTS

# A vector that let makes in an analysis's plot is gone once the next
# analysis makes its own plot, so the loops keep their state in the const
# plot: made there first, then written by name.
proc sartrim::slicer::state {} {
    set text "setplot const\n"
    foreach name {cm code rest found lower low high step vo flip held zero top voa vob} {
        append text "let $name = 0\n"
    }
    return $text
}

# Detector common mode at zero input, onto both pairs
proc sartrim::slicer::common_mode {} {
    set text "op\nlet const.cm = (v(det_outp) + v(det_outn)) / 2\necho point cm \$&const.cm\n"
    append text "alter vcm_det dc = \$&const.cm\nalter vcm_thr dc = \$&const.cm\n"
    return $text
}

# TS sources from the vector const.code
proc sartrim::slicer::code_setter {bits vdd} {
    set text "let const.rest = const.code\n"
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set weight [expr {1 << $bit}]
        append text "if const.rest >= $weight\nalter vts$bit dc = $vdd\nlet const.rest = const.rest - $weight\n"
        append text "else\nalter vts$bit dc = 0\nend\n"
    }
    return $text
}

# Two cycles at the same input, and Q into qread as the latch holds it after
# the second. The set-reset latch starts metastable at the operating point,
# and in a tt run at a 100 ps step the first evaluation read high 5 mV below
# the flip. Within 0.1 mV of the flip on the extracted slicer at ss, Q still
# stood at 0.33 and 1.57 V as the evaluation ended.
proc sartrim::slicer::decide {timing} {
    set step [format %.6g [dict get $timing step]]
    set text "tran $step [format %.6g [dict get $timing stop2]] 0 $step\n"
    append text "meas tran qread find v(q) at=[format %.6g [dict get $timing read2]]\n"
    return $text
}

# Bisection of the Vo at which Q flips, at the code set, into const.flip
proc sartrim::slicer::bisect_control {name low high steps timing vdd} {
    set text "let const.low = $low\nlet const.high = $high\nlet const.step = 0\n"
    append text "while const.step < $steps\n"
    append text "let const.vo = (const.low + const.high) / 2\n"
    append text "alter vvo_a dc = \$&const.vo\nalter vvo_b dc = \$&const.vo\n"
    append text [decide $timing]
    append text "echo trace $name \$&const.step \$&const.vo \$&qread\n"
    append text "if qread > [expr {$vdd / 2.0}]\nlet const.high = const.vo\nelse\nlet const.low = const.vo\nend\n"
    append text "let const.step = const.step + 1\nend\n"
    append text "let const.flip = (const.low + const.high) / 2\necho point $name \$&const.flip\n"
    return $text
}

# Successive approximation at Vo = 0 for the highest code that leaves Q
# low, then the flips of that code and the next (14 and 15 at the top), so
# that the nearer one is held rather than the floor.
proc sartrim::slicer::approximate_control {bits range steps timing vdd} {
    set text "let const.found = 0\nalter vvo_a dc = 0\nalter vvo_b dc = 0\n"
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        append text "let const.code = const.found + [expr {1 << $bit}]\n"
        append text [code_setter $bits $vdd]
        append text [decide $timing]
        append text "echo trial $bit \$&const.code \$&qread\n"
        append text "if qread < [expr {$vdd / 2.0}]\nlet const.found = const.code\nend\n"
    }
    set top [expr {(1 << $bits) - 2}]
    append text "let const.lower = const.found\nif const.lower > $top\nlet const.lower = $top\nend\n"
    append text "echo point lower_code \$&const.lower\n"
    foreach {name shift} {lower 0 upper 1} {
        append text "let const.code = const.lower + $shift\n"
        append text [code_setter $bits $vdd]
        append text [bisect_control $name -$range $range $steps $timing $vdd]
    }
    return $text
}

# Four cycles from vo_a to vo_b in the third and back in the fourth, CLK
# and Q into NAME.txt
proc sartrim::slicer::cycles_control {name low high timing} {
    set step [format %.6g [dict get $timing step]]
    set text "let const.voa = $low\nlet const.vob = $high\n"
    append text "alter vvo_a dc = \$&const.voa\nalter vvo_b dc = \$&const.vob\necho drive $name \$&const.voa \$&const.vob\n"
    append text "tran $step [format %.6g [dict get $timing stop4]] 0 $step\nwrdata $name.txt v(clk) v(q)\n"
    return $text
}

# DECKS

proc sartrim::slicer::trim_deck {environment facts tdCode} {
    variable max_step
    variable trim_range
    variable trim_steps
    set vdd [dict get $facts vdd]
    set temp $sartrim::engine::room_c
    set deck "TS search of the slicer at zero differential, $temp C, $vdd V\n"
    append deck [circuit $environment $vdd $facts $tdCode]
    set body "[state]option temp=$temp\n[common_mode]"
    append body [sartrim::harness::wave_saves {v(clk) v(q)}]
    append body [approximate_control [dict get $facts bits] $trim_range $trim_steps \
        [timing [dict get $facts period] $max_step] $vdd]
    append deck [sartrim::harness::control $body]
    return $deck
}

# Offsets at the held code and at both ends, then the cycle runs at the
# held code: decision times at each detector common mode with both pairs
# there, the last again at half the step, and case 3.
proc sartrim::slicer::decision_deck {environment facts tdCode code} {
    variable max_step
    variable offset_range
    variable offset_steps
    variable overdrive
    variable detector_cms
    variable case3_margin
    set vdd [dict get $environment vdd]
    set bits [dict get $facts bits]
    set period [dict get $facts period]
    set timing [timing $period $max_step]
    set deck "decision of the slicer with ibias and ampdet, TS $code\n"
    append deck [circuit $environment $vdd $facts $tdCode]
    set body "[state][common_mode]"
    append body [sartrim::harness::wave_saves {v(clk) v(q)}]
    foreach {name value} [list held $code zero 0 top [expr {(1 << $bits) - 1}]] {
        append body "let const.code = $value\n[code_setter $bits $vdd]"
        append body [bisect_control $name -$offset_range $offset_range $offset_steps $timing $vdd]
        append body "let const.$name = const.flip\n"
    }
    append body "let const.code = $code\n[code_setter $bits $vdd]"
    set low "const.held - $overdrive"
    set high "const.held + $overdrive"
    foreach cm $detector_cms {
        append body "alter vcm_det dc = $cm\nalter vcm_thr dc = $cm\n"
        append body [cycles_control [cycle_name $cm] $low $high $timing]
    }
    append body [cycles_control [cycle_name [lindex $detector_cms end] half] $low $high \
        [timing $period [expr {$max_step / 2.0}]]]
    set vth [dict get $facts vth]
    append body "alter vcm_det dc = \$&const.cm\nalter vvth dc = $vth\n"
    foreach cm [dict get $facts threshold_cms] {
        append body "alter vcm_thr dc = $cm\n"
        append body [cycles_control [case3_name $cm] [expr {$vth - $case3_margin}] [expr {$vth + $case3_margin}] $timing]
    }
    append deck [sartrim::harness::control $body]
    return $deck
}

proc sartrim::slicer::cycle_name {cm {suffix ""}} {
    return [string trimright "tdec_[format %03d [expr {round(100 * $cm)}]]_$suffix" _]
}

proc sartrim::slicer::case3_name {cm} {
    return "case3_[format %02d [expr {round(10 * $cm)}]]"
}

# OUTPUT

# Lines that the control scripts echo: trace NAME STEP VO Q, trial BIT CODE
# Q, point NAME VALUE and drive NAME VO_A VO_B
proc sartrim::slicer::records {output where} {
    set shapes {trace {name integer number number} trial {integer integer number}
                point {name number} drive {name number number}}
    set result [dict create trace {} trial {} point {} drive {}]
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {![dict exists $shapes $kind]} {
            continue
        }
        set shape [dict get $shapes $kind]
        if {[llength $words] != [llength $shape] + 1} {
            sartrim::fail $where "garbled line '$line'"
        }
        foreach word [lrange $words 1 end] test $shape {
            if {($test eq "integer" && ![regexp {^[0-9]+$} $word])
                    || ($test eq "number" && ![sartrim::finite $word])
                    || ($test eq "name" && ![regexp {^[a-z][a-z0-9_]*$} $word])} {
                sartrim::fail $where "garbled line '$line'"
            }
        }
        set values [lrange $words 1 end]
        switch -- $kind {
            trace {
                lassign $values name step vo q
                set steps [expr {[dict exists $result trace $name] ? [llength [dict get $result trace $name]] : 0}]
                if {$step != $steps} {
                    sartrim::fail $where "step $step of bisection $name follows $steps steps"
                }
                dict set result trace $name [list {*}[expr {$steps ? [dict get $result trace $name] : {}}] [list $vo $q]]
            }
            trial {
                dict lappend result trial $values
            }
            point - drive {
                set name [lindex $values 0]
                if {[dict exists $result $kind $name]} {
                    sartrim::fail $where "$kind $name printed twice"
                }
                dict set result $kind $name [lrange $values 1 end]
            }
        }
    }
    return $result
}

proc sartrim::slicer::record {records kind name where} {
    if {![dict exists $records $kind $name]} {
        sartrim::fail $where "ngspice printed no $kind $name"
    }
    return [dict get $records $kind $name]
}

# Error code SARTRIM WRONG, which the bench counts and reports after its
# figures
proc sartrim::slicer::wrong {where message} {
    return -code error -errorcode {SARTRIM WRONG} "$where: wrong decision: $message"
}

# 1 for Q high, 0 for Q low
proc sartrim::slicer::decision {q vdd where} {
    variable rail
    if {$q >= (1.0 - $rail) * $vdd} {
        return 1
    }
    if {$q <= $rail * $vdd} {
        return 0
    }
    sartrim::fail $where "Q is [format %.4g $q] V, between the rails: no decision"
}

# Q at a time of a cycle run, where Q between the rails is a wrong decision
proc sartrim::slicer::cycle_decision {times q vdd time where} {
    set value [sartrim::harness::interpolate $times $q $time]
    if {[catch {decision $value $vdd $where} found]} {
        wrong $where "Q is [format %.4g $value] V, between the rails"
    }
    return $found
}

# SEARCHES

# The decision command gets the step and Vo and gives 1 where Q is high.
# A flip at or past either end of the range fails.
proc sartrim::slicer::bisect {low high steps decide where} {
    set from $low
    set to $high
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$decide $step $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    if {$low == $from || $high == $to} {
        sartrim::fail $where "Q flips at or past [expr {$low == $from ? "the low" : "the high"}] end of\
            [format %.4g $from] to [format %.4g $to] V"
    }
    return [expr {($low + $high) / 2.0}]
}

# The decision command gets the bit and the trial code and gives 1 where Q
# is high. Returns the highest code that leaves Q low.
proc sartrim::slicer::approximate {bits decide} {
    set found 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$found | (1 << $bit)}]
        if {![{*}$decide $bit $trial]} {
            set found $trial
        }
    }
    return $found
}

# Code of the least |offset| of two neighbours, and its offset
proc sartrim::slicer::nearest {lower lowerOffset upperOffset} {
    if {$upperOffset >= $lowerOffset} {
        sartrim::fail trim "code [expr {$lower + 1}] flips at [format %.4g $upperOffset] V, not below code $lower at\
            [format %.4g $lowerOffset] V: a higher code must favour Q high"
    }
    if {abs($upperOffset) < abs($lowerOffset)} {
        return [list [expr {$lower + 1}] $upperOffset]
    }
    return [list $lower $lowerOffset]
}

# A recorded bisection step, where it tried the Vo that the bisection puts
proc sartrim::slicer::recorded_step {steps vdd where step vo} {
    variable trace_tolerance
    if {$step >= [llength $steps]} {
        sartrim::fail $where "ngspice printed [llength $steps] steps"
    }
    lassign [lindex $steps $step] tried q
    if {abs($tried - $vo) > $trace_tolerance} {
        sartrim::fail $where "step $step tried [format %.7g $tried] V where the bisection puts [format %.7g $vo] V"
    }
    return [decision $q $vdd "$where, step $step"]
}

proc sartrim::slicer::recorded_trial {trials vdd where bit code} {
    foreach trial $trials {
        lassign $trial printedBit printedCode q
        if {$printedBit == $bit} {
            if {$printedCode != $code} {
                sartrim::fail $where "bit $bit tried code $printedCode where the search puts $code"
            }
            return [decision $q $vdd "$where, bit $bit"]
        }
    }
    sartrim::fail $where "ngspice printed no trial of bit $bit"
}

# Flip of a recorded bisection, replayed on its decisions
proc sartrim::slicer::replayed_flip {records name low high steps vdd where} {
    set trace [record $records trace $name "$where, bisection $name"]
    if {[llength $trace] != $steps} {
        sartrim::fail $where "bisection $name has [llength $trace] steps, not $steps"
    }
    set flip [bisect $low $high $steps [list [namespace current]::recorded_step $trace $vdd "$where, bisection $name"] \
        "$where, bisection $name"]
    same_value [lindex [record $records point $name $where] 0] $flip "the flip of $name" $where
    return $flip
}

# A value that the deck computed from its own bracket
proc sartrim::slicer::same_value {printed expected what where} {
    variable trace_tolerance
    if {abs($printed - $expected) > $trace_tolerance} {
        sartrim::fail $where "$what is [format %.7g $printed] V in the deck and [format %.7g $expected] V from its decisions"
    }
}

# WAVEFORM MEASURES

# First crossing of level between from and to, rising or falling
proc sartrim::slicer::crossing {times values level rising from to} {
    set last ""
    foreach time $times value $values {
        if {$time < $from} {
            set last [list $time $value]
            continue
        }
        if {$time > $to} {
            break
        }
        if {$last ne ""} {
            lassign $last t0 v0
            if {$rising ? ($v0 < $level && $value >= $level) : ($v0 > $level && $value <= $level)} {
                return [expr {$t0 + ($time - $t0) * ($level - $v0) / ($value - $v0)}]
            }
        }
        set last [list $time $value]
    }
    return ""
}

# From the 50 % point of the CLK edge that starts the evaluation to the
# 50 % point of Q. Q holds the other rail at the edge and the new one when
# the evaluation ends, or the decision is wrong, however long it took.
proc sartrim::slicer::decision_time {times clk q vdd from read rising where} {
    set half [expr {$vdd / 2.0}]
    set edge [crossing $times $clk $half 1 $from $read]
    if {$edge eq ""} {
        sartrim::fail $where "no rising CLK edge from [format %.4g $from] to [format %.4g $read] s"
    }
    set before [cycle_decision $times $q $vdd $edge "$where, Q at the CLK edge"]
    if {$before == $rising} {
        wrong $where "Q is already [expr {$rising ? "high" : "low"}] at the CLK edge"
    }
    set after [cycle_decision $times $q $vdd $read "$where, Q as the evaluation ends"]
    if {$after != $rising} {
        wrong $where "Q stays [expr {$rising ? "low" : "high"}] to the end of the evaluation"
    }
    set change [crossing $times $q $half $rising $edge $read]
    if {$change eq ""} {
        sartrim::fail $where "Q changes rail without a 50 % crossing in the waveform"
    }
    return [expr {$change - $edge}]
}

# A four-cycle run whose vo_a leaves Q low and vo_b high: the second
# cycle's decision, then the decision times of the third (rising) and the
# fourth (falling).
proc sartrim::slicer::cycle_run {path vdd period where} {
    lassign [sartrim::harness::read_wave $path 2] times clk q
    set end [read_time $period 4]
    if {[lindex $times end] < $end} {
        sartrim::fail $where "the run ends at [lindex $times end] s, before the fourth decision at $end s"
    }
    if {[cycle_decision $times $q $vdd [read_time $period 2] "$where, cycle 2"]} {
        wrong $where "Q high in cycle 2, where it must be low"
    }
    set rise [decision_time $times $clk $q $vdd [read_time $period 2] [read_time $period 3] 1 "$where, cycle 3"]
    set fall [decision_time $times $clk $q $vdd [read_time $period 3] [read_time $period 4] 0 "$where, cycle 4"]
    return [list $rise $fall]
}

# BENCHES

# Command benches
proc sartrim::slicer::bench {name table} {
    switch -- $name {
        decision { return [decision_bench $table] }
        trim_ts  { return [trim $table] }
        default  { sartrim::fail bench "slicer has no bench '$name'" }
    }
}

# A cycle run whose drive the deck printed as the bench asked: {times
# {RISE FALL}}, or {wrong MESSAGE}
proc sartrim::slicer::checked_run {records name drive folder vdd period label where} {
    foreach value [record $records drive $name $where] expected $drive what {vo_a vo_b} {
        same_value $value $expected "$what of $name" $where
    }
    if {[catch {cycle_run [file join $folder $name.txt] $vdd $period $label} found options]} {
        if {[dict get $options -errorcode] ne {SARTRIM WRONG}} {
            return -options $options $found
        }
        return [list wrong $found]
    }
    return [list times $found]
}

# Transients that the deck ran, by its echoes
proc sartrim::slicer::transients {records} {
    set count [expr {[llength [dict get $records trial]] + [dict size [dict get $records drive]]}]
    foreach steps [dict values [dict get $records trace]] {
        incr count [llength $steps]
    }
    return $count
}

proc sartrim::slicer::timed_run {environment name deck} {
    set start [clock milliseconds]
    set output [sartrim::harness::run_deck $environment $name $deck]
    return [list $output [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# TS by successive approximation at 27 C and the nominal supply, one row
# into trim_row.csv. The detector holds its code from the table, as its own
# benches do, for its common mode.
proc sartrim::slicer::trim {{table ""}} {
    variable trim_range
    variable trim_steps
    set environment [sartrim::harness::environment]
    set facts [facts $table]
    set tdCode [sartrim::ampdet::held $environment [dict get $facts detector]]
    set bits [dict get $facts bits]
    set vdd [dict get $facts vdd]
    lassign [timed_run $environment trim_ts [trim_deck $environment $facts $tdCode]] output seconds
    set where [file join [dict get $environment dir] trim_ts.out]
    set records [records $output $where]

    set found [approximate $bits [list [namespace current]::recorded_trial [dict get $records trial] $vdd $where]]
    set lower [expr {min($found, (1 << $bits) - 2)}]
    same_value [lindex [record $records point lower_code $where] 0] $lower "the lower code" $where
    set lowerOffset [replayed_flip $records lower -$trim_range $trim_range $trim_steps $vdd $where]
    set upperOffset [replayed_flip $records upper -$trim_range $trim_range $trim_steps $vdd $where]
    lassign [nearest $lower $lowerOffset $upperOffset] code offset
    set other [expr {$code == $lower ? $upperOffset : $lowerOffset}]

    sartrim::write_text [file join [dict get $environment dir] trim_row.csv] \
        "[sartrim::trim::code_row slicer [dict get $environment process] [dict get $environment passives] \
            [dict get $environment sample] [dict get $environment drawn] $code [expr {1e3 * $offset}]]\n"
    return [dict create code $code vo_mv [expr {1e3 * $offset}] other_code [expr {$code == $lower ? $lower + 1 : $lower}] \
        other_mv [expr {1e3 * $other}] cm_v [lindex [record $records point cm $where] 0] \
        transients [transients $records] ngspice_s $seconds]
}

# Offsets, DAC step, decision times and case 3 at the corner, with the
# held codes. Wrong decisions fail the bench once every figure is printed.
proc sartrim::slicer::decision_bench {{table ""}} {
    variable offset_range
    variable offset_steps
    variable overdrive
    variable detector_cms
    variable case3_margin
    set environment [sartrim::harness::environment]
    set facts [facts $table]
    set tdCode [sartrim::ampdet::held $environment [dict get $facts detector]]
    set code [held $environment $facts]
    set bits [dict get $facts bits]
    set vdd [dict get $environment vdd]
    set period [dict get $facts period]
    set folder [dict get $environment dir]
    lassign [timed_run $environment decision [decision_deck $environment $facts $tdCode $code]] output seconds
    set where [file join $folder decision.out]
    set records [records $output $where]

    # offsets
    set offsets {}
    foreach name {held zero top} {
        dict set offsets $name [replayed_flip $records $name -$offset_range $offset_range $offset_steps $vdd $where]
    }
    set top [expr {(1 << $bits) - 1}]
    set figures [dict create code $code cm_v [lindex [record $records point cm $where] 0] \
        offset_mv [expr {1e3 * [dict get $offsets held]}] \
        offset_code0_mv [expr {1e3 * [dict get $offsets zero]}] \
        "offset_code${top}_mv" [expr {1e3 * [dict get $offsets top]}] \
        dac_step_mv [expr {1e3 * ([dict get $offsets zero] - [dict get $offsets top]) / $top}]]

    # decision times
    set wrong {}
    set drive [list [expr {[dict get $offsets held] - $overdrive}] [expr {[dict get $offsets held] + $overdrive}]]
    set times {}
    foreach name [list {*}[lmap cm $detector_cms {cycle_name $cm}] [cycle_name [lindex $detector_cms end] half]] {
        set label "$name, [format %+g [expr {-1e3 * $overdrive}]] then [format %+g [expr {1e3 * $overdrive}]] mV"
        set found [checked_run $records $name $drive $folder $vdd $period $label $where]
        if {[lindex $found 0] eq "wrong"} {
            lappend wrong [lindex $found 1]
            continue
        }
        lassign [lindex $found 1] rise fall
        set half [expr {[string match *_half $name] ? "_half" : ""}]
        set base [string range $name 0 end-[string length $half]]
        dict set figures ${base}_rise${half}_ns [expr {1e9 * $rise}]
        dict set figures ${base}_fall${half}_ns [expr {1e9 * $fall}]
        dict set times $name [list $rise $fall]
    }
    set worst {}
    foreach cm $detector_cms {
        if {[dict exists $times [cycle_name $cm]]} {
            lappend worst {*}[dict get $times [cycle_name $cm]]
        }
    }
    if {[llength $worst]} {
        dict set figures tdec_ns [expr {1e9 * [tcl::mathfunc::max {*}$worst]}]
    }
    set last [cycle_name [lindex $detector_cms end]]
    if {[dict exists $times $last] && [dict exists $times ${last}_half]} {
        set changes [lmap full [dict get $times $last] half [dict get $times ${last}_half] {expr {abs($full - $half)}}]
        dict set figures tdec_half_step_change_ps [expr {1e12 * [tcl::mathfunc::max {*}$changes]}]
    }

    # case 3
    set vth [dict get $facts vth]
    set errors 0
    foreach cm [dict get $facts threshold_cms] {
        set label "case 3, Vth [expr {1e3 * $vth}] mV at $cm V, Vo [expr {1e3 * $case3_margin}] mV below it then above"
        set found [checked_run $records [case3_name $cm] [list [expr {$vth - $case3_margin}] [expr {$vth + $case3_margin}]] \
            $folder $vdd $period $label $where]
        if {[lindex $found 0] eq "wrong"} {
            lappend wrong [lindex $found 1]
            incr errors
        }
    }
    dict set figures case3_errors $errors
    dict set figures transients [transients $records]
    dict set figures ngspice_s $seconds
    if {[llength $wrong]} {
        puts -nonewline [sartrim::harness::format_figures $figures]
        sartrim::fail bench "[llength $wrong] wrong decisions: [join $wrong {; }]"
    }
    return $figures
}
