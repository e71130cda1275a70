namespace eval sartrim::bias {
    variable field_v_per_um 0.0074  ;# about 1.35 V over 183 um of 0.35 um poly
    variable short_um 10.0
    variable long_um 30.0
    variable iref_tolerance 0.02
}

# Runs a deck in its own folder, or reads the output of the same deck run
# before, with the files that it writes.
proc sartrim::bias::cached_run {folder deck {written {}}} {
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

# One deck at tt and 27 C: the resistor at two lengths, then a gate sweep
# of one diode-connected MB finger beside one of ampdet's mirror fingers
# with its drain at the zero-input OUTP. Read from the devices' own
# currents.
proc sartrim::bias::points_deck {corner finger_w l_um load_w load_v} {
    variable field_v_per_um
    variable short_um
    variable long_um
    set mb @m.xmb.msky130_fd_pr__nfet_01v8\[id\]
    set load @m.xload.msky130_fd_pr__nfet_01v8\[id\]
    set deck "ibias sizing points: res_xhigh_po_0p35 at two lengths, MB finger and ampdet finger against the gate\n"
    append deck [sartrim::engine::model_header $corner]
    append deck ".temp 27\n"
    append deck "vg nb 0 0.4\n"
    append deck "xmb nb nb 0 0 sky130_fd_pr__nfet_01v8 L=$l_um W=$finger_w nf=1\n"
    append deck "vload load 0 $load_v\n"
    append deck "xload load nb 0 0 sky130_fd_pr__nfet_01v8 L=$l_um W=$load_w nf=1\n"
    foreach {name length} [list short $short_um long $long_um] {
        append deck "v$name $name 0 [format %.4f [expr {$field_v_per_um * $length}]]\n"
        append deck "x$name $name 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=$length\n"
    }
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck "op\nprint i(vshort)\nprint i(vlong)\n"
    append deck "save $mb $load\ndc vg 0.2 0.8 0.001\nwrdata gate.txt $mb $load\n.endc\n.end\n"
    return $deck
}

# The resistor's ohms per um and fixed heads, and the gate sweep as rows of
# gate voltage, MB finger current and mirror finger current, the form that
# sartrim::engine::mirror_at reads.
proc sartrim::bias::points {corner finger_w l_um load_w load_v folder} {
    variable field_v_per_um
    variable short_um
    variable long_um
    set gate [file join $folder gate.txt]
    set output [cached_run $folder [points_deck $corner $finger_w $l_um $load_w $load_v] [list $gate]]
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

# The drawn ibias at one corner: reference current, NB, the unit current
# into a drain at 0.5 V and ampdet's M1 on NB with its drain at the
# zero-input OUTP.
proc sartrim::bias::corner_deck {corner sizes load} {
    set resistor [dict get $sizes resistor]
    set mirror [dict get $sizes mirror]
    set deck "ibias at [dict get $corner process], [dict get $corner temp] C, [dict get $corner vdd] V\n"
    append deck [sartrim::engine::model_header $corner]
    append deck ".temp [dict get $corner temp]\n"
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

proc sartrim::bias::corner_figures {name corner sizes load folder} {
    set output [cached_run $folder [corner_deck $corner $sizes $load]]
    set values [sartrim::printed $output {i(vsense) v(nb) i(viu) i(vi1)} [file join $folder run.out]]
    return [dict create \
        iref_na [format %.1f [expr {1e9 * [dict get $values i(vsense)]}]] \
        nb_v [format %.4f [dict get $values v(nb)]] \
        iu_na [format %.1f [expr {-1e9 * [dict get $values i(viu)]}]] \
        i1_na [format %.1f [expr {-1e9 * [dict get $values i(vi1)]}]]]
}
