namespace eval ibias {
    namespace path ::layout

    variable resistor_gap 1.0           ;# NB column to the resistor's heads
}

# MIRROR ROW

proc ibias::mirror_devices {mirror} {
    set length [dict get $mirror l_um]
    set finger [dict get $mirror finger_w_um]
    set counts [dict create MB [dict get $mirror mb_fingers] MU [dict get $mirror mu_fingers]]
    set devices {}
    foreach name [matched_row $counts [dict get $mirror dummies]] {
        switch $name {
            MB {lappend devices [fet n $finger $length NB NB VSS]}
            MU {lappend devices [fet n $finger $length IU NB VSS]}
            D {lappend devices [fet n $finger $length VSS VSS VSS]}
        }
    }
    return $devices
}

# TOP

proc ibias::draw {sizes} {
    variable resistor_gap
    namespace upvar ::layout rail_width rail_width

    # Row, with MB's gates and drains joined by the NB column at its end
    set items [place_row [concat [list [dict create type column net VSS]] \
        [mirror_devices [dict get $sizes mirror]] [list [dict create type column net NB]]]]
    set row_top [lindex [row_extent $items] 1]
    set column_x [dict get [lindex $items end] x]

    # Resistor beside the row
    set resistor [resistor_plan [dict get $sizes resistor] [expr {$column_x + $resistor_gap}] 0.0]
    set right [expr {[dict get $resistor x1] + 0.3}]

    # Tracks
    set port_sides {above NB left below VSS left below IU left}
    set rails [route_channels [row_pins $items] $port_sides 0.0 $right $row_top]
    set top_rail_y [track_y above [expr {[dict get $rails above_count] - 1}] $row_top]

    # Row
    draw_row $items [dict get $rails above] [dict get $rails below]

    # Resistor, NB end to the column
    draw_resistor $resistor
    lassign [dict get $resistor first] x y
    paint_box m1 [expr {$column_x - 0.13}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]

    # VDD end along the top track to the right edge, which then encloses the resistor's implants
    set half [expr {$rail_width / 2}]
    lassign [dict get $resistor last] x y
    paint_box m1 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
    paint_square via1 $x $y 0.26
    paint_box m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$top_rail_y + $half}]
    paint_box m2 [expr {$x - 0.3}] [expr {$top_rail_y - $half}] $right [expr {$top_rail_y + $half}]

    # Ports
    label_rail_ends $port_sides $rails 0.0 $right
    label_port VDD m2 [expr {$right - 0.3}] [expr {$top_rail_y - $half}] $right [expr {$top_rail_y + $half}]
}
