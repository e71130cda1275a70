namespace eval ampdet {
    namespace path ::layout

    # Diode wells
    variable ptap_margin 1.5            ;# diode edge to the centre of the anode tap ring
    variable pwell_margin 3.0           ;# isolated p-well edge to the deep n-well edge
    variable ring_offset 2.2            ;# deep n-well edge to the centre of the substrate ring
    variable dnwell_space 6.5

    # MIM array
    variable capm_space 1.2
    variable bus_width 1.0
    variable strap_width 2.0
}

# MIRROR ROW

proc ampdet::mirror_sequence {mirror} {
    set counts [dict create M1 [dict get $mirror m1_fingers] M2 [dict get $mirror base_fingers]]
    set bit 0
    foreach weight [dict get $mirror bank_bits] {
        dict set counts B$bit $weight
        incr bit
    }
    return [matched_row $counts [dict get $mirror dummies]]
}

proc ampdet::mirror_devices {mirror} {
    set length [dict get $mirror l_um]
    set finger [dict get $mirror finger_w_um]
    set unit [dict get $mirror w_unit_um]
    set devices {}
    foreach name [mirror_sequence $mirror] {
        switch -glob $name {
            M1 {lappend devices [fet n $finger $length OUTP NB VSS]}
            M2 {lappend devices [fet n $finger $length OUTN NB VSS]}
            D {lappend devices [fet n $finger $length VSS VSS VSS]}
            B* {lappend devices [fet n $unit $length OUTN G[string range $name 1 end] VSS]}
        }
    }
    return $devices
}

# Trim switches and inverters
proc ampdet::switch_devices {switch bits} {
    set width [dict get $switch w_um]
    set length [dict get $switch l_um]
    set nfets [list [dict create type column net NB]]
    set pfets {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend nfets [fet n $width $length NB TD\[$bit\] G$bit] \
            [fet n $width $length G$bit TDB$bit VSS] \
            [fet n $width $length TDB$bit TD\[$bit\] VSS] \
            [dict create type column net G$bit] \
            [dict create type column net TDB$bit]
        # Inverter pfets share one n-well
        lappend pfets [fet p [dict get $switch pw_um] $length TDB$bit TD\[$bit\] VDD]
    }
    return [concat $nfets [list [dict create type well]] $pfets]
}

# MIM ARRAY

# MIM columns in common-centroid order
proc ampdet::mim_plan {mim sides x0} {
    variable capm_space
    variable bus_width
    set units [dict get $mim units]
    set rows [expr {$units % 2 ? 1 : 2}]
    set columns [centroid_sequence [dict create OUTP [expr {$units / $rows}] OUTN [expr {$units / $rows}]]]
    set slot [tcl::mathfunc::max {*}[dict values $sides]]
    set pitch [expr {$slot + $capm_space}]
    set width [expr {[llength $columns] * $pitch - $capm_space + 0.4}]
    set bottom_bus_x [expr {$x0 + $width + 0.5 + $bus_width / 2}]
    return [dict create x0 $x0 rows $rows columns $columns slot $slot pitch $pitch sides $sides \
        width $width \
        pins [list [list below OUTP [expr {$x0 + $width / 2}] m4] \
                  [list below OUTN $bottom_bus_x m4] \
                  [list below VSS [expr {$x0 + $width / 4}] m3]] \
        right [expr {$bottom_bus_x + $bus_width / 2}]]
}

proc ampdet::draw_mim {plan top bottom_y} {
    variable bus_width
    variable strap_width
    dict with plan {}
    set capm_top [expr {$top - 2.0}]
    set capm_bottom [expr {$capm_top - ($rows - 1) * $pitch - $slot}]

    # Bottom plates, one metal3 sheet on VSS
    paint_box m3 $x0 [expr {$capm_top + 0.2}] [expr {$x0 + $width}] [expr {$capm_bottom - 0.2}]

    # Units and their top plates
    set upper {}
    set lower {}
    for {set column 0} {$column < [llength $columns]} {incr column} {
        set net [lindex $columns $column]
        set side [dict get $sides $net]
        set centre_x [expr {$x0 + 0.2 + $column * $pitch + $slot / 2}]
        for {set row 0} {$row < $rows} {incr row} {
            set centre_y [expr {$capm_top - $row * $pitch - $slot / 2}]
            paint_square mimcap $centre_x $centre_y $side
            paint_square mimcc $centre_x $centre_y [expr {$side - 0.4}]
            paint_square m4 $centre_x $centre_y [expr {$side - 0.2}]
        }
        set first [expr {$capm_top - ($slot - $side) / 2 - 0.1}]
        set last [expr {$capm_bottom + ($slot - $side) / 2 + 0.1}]
        set strap_low [expr {$net eq "OUTP" ? $last : $capm_bottom - 2.0}]
        set strap_high [expr {$net eq "OUTP" ? $top : $first}]
        paint_box m4 [expr {$centre_x - $strap_width / 2}] $strap_low [expr {$centre_x + $strap_width / 2}] $strap_high
        if {$net eq "OUTP"} {
            lappend upper $centre_x
        } else {
            lappend lower $centre_x
        }
    }

    # Buses
    set upper [lsort -real $upper]
    paint_box m4 [expr {[lindex $upper 0] - $strap_width / 2}] [expr {$top - $bus_width}] \
        [expr {[lindex $upper end] + $strap_width / 2}] $top
    set riser_x [lindex [lsearch -index 1 -inline [dict get $plan pins] OUTN] 2]
    paint_box m4 [expr {[lindex [lsort -real $lower] 0] - $strap_width / 2}] [expr {$capm_bottom - 2.0}] \
        [expr {$riser_x + $bus_width / 2}] [expr {$capm_bottom - 2.0 + $bus_width}]

    # Risers to the channel
    foreach pin [dict get $plan pins] {
        lassign $pin channel net x layer
        set rail_y [dict get $bottom_y $net]
        if {$net eq "OUTN"} {
            paint_box m4 [expr {$x - $bus_width / 2}] [expr {$capm_bottom - 2.0}] [expr {$x + $bus_width / 2}] [expr {$rail_y + 0.3}]
        } elseif {$net eq "OUTP"} {
            paint_box m4 [expr {$x - $bus_width / 2}] $top [expr {$x + $bus_width / 2}] [expr {$rail_y + 0.3}]
        } else {
            paint_box m3 [expr {$x - 0.3}] [expr {$capm_top + 0.2}] [expr {$x + 0.3}] [expr {$rail_y + 0.3}]
        }
        riser_landing $layer $x $rail_y
    }
    return $capm_bottom
}

# DIODES

proc ampdet::diode_plan {diode x0} {
    variable ptap_margin
    variable pwell_margin
    variable ring_offset
    variable dnwell_space
    namespace upvar ::layout tap_ring_width tap_ring_width
    set side [dict get $diode side_um]
    set dnwell [expr {$side + 2 * ($ptap_margin + $tap_ring_width) + 2 * $pwell_margin}]
    set outer [expr {$ring_offset + $tap_ring_width / 2}]
    set width [expr {2 * ($dnwell + $outer) + $dnwell_space}]
    set wells {}
    set pins {}
    foreach cathode {OUTP OUTN} anode {IN REF} index {0 1} {
        set left [expr {$x0 + $outer + $index * ($dnwell + $dnwell_space)}]
        set centre [expr {$left + $dnwell / 2}]
        lappend wells [dict create left $left centre $centre cathode $cathode anode $anode]
        lappend pins [list below $cathode $centre m3] [list below VDD [expr {$centre + 2.0}] m3]
    }
    set middle [expr {$x0 + $width / 2}]
    lappend pins [list below VSS $middle m3]
    return [dict create x0 $x0 side $side dnwell $dnwell outer $outer width $width middle $middle \
        height [expr {$dnwell + 2 * $outer}] wells $wells pins $pins right [expr {$x0 + $width}]]
}

# Diode in its isolated p-well
proc ampdet::diode_well {plan well y0} {
    variable pwell_margin
    namespace upvar ::layout tap_ring_width tap_ring_width
    set dnwell [dict get $plan dnwell]
    set side [dict get $plan side]
    set x0 [dict get $well left]
    set x1 [expr {$x0 + $dnwell}]
    set y1 [expr {$y0 + $dnwell}]

    paint_box dnwell $x0 $y0 $x1 $y1
    paint_box nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x0 + 1.03}] [expr {$y1 + 0.4}]
    paint_box nwell [expr {$x1 - 1.03}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
    paint_box nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y0 + 1.03}]
    paint_box nwell [expr {$x0 - 0.4}] [expr {$y1 - 1.03}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
    paint_box pwell [expr {$x0 + $pwell_margin}] [expr {$y0 + $pwell_margin}] [expr {$x1 - $pwell_margin}] [expr {$y1 - $pwell_margin}]
    set ring [expr {$pwell_margin + $tap_ring_width}]
    tap_ring p [expr {$x0 + $ring}] [expr {$y0 + $ring}] [expr {$x1 - $ring}] [expr {$y1 - $ring}]

    set centre_x [dict get $well centre]
    set centre_y [expr {$y0 + $dnwell / 2}]
    paint_square ndiode $centre_x $centre_y $side
    paint_square ndic $centre_x $centre_y [expr {$side - 0.6}]
    paint_square li $centre_x $centre_y [expr {$side - 0.4}]
    paint_square mcon $centre_x $centre_y [expr {$side - 0.6}]
    paint_square m1 $centre_x $centre_y [expr {$side - 0.4}]
}

# Anode to the bottom edge
proc ampdet::diode_anode {plan well y0} {
    variable pwell_margin
    namespace upvar ::layout tap_ring_width tap_ring_width
    set x [dict get $well centre]
    set ring_y [expr {$y0 + [dict get $plan outer] + $pwell_margin + $tap_ring_width}]
    via_stack $x $ring_y 1 2
    paint_box m2 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] [expr {$ring_y + 0.3}]
    label_port [dict get $well anode] m2 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] [expr {$y0 + 0.6}]
}

# Cathode to its rail
proc ampdet::diode_cathode {plan well y0 bottom_y} {
    set x [dict get $well centre]
    set y [expr {$y0 + [dict get $plan outer] + [dict get $plan dnwell] / 2}]
    via_stack $x $y 1 3
    set rail_y [dict get $bottom_y [dict get $well cathode]]
    paint_box m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$rail_y + 0.3}]
    riser_landing m3 $x $rail_y
}

# GUARD RINGS

# N-tap rings and substrate ring
proc ampdet::guard_rings {plan y0 bottom_y} {
    namespace upvar ::layout tap_ring_width tap_ring_width
    set dnwell [dict get $plan dnwell]
    set well_y [expr {$y0 + [dict get $plan outer]}]
    foreach well [dict get $plan wells] {
        set x0 [dict get $well left]
        set x1 [expr {$x0 + $dnwell}]
        set y1 [expr {$well_y + $dnwell}]
        tap_ring n [expr {$x0 + 0.3}] [expr {$well_y + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
        ring_riser [expr {[dict get $well centre] + 2.0}] [expr {$y1 - 0.3}] [dict get $bottom_y VDD]
    }

    set half [expr {$tap_ring_width / 2}]
    set x0 [expr {[dict get $plan x0] + $half}]
    set x1 [expr {[dict get $plan right] - $half}]
    set y1 [expr {$y0 + [dict get $plan height] - $half}]
    set middle [dict get $plan middle]
    tap_ring p $x0 [expr {$y0 + $half}] $x1 $y1
    paint_box psd [expr {$middle - $half}] $y0 [expr {$middle + $half}] $y1
    paint_box psc [expr {$middle - 0.085}] [expr {$y0 + 0.85}] [expr {$middle + 0.085}] [expr {$y1 - 0.6}]
    paint_box li [expr {$middle - 0.145}] $y0 [expr {$middle + 0.145}] $y1
    paint_box mcon [expr {$middle - 0.085}] [expr {$y0 + 0.85}] [expr {$middle + 0.085}] [expr {$y1 - 0.6}]
    paint_box m1 [expr {$middle - 0.2}] $y0 [expr {$middle + 0.2}] $y1
    ring_riser $middle $y1 [dict get $bottom_y VSS]
}

# TOP

proc ampdet::draw {sizes} {
    set mirror [dict get $sizes mirror]
    set bits [llength [dict get $mirror bank_bits]]

    # Row and its neighbours
    set items [place_row [concat [list [dict create type column net VSS]] \
        [mirror_devices $mirror] [switch_devices [dict get $sizes switch] $bits]]]
    lassign [row_extent $items] row_right row_top
    set side [dict get $sizes mim side_um]
    set mim [mim_plan [dict get $sizes mim] [dict create OUTP $side OUTN $side] 0.0]
    set diodes [diode_plan [dict get $sizes diode] [expr {[dict get $mim right] + 3.0}]]
    set right [expr {max($row_right, [dict get $diodes right])}]

    # Tracks
    set pins [concat [row_pins $items] [dict get $mim pins] [dict get $diodes pins]]
    set port_sides {above NB left below OUTP left below OUTN left below VSS left below VDD right}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend port_sides above TD\[$bit\] right
    }
    set rails [route_channels $pins $port_sides 0.0 $right $row_top]
    set top_y [dict get $rails above]
    set bottom_y [dict get $rails below]

    # Row
    draw_row $items $top_y $bottom_y

    # Capacitors
    set channel_bottom [track_y below [expr {[dict get $rails below_count] - 1}] $row_top]
    set mim_bottom [expr {[draw_mim $mim [expr {$channel_bottom - 1.5}] $bottom_y] - 2.0}]

    # Diodes
    lassign [dict get $diodes wells] d1 d2
    set well_y [expr {$mim_bottom + [dict get $diodes outer]}]
    diode_well $diodes $d1 $well_y
    diode_well $diodes $d2 $well_y
    diode_anode $diodes $d1 $mim_bottom
    diode_anode $diodes $d2 $mim_bottom
    diode_cathode $diodes $d1 $mim_bottom $bottom_y
    diode_cathode $diodes $d2 $mim_bottom $bottom_y
    guard_rings $diodes $mim_bottom $bottom_y

    # Ports
    label_rail_ends $port_sides $rails 0.0 $right
}
