namespace eval layout {
    variable grid 0.005
    variable ports {}                   ;# name, class and use, in the schematic's order
    variable origin {0.0 0.0}           ;# offset of the row being drawn, see at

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
    variable strap_height 0.6           ;# metal1 over a strapped column, above the diffusion's lower edge

    # Tap rings
    variable tap_ring_width 0.5

    # Poly resistors
    variable resistor_head 2.16         ;# contact head, licon.1c and li.5
    variable resistor_space 0.48        ;# between segments, as the kit's generator draws them
    variable resistor_trim 0.16         ;# Magic extracts l as the body plus this
}

# GEOMETRY

proc layout::um {value} {
    variable grid
    return [format %.3fum [expr {round($value / $grid) * $grid}]]
}

proc layout::paint_box {layer x0 y0 x1 y1} {
    variable origin
    lassign $origin dx dy
    box values [um [expr {min($x0, $x1) + $dx}]] [um [expr {min($y0, $y1) + $dy}]] \
        [um [expr {max($x0, $x1) + $dx}]] [um [expr {max($y0, $y1) + $dy}]]
    paint $layer
}

# Shapes and labels of the script moved by x and y, so that a row laid out at its own origin
# can sit anywhere in the cell. The offset is snapped, which keeps squares square.
proc layout::at {x y script} {
    variable origin
    variable grid
    set saved $origin
    set origin [list [expr {round($x / $grid) * $grid}] [expr {round($y / $grid) * $grid}]]
    try {
        uplevel 1 $script
    } finally {
        set origin $saved
    }
}

# The corner is snapped before the size is added, so that a square stays square on the grid
proc layout::paint_square {layer x y size} {
    variable grid
    set size [expr {round($size / $grid) * $grid}]
    set x0 [expr {round(($x - $size / 2) / $grid) * $grid}]
    set y0 [expr {round(($y - $size / 2) / $grid) * $grid}]
    paint_box $layer $x0 $y0 [expr {$x0 + $size}] [expr {$y0 + $size}]
}

# With a cut, the sides stop short of the corners, where two contact arrays would collide.
proc layout::paint_ring {layer x0 y0 x1 y1 width {cut 0}} {
    set half [expr {$width / 2.0}]
    set inset [expr {$cut ? $half + 0.3 : -$half}]
    paint_box $layer [expr {$x0 + $inset}] [expr {$y0 - $half}] [expr {$x1 - $inset}] [expr {$y0 + $half}]
    paint_box $layer [expr {$x0 + $inset}] [expr {$y1 - $half}] [expr {$x1 - $inset}] [expr {$y1 + $half}]
    paint_box $layer [expr {$x0 - $half}] [expr {$y0 + $inset}] [expr {$x0 + $half}] [expr {$y1 - $inset}]
    paint_box $layer [expr {$x1 - $half}] [expr {$y0 + $inset}] [expr {$x1 + $half}] [expr {$y1 - $inset}]
}

# Tap ring up to metal1
proc layout::tap_ring {kind x0 y0 x1 y1} {
    variable tap_ring_width
    paint_ring ${kind}sd $x0 $y0 $x1 $y1 $tap_ring_width
    paint_ring ${kind}sc $x0 $y0 $x1 $y1 0.17 1
    paint_ring li $x0 $y0 $x1 $y1 0.29
    paint_ring mcon $x0 $y0 $x1 $y1 0.17 1
    paint_ring m1 $x0 $y0 $x1 $y1 0.4
}

# Via stack between metal levels
proc layout::via_stack {x y from to} {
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
proc layout::spread {counts} {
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
proc layout::centroid_sequence {counts} {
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

# Matched groups in common-centroid order, with half the dummies at each end
proc layout::matched_row {counts dummies} {
    set left [lrepeat [expr {$dummies / 2}] D]
    set right [lrepeat [expr {$dummies - $dummies / 2}] D]
    return [concat $left [centroid_sequence $counts] $right]
}

# ROW OF DEVICES

proc layout::fet {kind width length drain gate source} {
    return [dict create type fet kind $kind width $width length $length \
        drain $drain gate $gate source $source]
}

proc layout::lvt {item} {
    dict set item vt lvt
    return $item
}

# A fet whose columns rise in local interconnect, with metal1 only at the diffusion's lower edge.
# Long columns then couple less to their neighbours, for some series resistance.
proc layout::strap {item} {
    dict set item strap 1
    return $item
}

# A fet that shares its left column with the right column of the fet before it, in one diffusion.
# The shared column carries one net, so the caller orders source and drain to match.
proc layout::abut {item} {
    dict set item abut 1
    return $item
}

# Row placement, left to right
proc layout::place_row {items} {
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
                } elseif {$previous eq "fet" && [dict exists $item abut]} {
                    set x [expr {$x - $contact_end}]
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

proc layout::fet_columns {item} {
    variable contact_end
    set x [dict get $item x]
    set length [dict get $item length]
    return [list [expr {$x + $contact_end / 2}] [expr {$x + $contact_end + $length / 2}] \
        [expr {$x + 1.5 * $contact_end + $length}]]
}

# Row pins
proc layout::row_pins {items} {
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

# Left-edge track assignment. Fixed entries {channel net track} take their track before the
# others are assigned, and an entry without a net keeps its track free.
proc layout::assign_tracks {pins ports left right {fixed {}}} {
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
    foreach entry $fixed {
        lassign $entry channel net track
        set used [dict get $ends $channel]
        while {[llength $used] <= $track} {
            lappend used -Inf
        }
        dict set ends $channel [lset used $track Inf]
        set key [list $channel $net]
        if {[dict exists $spans $key]} {
            dict set tracks $key [list $track {*}[dict get $spans $key]]
        }
    }
    foreach entry $ordered {
        set key [lindex $entry 0]
        if {[dict exists $tracks $key]} {
            continue
        }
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

proc layout::track_y {channel track top} {
    variable track_pitch
    variable tap_bottom
    if {$channel eq "above"} {
        return [expr {$top + $track_pitch + $track * $track_pitch}]
    }
    return [expr {$tap_bottom - 0.6 - $track * $track_pitch}]
}

proc layout::draw_rails {tracks top} {
    variable rail_width
    dict for {key entry} $tracks {
        lassign $entry track low high
        set y [track_y [lindex $key 0] $track $top]
        paint_box m2 [expr {$low - 0.3}] [expr {$y - $rail_width / 2}] [expr {$high + 0.3}] [expr {$y + $rail_width / 2}]
    }
}

# Rails of every channel, with the height of each net's rail
proc layout::route_channels {pins port_sides left right top {fixed {}}} {
    lassign [assign_tracks $pins $port_sides $left $right $fixed] tracks above_count below_count
    set rails [dict create above {} below {} above_count $above_count below_count $below_count]
    dict for {key entry} $tracks {
        lassign $key channel net
        dict set rails $channel $net [track_y $channel [lindex $entry 0] $top]
    }
    draw_rails $tracks $top
    return $rails
}

# Riser landing on a rail
proc layout::riser_landing {layer x y} {
    if {$layer eq "m4"} {
        via_stack $x $y 2 4
    } else {
        via_stack $x $y 2 3
    }
}

proc layout::ring_riser {x y rail_y} {
    via_stack $x $y 1 3
    paint_box m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$rail_y + 0.3}]
    riser_landing m3 $x $rail_y
}

# DEVICES

proc layout::draw_fet {item gate_y bottom_y} {
    variable contact_end
    variable endcap
    variable tap_bottom
    variable tap_top
    variable strap_height
    set kind [dict get $item kind]
    set x [dict get $item x]
    set width [dict get $item width]
    set reach [expr {[dict exists $item strap] ? min($width, $strap_height) : $width}]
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
        paint_box mcon [expr {$column - 0.085}] 0.06 [expr {$column + 0.085}] [expr {$reach - 0.06}]
        set rail_y [dict get $bottom_y $net]
        paint_box m1 [expr {$column - 0.13}] [expr {$rail_y - 0.16}] [expr {$column + 0.13}] $reach
        paint_square via1 $column $rail_y 0.26
        # only the body's own supply reaches the tap strip
        if {$net eq [dict get {n VSS p VDD} $kind]} {
            paint_box mcon [expr {$column - 0.085}] [expr {$tap_bottom + 0.165}] \
                [expr {$column + 0.085}] [expr {$tap_top - 0.165}]
        }
    }
}

proc layout::draw_column {item top_y bottom_y} {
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
proc layout::draw_taps {items} {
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

    # A row that opens with its well holds pfets only, and has no p-tap strip
    set strips {}
    if {[dict get [lindex $items 0] type] ne "well"} {
        set strips [list p $left [expr {$well eq "" ? $right : $well - 0.5}]]
    }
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

# Low-Vt gates of a drawn row, over the fets marked by lvt
proc layout::draw_lvt {items} {
    foreach item $items {
        if {[dict get $item type] ne "fet" || ![dict exists $item vt]} {
            continue
        }
        set gate [lindex [fet_columns $item] 1]
        set half [expr {[dict get $item length] / 2}]
        paint_box [dict get $item kind]fet[dict get $item vt] [expr {$gate - $half}] 0 \
            [expr {$gate + $half}] [dict get $item width]
    }
}

proc layout::draw_row {items top_y bottom_y} {
    draw_taps $items
    foreach item $items {
        switch [dict get $item type] {
            fet {draw_fet $item [dict get $top_y [dict get $item gate]] $bottom_y}
            column {draw_column $item [dict get $top_y [dict get $item net]] [dict get $bottom_y [dict get $item net]]}
        }
    }
}

proc layout::row_extent {items} {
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

# RESISTORS

# Straight segments stacked upwards from y0, joined at alternate ends into one series
proc layout::resistor_plan {resistor x0 y0} {
    variable resistor_head
    variable resistor_space
    variable resistor_trim
    set count [dict get $resistor segments]
    set width [dict get $resistor w_um]
    set length [expr {[dict get $resistor segment_l_um] - $resistor_trim + 2 * $resistor_head}]
    set pitch [expr {$width + $resistor_space}]
    set x1 [expr {$x0 + $length}]
    set left [expr {$x0 + $resistor_head / 2}]
    set right [expr {$x1 - $resistor_head / 2}]

    set segments {}
    set links {}
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$y0 + $width / 2 + $i * $pitch}]
        lappend segments $y
        if {$i > 0} {
            lappend links [list [expr {$i % 2 ? "right" : "left"}] [expr {$y - $pitch}] $y]
        }
    }
    set last_x [expr {$count % 2 ? $right : $left}]
    return [dict create x0 $x0 x1 $x1 width $width segments $segments links $links \
        first [list $left [lindex $segments 0]] last [list $last_x [lindex $segments end]]]
}

# Segments with their contact heads, and metal1 links
proc layout::draw_resistor {plan} {
    variable resistor_head
    set x0 [dict get $plan x0]
    set x1 [dict get $plan x1]
    set half [expr {[dict get $plan width] / 2}]
    set heads [list $x0 [expr {$x0 + $resistor_head}] [expr {$x1 - $resistor_head}] $x1]
    foreach y [dict get $plan segments] {
        paint_box xres [lindex $heads 1] [expr {$y - $half}] [lindex $heads 2] [expr {$y + $half}]
        foreach {low high} $heads {
            paint_box xpc $low [expr {$y - $half}] $high [expr {$y + $half}]
            paint_box mcon [expr {$low + 0.09}] [expr {$y - 0.095}] [expr {$high - 0.09}] [expr {$y + 0.095}]
            paint_box m1 [expr {$low + 0.03}] [expr {$y - 0.125}] [expr {$high - 0.03}] [expr {$y + 0.125}]
        }
    }
    foreach link [dict get $plan links] {
        lassign $link side low high
        set x [expr {$side eq "left" ? $x0 : $x1 - $resistor_head}]
        paint_box m1 [expr {$x + 0.03}] [expr {$low - 0.125}] [expr {$x + $resistor_head - 0.03}] [expr {$high + 0.125}]
    }
}

# PORTS

# Ports are numbered in the schematic's order, so that LVS and the LEF agree with it
proc layout::label_port {name layer x0 y0 x1 y1} {
    variable ports
    variable origin
    lassign $origin dx dy
    set index [lsearch -exact -index 0 $ports $name]
    if {$index < 0} {
        error "port $name is not in the schematic's port list"
    }
    lassign [lindex $ports $index] name class use
    box values [um [expr {$x0 + $dx}]] [um [expr {$y0 + $dy}]] [um [expr {$x1 + $dx}]] [um [expr {$y1 + $dy}]]
    label $name c $layer
    port make [expr {$index + 1}]
    port class $class
    port use $use
}

# Ports on the ends of their rails
proc layout::label_rail_ends {port_sides rails left right} {
    variable rail_width
    set half [expr {$rail_width / 2}]
    foreach {channel net side} $port_sides {
        set y [dict get $rails $channel $net]
        set x [expr {$side eq "left" ? $left - 0.3 : $right}]
        label_port $net m2 $x [expr {$y - $half}] [expr {$x + 0.3}] [expr {$y + $half}]
    }
}
