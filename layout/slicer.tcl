namespace eval slicer {
    namespace path ::layout

    variable row_gap 1.2                ;# between the outer rails of neighbouring rows
    variable riser_pitch 1.5            ;# metal3 risers between rows
    variable power_width 1.0            ;# VDD and VSS rails along the top and bottom
    variable edge 3.0                   ;# cell side to the tail row, room for the supply risers
}

# MATCHED ROWS

# Fingers in pairs that share a drain, between two single fingers of the first group:
# A BB AA .. BB A. The order reads the same both ways, so both groups share one centroid.
proc slicer::paired_sequence {first other fingers} {
    set sequence [list $first]
    for {set pair 1} {$pair < $fingers} {incr pair} {
        set name [expr {$pair % 2 ? $other : $first}]
        lappend sequence $name $name
    }
    return [lappend sequence $first]
}

# Fets turned so that neighbours share a column where they have a net in common, in one
# diffusion; elsewhere the diffusion breaks.
proc slicer::chain {fets} {
    set chained {}
    set shared ""
    foreach item $fets {
        set nets [list [dict get $item source] [dict get $item drain]]
        set next [lindex $fets [llength $chained]+1]
        set ahead [expr {$next eq "" ? {} : [list [dict get $next source] [dict get $next drain]]}]
        if {$shared in $nets} {
            set item [abut $item]
            set left $shared
            set right [lindex $nets [expr {1 - [lsearch -exact $nets $shared]}]]
        } else {
            set right [expr {[lindex $nets 0] in $ahead ? [lindex $nets 0] : [lindex $nets 1]}]
            set left [lindex $nets [expr {1 - [lsearch -exact $nets $right]}]]
        }
        dict set item source $left
        dict set item drain $right
        lappend chained $item
        set shared [expr {$right in $ahead ? $right : ""}]
    }
    return $chained
}

# Input pair in one diffusion, with its dummies. The first group's drains close the ends.
proc slicer::pair_devices {pair dummies first a_gate b_gate tail} {
    set length [dict get $pair l_um]
    set finger [dict get $pair finger_w_um]
    set fingers [dict get $pair fingers]
    set other [expr {$first eq "A" ? "B" : "A"}]
    set strip {}
    foreach name [paired_sequence $first $other $fingers] {
        switch $name {
            A {lappend strip [strap [lvt [fet p $finger $length X $a_gate $tail]]]}
            B {lappend strip [strap [lvt [fet p $finger $length Y $b_gate $tail]]]}
        }
    }
    set dummy [strap [lvt [fet p $finger $length VDD VDD VDD]]]
    set half [expr {$dummies / 2}]
    return [concat [list [dict create type well]] [lrepeat $half $dummy] [chain $strip] \
        [lrepeat [expr {$dummies - $half}] $dummy]]
}

# Both tails, common-centroid with each other
proc slicer::tail_devices {tail dummies} {
    set length [dict get $tail l_um]
    set finger [dict get $tail finger_w_um]
    set fingers [dict get $tail fingers]
    set devices [list [dict create type well]]
    foreach name [matched_row [dict create T1 $fingers T2 $fingers] $dummies] {
        switch $name {
            T1 - T2 {lappend devices [lvt [fet p $finger $length $name IU VDD]]}
            D {lappend devices [lvt [fet p $finger $length VDD VDD VDD]]}
        }
    }
    return $devices
}

# DAC units: reference, fixed side, its off units and the coded bits
proc slicer::dac_devices {dac dummies} {
    set width [dict get $dac unit_w_um]
    set length [dict get $dac unit_l_um]
    set fixed [dict get $dac fixed_units]
    set counts [dict create MR 1 MUX $fixed]
    set total 0
    set bit 0
    foreach units [dict get $dac bits] {
        dict set counts B$bit $units
        incr total $units
        incr bit
    }
    dict set counts MUXD [expr {$total - $fixed}]

    set devices [list [dict create type well]]
    foreach name [matched_row $counts $dummies] {
        switch -glob $name {
            MR {lappend devices [lvt [fet p $width $length IU IU VDD]]}
            MUX {lappend devices [lvt [fet p $width $length X IU VDD]]}
            MUXD {lappend devices [lvt [fet p $width $length X VDD VDD]]}
            B* {lappend devices [lvt [fet p $width $length Y G[string range $name 1 end] VDD]]}
            D {lappend devices [lvt [fet p $width $length VDD VDD VDD]]}
        }
    }
    return $devices
}

# LOGIC ROW

proc slicer::column {net} {
    return [dict create type column net $net]
}

# Second stage mirrored about the A and B columns. The right half's fets are
# drawn with source and drain exchanged, so that each side sees the same
# neighbours (a reset fet beside a clock line offsets the latch by mV).
proc slicer::logic_devices {latch logic bits} {
    set length [dict get $logic l_um]
    set switch [dict get $logic switch_w_um]
    set n_width [dict get $logic n_w_um]
    set p_width [dict get $logic p_w_um]
    set buffer_n [dict get $logic buffer_n_w_um]
    set buffer_p [dict get $logic buffer_p_w_um]
    set reset [dict get $latch reset_w_um]
    set input_w [dict get $latch in_w_um]
    set input_l [dict get $latch in_l_um]
    set latch_n [dict get $latch n_w_um]
    set source_precharge [dict get $latch source_precharge_w_um]

    # Code inverters and clock, nfets
    set nfets [list [column VSS]]
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend nfets [fet n $switch $length TSB$bit TS\[$bit\] VSS]
    }
    lappend nfets [fet n [dict get $logic clock_n_w_um] $length CLKB CLK VSS] [column CLKB]

    # Set-reset latch and buffer, A side
    lappend nfets [fet n $n_width $length QI QB VSS] [fet n $n_width $length QI AN VSS] [column QI] \
        [fet n $buffer_n $length AN A VSS] [column AN]

    # Second stage, mirrored
    lappend nfets [fet n $reset $length X CLKB VSS] [lvt [fet n $input_w $input_l SA X VSS]] \
        [fet n $source_precharge $length SA CLKB VDD] [fet n $latch_n $length A B SA] [column A] \
        [column B] [fet n $latch_n $length SB A B] [fet n $source_precharge $length VDD CLKB SB] \
        [lvt [fet n $input_w $input_l VSS Y SB]] [fet n $reset $length VSS CLKB Y]

    # Buffer and set-reset latch, B side, and output
    lappend nfets [column BN] [fet n $buffer_n $length VSS B BN] [column QB] \
        [fet n $n_width $length VSS BN QB] [fet n $n_width $length VSS QI QB] \
        [fet n [dict get $logic output_n_w_um] $length VSS QB Q]

    # Pfets: buffers and set-reset halves either side of the mirrored precharge and latch pfets
    set latch_w [dict get $latch p_w_um]
    set latch_l [dict get $latch p_l_um]
    set precharge [dict get $latch precharge_w_um]
    set pfets [list [fet p $buffer_p $length AN A VDD] [fet p $p_width $length N1 AN VDD] \
        [fet p $p_width $length QI QB N1] [fet p $precharge $length A CLK VDD] [fet p $latch_w $latch_l A B VDD] \
        [fet p $latch_w $latch_l VDD A B] [fet p $precharge $length VDD CLK B] \
        [fet p $p_width $length N2 QI QB] [fet p $p_width $length VDD BN N2] [fet p $buffer_p $length VDD B BN] \
        [fet p [dict get $logic output_p_w_um] $length Q QB VDD] \
        [fet p [dict get $logic clock_p_w_um] $length CLKB CLK VDD]]

    # Code switches and inverter pfets
    # MIP takes the logic nfet width, as the instance list sizes it.
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend pfets [fet p $switch $length G$bit TSB$bit IU] [fet p $switch $length G$bit TS\[$bit\] VDD] \
            [fet p $n_width $length TSB$bit TS\[$bit\] VDD] [column TSB$bit]
    }
    return [concat $nfets [list [dict create type well]] $pfets]
}

# PLACEMENT

proc slicer::snap {value} {
    namespace upvar ::layout grid grid
    return [expr {round($value / $grid) * $grid}]
}

# Centre of a row's outer fets
proc slicer::centre {items} {
    set columns {}
    foreach item $items {
        if {[dict get $item type] eq "fet"} {
            lappend columns {*}[fet_columns $item]
        }
    }
    return [expr {([lindex $columns 0] + [lindex $columns end]) / 2}]
}

# Centre of the X and Y pins of a row
proc slicer::xy_centre {items} {
    set sum 0.0
    set count 0
    foreach pin [row_pins $items] {
        lassign $pin channel net x
        if {$net in {X Y}} {
            set sum [expr {$sum + $x}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

# Drain column of the fet with these nets
proc slicer::drain_x {items drain gate} {
    foreach item $items {
        if {[dict get $item type] eq "fet" && [dict get $item drain] eq $drain && [dict get $item gate] eq $gate} {
            return [lindex [fet_columns $item] 2]
        }
    }
    error "no fet with drain $drain and gate $gate"
}

# CHANNELS

# Rails reach the risers of their net
proc slicer::riser_pins {pins risers x} {
    set extra {}
    foreach {net riser_x} $risers {
        foreach channel {above below} {
            if {[lsearch -exact -index 1 [lsearch -all -inline -index 0 $pins $channel] $net] >= 0} {
                lappend extra [list $channel $net [expr {$riser_x - $x}] m3]
            }
        }
    }
    return [concat $pins $extra]
}

# Lowest and highest rail edge of a row
proc slicer::row_span {row} {
    namespace upvar ::layout rail_width rail_width
    set top [dict get $row top]
    lassign [assign_tracks [dict get $row pins] [dict get $row sides] [dict get $row left] \
        [dict get $row right] [dict get $row fixed]] tracks above below
    set high [expr {[track_y above [expr {$above - 1}] $top] + $rail_width / 2}]
    set low [expr {[track_y below [expr {$below - 1}] $top] - $rail_width / 2}]
    return [list $low $high]
}

# RISERS

proc slicer::draw_riser {x landings} {
    set landings [lsort -real $landings]
    paint_box m3 [expr {$x - 0.3}] [expr {[lindex $landings 0] - 0.3}] \
        [expr {$x + 0.3}] [expr {[lindex $landings end] + 0.3}]
    foreach y $landings {
        riser_landing m3 $x $y
    }
}

# TOP

proc slicer::draw {sizes} {
    variable row_gap
    variable riser_pitch
    variable power_width
    variable edge
    set dummies [dict get $sizes dummies]
    set pair [dict get $sizes pair]
    set bits [llength [dict get $sizes dac bits]]

    # Rows, bottom to top: the tails at the edge, the X and Y rows together
    set rows [dict create \
        tail [place_row [tail_devices [dict get $sizes tail] $dummies]] \
        pair1 [place_row [pair_devices $pair $dummies A OUTP OUTN T1]] \
        pair2 [place_row [pair_devices $pair $dummies B THN THP T2]] \
        dac [place_row [dac_devices [dict get $sizes dac] $dummies]] \
        logic [place_row [logic_devices [dict get $sizes latch] [dict get $sizes logic] $bits]]]
    set sides [dict create logic {above CLK left below Q right} dac {} \
        pair2 {above THN left above THP right} tail {above IU left} pair1 {above OUTP left above OUTN right}]
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        dict lappend sides logic above TS\[$bit\] right
    }

    # X and Y tracks, apart from each other and from the tails
    # The inner track couples more to the row and the outer one to the substrate. X is the
    # inner track of both pair rows and Y of the DAC row, which leaves the extracted X and Y
    # equal to 0.1 fF; X inner in two of three rows left Y 2.7 fF heavier.
    set fixed [dict create logic {} tail {} \
        dac {{below VDD 0} {below IU 1} {below "" 2} {below Y 3} {below "" 4} {below X 5}} \
        pair1 {{below VDD 0} {below T1 1} {below "" 2} {below X 3} {below "" 4} {below Y 5}} \
        pair2 {{below VDD 0} {below T2 1} {below "" 2} {below X 3} {below "" 4} {below Y 5}}]

    # Axis on the tail row, matched rows centred on it
    set axis [snap [expr {$edge + [centre [dict get $rows tail]]}]]
    set width [expr {2 * $axis}]
    set offsets {}
    dict for {name items} $rows {
        set middle [expr {$name eq "logic" ? [xy_centre $items] : [centre $items]}]
        dict set offsets $name [snap [expr {$axis - $middle}]]
    }

    # Risers, X and Y mirrored
    set logic_x [dict get $offsets logic]
    set risers [list VDD [expr {$riser_pitch / 2}] VDD [expr {$width - $riser_pitch / 2}] \
        VSS [expr {1.5 * $riser_pitch}] VSS [expr {$width - 1.5 * $riser_pitch}] \
        IU $axis X [expr {$axis - 3 * $riser_pitch}] Y [expr {$axis + 3 * $riser_pitch}] \
        T1 [expr {$axis - $riser_pitch}] T2 [expr {$axis + $riser_pitch}]]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend risers G$bit [expr {$logic_x + [drain_x [dict get $rows logic] G$bit TSB$bit]}]
    }

    # Rows stacked from the VSS rail up
    set y [expr {$power_width + $row_gap}]
    set plans {}
    dict for {name items} $rows {
        set x [dict get $offsets $name]
        set row [dict create items $items x $x sides [dict get $sides $name] fixed [dict get $fixed $name] \
            top [lindex [row_extent $items] 1] left [expr {0.3 - $x}] right [expr {$width - 0.3 - $x}]]
        dict set row pins [riser_pins [row_pins $items] $risers $x]
        lassign [row_span $row] low high
        dict set row y [snap [expr {$y - $low}]]
        set y [expr {[dict get $row y] + $high + $row_gap}]
        dict set plans $name $row
    }
    set height [expr {$y + $power_width}]

    # Row drawing
    set landings [dict create VSS [expr {$power_width / 2}] VDD [expr {$height - $power_width / 2}]]
    dict for {name row} $plans {
        set items [dict get $row items]
        set left [dict get $row left]
        set right [dict get $row right]
        set row_y [dict get $row y]
        at [dict get $row x] $row_y {
            set rails [route_channels [dict get $row pins] [dict get $row sides] $left $right [dict get $row top] \
                [dict get $row fixed]]
            draw_row $items [dict get $rails above] [dict get $rails below]
            draw_lvt $items
            label_rail_ends [dict get $row sides] $rails $left $right
        }
        foreach channel {above below} {
            dict for {net rail_y} [dict get $rails $channel] {
                dict lappend landings $net [expr {$row_y + $rail_y}]
            }
        }
    }

    # Supply rails
    paint_box m2 0 0 $width $power_width
    paint_box m2 0 [expr {$height - $power_width}] $width $height
    foreach {net x} $risers {
        draw_riser $x [dict get $landings $net]
    }

    # Ports
    label_port VDD m2 0 [expr {$height - $power_width}] $width $height
    label_port VSS m2 0 0 $width $power_width
}
