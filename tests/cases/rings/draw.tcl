# Planted layouts for the guard-ring check, drawn in Magic with the shared
# library and ampdet's diode procedures, one GDS a case. Each defect is
# planted on D1 unless its name says otherwise; D2 stays whole.
set root $env(SARTRIM_ROOT)
set out $env(RINGS_OUT)
source [file join $root layout library.tcl]
source [file join $root layout ampdet.tcl]
set layout::ports {{IN input signal} {REF input signal} {OUTP output signal} {OUTN output signal}
    {VDD inout power} {VSS inout ground}}
set diode {side_um 2.0}

# PAIR

# The two diodes with their rings, their rails above them, and the plan.
proc pair {{rings 1} {rail_nets {}}} {
    set plan [ampdet::diode_plan $::diode 0.0]
    set rails [rail_heights $plan]
    set right [dict get $plan right]
    dict for {net y} $rails {
        layout::paint_box m2 -0.3 [expr {$y - 0.2}] [expr {$right + 0.3}] [expr {$y + 0.2}]
        layout::label_port $net m2 -0.3 [expr {$y - 0.2}] 0.0 [expr {$y + 0.2}]
    }
    set landing [dict merge $rails $rail_nets]

    lassign [dict get $plan wells] d1 d2
    set well_y [dict get $plan outer]
    foreach well [list $d1 $d2] {
        ampdet::diode_well $plan $well $well_y
        ampdet::diode_anode $plan $well 0.0
        ampdet::diode_cathode $plan $well 0.0 $landing
    }
    if {$rings} {
        ampdet::guard_rings $plan 0.0 $landing
    }
    return $plan
}

# The n-tap ring of a well, as guard_rings draws it
proc ntap_ring {plan index} {
    set well [lindex [dict get $plan wells] $index]
    set x0 [dict get $well left]
    set y0 [dict get $plan outer]
    set size [dict get $plan dnwell]
    return [list [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x0 + $size - 0.3}] [expr {$y0 + $size - 0.3}]]
}

# The substrate ring, as guard_rings draws it
proc ptap_ring {plan} {
    set half [expr {$layout::tap_ring_width / 2}]
    return [list $half $half [expr {[dict get $plan right] - $half}] [expr {[dict get $plan height] - $half}]]
}

# Erases layers on the four sides of a ring of centre line x0 y0 x1 y1.
proc erase_ring {ring width layers} {
    lassign $ring x0 y0 x1 y1
    set half [expr {$width / 2}]
    foreach box [list [list $x0 $y0 $x1 $y0] [list $x0 $y1 $x1 $y1] [list $x0 $y0 $x0 $y1] [list $x1 $y0 $x1 $y1]] {
        lassign $box a b c d
        box values [layout::um [expr {$a - $half}]] [layout::um [expr {$b - $half}]] \
            [layout::um [expr {$c + $half}]] [layout::um [expr {$d + $half}]]
        foreach layer $layers {
            erase $layer
        }
    }
}

# Erases layers across a ring's bottom side over a stretch of a given length.
proc cut_bottom {ring width length layers} {
    lassign $ring x0 y0 x1 y1
    set middle [expr {($x0 + $x1) / 2}]
    set half [expr {$width / 2 + 0.05}]
    box values [layout::um [expr {$middle - $length / 2}]] [layout::um [expr {$y0 - $half}]] \
        [layout::um [expr {$middle + $length / 2}]] [layout::um [expr {$y0 + $half}]]
    foreach layer $layers {
        erase $layer
    }
}

# CASES

proc case_closed {} {
    pair
}

# A tap gap of 0.2 um, wider than a 0.17 um contact, with the metal left whole
proc case_gap_ntap {} {
    set plan [pair]
    cut_bottom [ntap_ring $plan 0] $layout::tap_ring_width 0.2 {nsc nsd}
}

proc case_gap_ptap {} {
    set plan [pair]
    lassign [ptap_ring $plan] x0 y0 x1 y1
    cut_bottom [list $x0 $y0 [expr {2 * [dict get [lindex [dict get $plan wells] 0] centre] - $x0}] $y1] \
        $layout::tap_ring_width 0.2 {psc psd}
}

# The tap alone: no contacts, local interconnect or metal1
proc case_no_metal {} {
    set plan [pair]
    set ring [ntap_ring $plan 0]
    erase_ring $ring 0.6 {nsc li mcon m1 via1}
    erase_ring $ring 0.5 {nsd}
    layout::paint_ring nsd {*}$ring $layout::tap_ring_width
}

# Both n-tap rings rise to the VSS rail
proc case_wrong_net {} {
    set plan [ampdet::diode_plan $::diode 0.0]
    pair 1 [dict create VDD [dict get [rail_heights $plan] VSS]]
}

proc case_missing_ntap {} {
    set plan [pair]
    erase_ring [ntap_ring $plan 0] 0.6 {nsc nsd li mcon m1 via1}
}

# A block's supply ring and substrate ring round the pair and a transistor,
# with the diodes' own rings left out
proc case_block_rings {} {
    set plan [pair 0]
    set right [dict get $plan right]
    set middle [expr {[dict get $plan height] / 2}]
    layout::paint_box ndiff [expr {$right + 2.0}] [expr {$middle - 1.0}] [expr {$right + 3.0}] [expr {$middle + 1.0}]
    layout::paint_box poly [expr {$right + 2.35}] [expr {$middle - 1.2}] [expr {$right + 2.65}] [expr {$middle + 1.2}]
    set rails [rail_heights $plan]
    outer_ring n $plan 6.0 [dict get $rails VDD] 5.0
    outer_ring p $plan 9.0 [dict get $rails VSS] 5.0
}

proc case_another_well {} {
    set plan [pair]
    erase_ring [ntap_ring $plan 0] 0.6 {nsc nsd li mcon m1 via1}
    outer_ring n $plan 6.0 [dict get [rail_heights $plan] VDD] 0.0
}

# The substrate ring's opening reaches 2.95 um from the n-well at the strap
proc case_reach_inside {} {
    strap_space 7.2
}

# and 3.05 um
proc case_reach_past {} {
    strap_space 7.4
}

proc strap_space {space} {
    set kept $ampdet::dnwell_space
    set ampdet::dnwell_space $space
    pair
    set ampdet::dnwell_space $kept
}

proc rail_heights {plan} {
    set rails {}
    set y [expr {[dict get $plan height] + 2.0}]
    foreach net {OUTP OUTN VDD VSS} {
        dict set rails $net $y
        set y [expr {$y + 0.8}]
    }
    return $rails
}

# A tap ring round the whole pair, on an n-well ring of its own for the
# n kind. It rises from its bottom side, because ring_riser reaches only
# rails above its start.
proc outer_ring {kind plan margin rail_y offset} {
    set x0 [expr {-$margin}]
    set y0 [expr {-$margin}]
    set x1 [expr {[dict get $plan right] + $margin}]
    set y1 [expr {[dict get $plan height] + $margin}]
    if {$kind eq "n"} {
        layout::paint_ring nwell $x0 $y0 $x1 $y1 1.4
    }
    layout::tap_ring $kind $x0 $y0 $x1 $y1
    layout::ring_riser [expr {$offset + ($kind eq "n" ? 1.0 : 2.0)}] $y0 $rail_y
}

# Contacts left out of the middle of D1's n-tap ring's bottom side, tap whole
proc sparse_contacts {length} {
    set plan [pair]
    set ring [ntap_ring $plan 0]
    cut_bottom $ring $layout::tap_ring_width $length {nsc}
    lassign $ring x0 y0 x1 y1
    set middle [expr {($x0 + $x1) / 2}]
    set half [expr {$layout::tap_ring_width / 2}]
    layout::paint_box nsd [expr {$middle - $length / 2 - 0.1}] [expr {$y0 - $half}] \
        [expr {$middle + $length / 2 + 0.1}] [expr {$y0 + $half}]
}

# The ring's farthest point from a contact is 1.943 um
proc case_contacts_inside {} {
    sparse_contacts 3.6
}

# and 2.043 um
proc case_contacts_past {} {
    sparse_contacts 4.0
}

# The block's rings of case_block_rings round the pair with its own rings
proc case_block_and_own {} {
    set plan [pair]
    set rails [rail_heights $plan]
    outer_ring n $plan 6.0 [dict get $rails VDD] 5.0
    outer_ring p $plan 9.0 [dict get $rails VSS] 5.0
}

# ampdet's rings with the substrate ring risen to VDD, inside the block's
# rings of case_block_and_own on their own rails
proc case_own_wrong_block_right {} {
    set plan [ampdet::diode_plan $::diode 0.0]
    set rails [rail_heights $plan]
    pair 1 [dict create VSS [dict get $rails VDD]]
    outer_ring n $plan 6.0 [dict get $rails VDD] 5.0
    outer_ring p $plan 9.0 [dict get $rails VSS] 5.0
}

# LATER CASES

# D1's n-tap ring riser left out, with a VDD text on the ring's li
proc case_text_only {} {
    set plan [pair]
    set well [lindex [dict get $plan wells] 0]
    set x [expr {[dict get $well centre] + 2.0}]
    set top [expr {[dict get $plan outer] + [dict get $plan dnwell] - 0.3}]
    box values [layout::um [expr {$x - 0.35}]] [layout::um [expr {$top - 0.35}]] \
        [layout::um [expr {$x + 0.35}]] [layout::um [expr {[dict get [rail_heights $plan] VDD] + 0.35}]]
    foreach layer {m3 via2} {
        erase $layer
    }
    lassign [ntap_ring $plan 0] x0 y0
    box values [layout::um [expr {$x0 - 0.1}]] [layout::um 8.0] [layout::um [expr {$x0 + 0.1}]] [layout::um 8.2]
    label VDD c li
}

# A PMOS beside D1 on an n-well merged into D1's guard n-well, and the
# substrate ring's left side moved out round it
proc case_pmos_on_guard_well {} {
    set plan [pair]
    set height [dict get $plan height]
    set half [expr {$layout::tap_ring_width / 2}]
    layout::tap_ring p -5.75 $half $half [expr {$height - $half}]
    box values [layout::um -0.3] [layout::um 0.75] [layout::um 0.8] [layout::um [expr {$height - 0.75}]]
    foreach layer {psd psc li mcon m1} {
        erase $layer
    }
    set left [dict get [lindex [dict get $plan wells] 0] left]
    set bottom [dict get $plan outer]
    layout::paint_box nwell -4.5 [expr {$bottom - 0.4}] [expr {$left + 0.5}] [expr {$bottom + [dict get $plan dnwell] + 0.4}]
    layout::paint_box pdiff -3.5 7.0 -1.5 9.0
    layout::paint_box poly -2.65 6.8 -2.35 9.2
}

# A second n-tap ring on D1's guard n-well, inside the first, tied to VSS
proc case_second_ntap {} {
    inner_ntap_ring [pair] VSS
}

# The same with the VSS ring outside and the VDD ring inside
proc case_second_ntap_outer {} {
    set plan [pair]
    set y1 [inner_ntap_ring $plan VDD]
    set riser [expr {[dict get [lindex [dict get $plan wells] 0] centre] + 2.0}]
    box values [layout::um [expr {$riser - 0.35}]] [layout::um [expr {$y1 - 0.65}]] \
        [layout::um [expr {$riser + 0.35}]] [layout::um [expr {[dict get [rail_heights $plan] VDD] + 0.35}]]
    foreach layer {m3 via2} {
        erase $layer
    }
    layout::ring_riser $riser [expr {$y1 - 0.3}] [dict get [rail_heights $plan] VSS]
}

# An n-well ring with its n-tap ring 1.6 um inside D1's deep n-well edge,
# rising to a rail; returns the deep n-well's top
proc inner_ntap_ring {plan net} {
    set well [lindex [dict get $plan wells] 0]
    set x0 [dict get $well left]
    set y0 [dict get $plan outer]
    set x1 [expr {$x0 + [dict get $plan dnwell]}]
    set y1 [expr {$y0 + [dict get $plan dnwell]}]
    layout::paint_ring nwell [expr {$x0 + 1.6}] [expr {$y0 + 1.6}] [expr {$x1 - 1.6}] [expr {$y1 - 1.6}] 1.4
    layout::tap_ring n [expr {$x0 + 1.6}] [expr {$y0 + 1.6}] [expr {$x1 - 1.6}] [expr {$y1 - 1.6}]
    layout::ring_riser [expr {[dict get $well centre] - 2.0}] [expr {$y1 - 1.6}] [dict get [rail_heights $plan] $net]
    return $y1
}

# DRAWING

cd $out
foreach name $env(RINGS_CASES) {
    load $name -silent
    case_$name
    save $name
    gds write [file join $out $name.gds]
    puts "RINGS CASE $name"
}
quit -noprompt
