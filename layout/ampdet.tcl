namespace eval ampdet {
    variable grid 0.005
    variable ports {}                   ;# name, class and use, in the schematic's order

    # Device rows
    variable contact_end 0.29           ;# gate edge to diffusion edge over a contact column
    variable diffusion_space 0.27
    variable column_width 0.26          ;# metal1 column, as wide as via1
    variable column_space 0.3
    variable endcap 0.13
    variable tap_bottom -1.0
    variable tap_top -0.5
    variable track_pitch 0.8
    variable rail_width 0.4
    variable rail_space 1.0             ;# end to end, between rails sharing a track
    variable nwell_margin 0.4

    # Diode wells
    variable tap_ring_width 0.5
    variable ptap_margin 1.5            ;# diode edge to the centre of the anode tap ring
    variable pwell_margin 3.0           ;# isolated p-well edge to the deep n-well edge
    variable ring_offset 2.2            ;# deep n-well edge to the centre of the substrate ring
    variable dnwell_space 6.5

    # MIM array
    variable capm_space 1.2
    variable bus_width 1.0
    variable strap_width 2.0
}

# GEOMETRY

proc ampdet::um {value} {
    variable grid
    return [format %.3fum [expr {round($value / $grid) * $grid}]]
}

proc ampdet::paint_box {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# The corner is snapped before the size is added, so that a square stays square on the grid
proc ampdet::paint_square {layer x y size} {
    variable grid
    set size [expr {round($size / $grid) * $grid}]
    set x0 [expr {round(($x - $size / 2) / $grid) * $grid}]
    set y0 [expr {round(($y - $size / 2) / $grid) * $grid}]
    paint_box $layer $x0 $y0 [expr {$x0 + $size}] [expr {$y0 + $size}]
}

# With a cut, the sides stop short of the corners, where two contact arrays would collide.
proc ampdet::paint_ring {layer x0 y0 x1 y1 width {cut 0}} {
    set half [expr {$width / 2.0}]
    set inset [expr {$cut ? $half + 0.3 : -$half}]
    paint_box $layer [expr {$x0 + $inset}] [expr {$y0 - $half}] [expr {$x1 - $inset}] [expr {$y0 + $half}]
    paint_box $layer [expr {$x0 + $inset}] [expr {$y1 - $half}] [expr {$x1 - $inset}] [expr {$y1 + $half}]
    paint_box $layer [expr {$x0 - $half}] [expr {$y0 + $inset}] [expr {$x0 + $half}] [expr {$y1 - $inset}]
    paint_box $layer [expr {$x1 - $half}] [expr {$y0 + $inset}] [expr {$x1 + $half}] [expr {$y1 - $inset}]
}

# Tap ring up to metal1
proc ampdet::tap_ring {kind x0 y0 x1 y1} {
    variable tap_ring_width
    paint_ring ${kind}sd $x0 $y0 $x1 $y1 $tap_ring_width
    paint_ring ${kind}sc $x0 $y0 $x1 $y1 0.17 1
    paint_ring li $x0 $y0 $x1 $y1 0.29
    paint_ring mcon $x0 $y0 $x1 $y1 0.17 1
    paint_ring m1 $x0 $y0 $x1 $y1 0.4
}

# Via stack between metal levels
proc ampdet::via_stack {x y from to} {
    set vias {{} via1 via2 via3}
    set sizes {{} 0.26 0.28 0.32}
    for {set level $from} {$level < $to} {incr level} {
        paint_square [lindex $vias $level] $x $y [lindex $sizes $level]
    }
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        paint_square m$level $x $y 0.6
    }
}

# SEQUENCES

# Each slot goes to the group lagging furthest behind its share of the slots so far.
proc ampdet::spread {counts} {
    set total 0
    dict for {name count} $counts {
        incr total $count
    }
    set placed [dict map {name count} $counts {expr {0}}]
    set sequence {}
    for {set slot 1} {$slot <= $total} {incr slot} {
        set best ""
        set best_lag -Inf
        dict for {name count} $counts {
            if {[dict get $placed $name] >= $count} {
                continue
            }
            set lag [expr {double($count) * $slot / $total - [dict get $placed $name]}]
            if {$lag > $best_lag} {
                set best $name
                set best_lag $lag
            }
        }
        lappend sequence $best
        dict incr placed $best
    }
    return $sequence
}

# Common-centroid order
proc ampdet::centroid_sequence {counts} {
    set halves {}
    set centre {}
    dict for {name count} $counts {
        dict set halves $name [expr {$count / 2}]
        if {$count % 2} {
            lappend centre $name
        }
    }
    # Odd fingers share the centre, which is exactly symmetric only when one group is odd.
    set left [spread $halves]
    return [concat $left $centre [lreverse $left]]
}

proc ampdet::mirror_sequence {mirror} {
    set counts [dict create M1 [dict get $mirror m1_fingers] M2 [dict get $mirror base_fingers]]
    set bit 0
    foreach weight [dict get $mirror bank_bits] {
        dict set counts B$bit $weight
        incr bit
    }
    set dummies [dict get $mirror dummies]
    set left [lrepeat [expr {$dummies / 2}] D]
    set right [lrepeat [expr {$dummies - $dummies / 2}] D]
    return [concat $left [centroid_sequence $counts] $right]
}

# ROW OF DEVICES

proc ampdet::fet {kind width length drain gate source} {
    return [dict create type fet kind $kind width $width length $length \
        drain $drain gate $gate source $source]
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

# Row placement, left to right
proc ampdet::place_row {items} {
    variable contact_end
    variable diffusion_space
    variable column_width
    variable column_space
    variable nwell_margin
    set x 0.0
    set placed {}
    set previous column
    foreach item $items {
        switch [dict get $item type] {
            fet {
                if {$previous eq "column"} {
                    set x [expr {$x + $column_width / 2 + $column_space}]
                } elseif {$previous eq "fet"} {
                    set x [expr {$x + $diffusion_space}]
                }
                dict set item x $x
                set x [expr {$x + 2 * $contact_end + [dict get $item length]}]
            }
            column {
                set x [expr {$x + $column_space + $column_width / 2}]
                dict set item x $x
            }
            well {
                set x [expr {$x + ($previous eq "column" ? $column_width / 2 : 0) + 0.6}]
                dict set item x $x
                set x [expr {$x + $nwell_margin}]
            }
        }
        set previous [dict get $item type]
        lappend placed $item
    }
    return $placed
}

proc ampdet::fet_columns {item} {
    variable contact_end
    set x [dict get $item x]
    set length [dict get $item length]
    return [list [expr {$x + $contact_end / 2}] [expr {$x + $contact_end + $length / 2}] \
        [expr {$x + 1.5 * $contact_end + $length}]]
}

# Row pins
proc ampdet::row_pins {items} {
    set pins {}
    foreach item $items {
        switch [dict get $item type] {
            fet {
                lassign [fet_columns $item] source gate drain
                lappend pins [list above [dict get $item gate] $gate m1] \
                    [list below [dict get $item source] $source m1] \
                    [list below [dict get $item drain] $drain m1]
            }
            column {
                set net [dict get $item net]
                lappend pins [list above $net [dict get $item x] m1] [list below $net [dict get $item x] m1]
            }
        }
    }
    return $pins
}

# CHANNELS

# Left-edge track assignment
proc ampdet::assign_tracks {pins ports left right} {
    variable rail_space
    set spans {}
    foreach pin $pins {
        lassign $pin channel net x
        set key [list $channel $net]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] low high
            dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }
    foreach {channel net side} $ports {
        set key [list $channel $net]
        lassign [dict get $spans $key] low high
        if {$side eq "left"} {
            dict set spans $key [list $left $high]
        } else {
            dict set spans $key [list $low $right]
        }
    }

    set ordered [lsort -real -index 1 [lmap {key span} $spans {list $key [lindex $span 0]}]]
    set tracks {}
    set ends {above {} below {}}
    foreach entry $ordered {
        set key [lindex $entry 0]
        lassign [dict get $spans $key] low high
        set channel [lindex $key 0]
        set used [dict get $ends $channel]
        set track 0
        while {$track < [llength $used] && [lindex $used $track] + $rail_space > $low} {
            incr track
        }
        if {$track < [llength $used]} {
            lset used $track $high
        } else {
            lappend used $high
        }
        dict set ends $channel $used
        dict set tracks $key [list $track $low $high]
    }
    return [list $tracks [llength [dict get $ends above]] [llength [dict get $ends below]]]
}

proc ampdet::track_y {channel track top} {
    variable track_pitch
    variable tap_bottom
    if {$channel eq "above"} {
        return [expr {$top + $track_pitch + $track * $track_pitch}]
    }
    return [expr {$tap_bottom - 0.6 - $track * $track_pitch}]
}

proc ampdet::draw_rails {tracks top} {
    variable rail_width
    dict for {key entry} $tracks {
        lassign $entry track low high
        set y [track_y [lindex $key 0] $track $top]
        paint_box m2 [expr {$low - 0.3}] [expr {$y - $rail_width / 2}] [expr {$high + 0.3}] [expr {$y + $rail_width / 2}]
    }
}

# Riser landing on a rail
proc ampdet::riser_landing {layer x y} {
    if {$layer eq "m4"} {
        via_stack $x $y 2 4
    } else {
        via_stack $x $y 2 3
    }
}

# DEVICES

proc ampdet::draw_fet {item gate_y bottom_y} {
    variable contact_end
    variable endcap
    variable tap_bottom
    variable tap_top
    set kind [dict get $item kind]
    set x [dict get $item x]
    set width [dict get $item width]
    set length [dict get $item length]
    set right [expr {$x + 2 * $contact_end + $length}]
    lassign [fet_columns $item] source gate drain

    # Diffusion and gate
    paint_box ${kind}diff $x 0 $right $width
    paint_box poly [expr {$gate - $length / 2}] -$endcap [expr {$gate + $length / 2}] $gate_y

    # Gate contact on its rail
    set pad [expr {max($length, 0.33)}]
    paint_box poly [expr {$gate - $pad / 2}] [expr {$gate_y - 0.165}] [expr {$gate + $pad / 2}] [expr {$gate_y + 0.165}]
    paint_square pc $gate $gate_y 0.17
    paint_box li [expr {$gate - 0.085}] [expr {$gate_y - 0.165}] [expr {$gate + 0.085}] [expr {$gate_y + 0.165}]
    paint_square mcon $gate $gate_y 0.17
    paint_box m1 [expr {$gate - 0.13}] [expr {$gate_y - 0.16}] [expr {$gate + 0.13}] [expr {$gate_y + 0.16}]
    paint_square via1 $gate $gate_y 0.26

    # Source and drain columns
    foreach column [list $source $drain] net [list [dict get $item source] [dict get $item drain]] {
        paint_box ${kind}dc [expr {$column - 0.085}] 0.06 [expr {$column + 0.085}] [expr {$width - 0.06}]
        paint_box li [expr {$column - 0.085}] -0.02 [expr {$column + 0.085}] [expr {$width + 0.02}]
        paint_box mcon [expr {$column - 0.085}] 0.06 [expr {$column + 0.085}] [expr {$width - 0.06}]
        set rail_y [dict get $bottom_y $net]
        paint_box m1 [expr {$column - 0.13}] [expr {$rail_y - 0.16}] [expr {$column + 0.13}] $width
        paint_square via1 $column $rail_y 0.26
        if {$net in {VSS VDD}} {
            paint_box mcon [expr {$column - 0.085}] [expr {$tap_bottom + 0.165}] \
                [expr {$column + 0.085}] [expr {$tap_top - 0.165}]
        }
    }
}

proc ampdet::draw_column {item top_y bottom_y} {
    variable tap_bottom
    variable tap_top
    set x [dict get $item x]
    set net [dict get $item net]
    paint_box m1 [expr {$x - 0.13}] [expr {$bottom_y - 0.16}] [expr {$x + 0.13}] [expr {$top_y + 0.16}]
    paint_square via1 $x $top_y 0.26
    paint_square via1 $x $bottom_y 0.26
    if {$net eq "VSS"} {
        paint_box mcon [expr {$x - 0.085}] [expr {$tap_bottom + 0.165}] [expr {$x + 0.085}] [expr {$tap_top - 0.165}]
    }
}

# Tap strip under the row
proc ampdet::draw_taps {items} {
    variable tap_bottom
    variable tap_top
    variable nwell_margin
    set left 0.0
    set right 0.0
    set well ""
    set tallest 0
    foreach item $items {
        switch [dict get $item type] {
            fet {
                set right [expr {[lindex [fet_columns $item] 2] + 0.145}]
                if {[dict get $item kind] eq "p"} {
                    set tallest [expr {max($tallest, [dict get $item width])}]
                }
            }
            well {
                set well [dict get $item x]
            }
        }
    }

    set strips [list p $left [expr {$well eq "" ? $right : $well - 0.5}]]
    if {$well ne ""} {
        lappend strips n [expr {$well + 0.25}] [expr {$right + $nwell_margin - 0.25}]
        paint_box nwell $well [expr {$tap_bottom - 0.25}] [expr {$right + $nwell_margin}] [expr {$tallest + $nwell_margin}]
    }
    foreach {kind low high} $strips {
        paint_box ${kind}sd $low $tap_bottom $high $tap_top
        paint_box ${kind}sc [expr {$low + 0.2}] [expr {$tap_bottom + 0.165}] [expr {$high - 0.2}] [expr {$tap_top - 0.165}]
        paint_box li [expr {$low + 0.12}] [expr {$tap_bottom + 0.165}] [expr {$high - 0.12}] [expr {$tap_top - 0.165}]
    }
}

proc ampdet::row_extent {items} {
    variable nwell_margin
    set right 0.0
    set top 0.0
    foreach item $items {
        switch [dict get $item type] {
            fet {
                set right [expr {max($right, [lindex [fet_columns $item] 2] + 0.145)}]
                set top [expr {max($top, [dict get $item width])}]
            }
            column {
                set right [expr {max($right, [dict get $item x] + 0.13)}]
            }
        }
    }
    return [list [expr {$right + $nwell_margin}] $top]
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
    variable tap_ring_width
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
    variable tap_ring_width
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
    variable tap_ring_width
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
    variable tap_ring_width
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

proc ampdet::ring_riser {x y rail_y} {
    via_stack $x $y 1 3
    paint_box m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$rail_y + 0.3}]
    riser_landing m3 $x $rail_y
}

# PORTS

# Ports are numbered in the schematic's order, so that LVS and the LEF agree with it
proc ampdet::label_port {name layer x0 y0 x1 y1} {
    variable ports
    set index [lsearch -exact -index 0 $ports $name]
    if {$index < 0} {
        error "port $name is not in the schematic's port list"
    }
    lassign [lindex $ports $index] name class use
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make [expr {$index + 1}]
    port class $class
    port use $use
}

# TOP

proc ampdet::draw {sizes} {
    variable rail_width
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
    lassign [assign_tracks $pins $port_sides 0.0 $right] tracks above_count below_count
    set top_y {}
    set bottom_y {}
    dict for {key entry} $tracks {
        lassign $key channel net
        set y [track_y $channel [lindex $entry 0] $row_top]
        dict set [expr {$channel eq "above" ? "top_y" : "bottom_y"}] $net $y
    }
    draw_rails $tracks $row_top

    # Row
    draw_taps $items
    foreach item $items {
        switch [dict get $item type] {
            fet {draw_fet $item [dict get $top_y [dict get $item gate]] $bottom_y}
            column {draw_column $item [dict get $top_y [dict get $item net]] [dict get $bottom_y [dict get $item net]]}
        }
    }

    # Capacitors
    set channel_bottom [track_y below [expr {$below_count - 1}] $row_top]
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

    # Ports on the ends of their rails
    set half [expr {$rail_width / 2}]
    foreach {channel net side} $port_sides {
        set y [dict get [expr {$channel eq "above" ? $top_y : $bottom_y}] $net]
        set x [expr {$side eq "left" ? -0.3 : $right}]
        label_port $net m2 $x [expr {$y - $half}] [expr {$x + 0.3}] [expr {$y + $half}]
    }
}
