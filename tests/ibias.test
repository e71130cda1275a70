source [file join [file dirname [file normalize [info script]]] common.tcl]
set spec [sartrim::spec::read [file join $root spec rxfe.tcl] $limits]
set ampdetTopology [sartrim::topology::read [file join $root topology ampdet.tcl]]
set ampdet [sartrim::ampdet::sizes $ampdetTopology $spec]
set topology [sartrim::topology::read [file join $root topology ibias.tcl]]
set sizes [sartrim::ibias::sizes $topology $spec $ampdet]

proc with_design {key value} {
    set copy $::topology
    dict set copy design $key $value
    return $copy
}

# Body of res_xhigh_po per um from its model card: sheet resistance over the
# effective width with the card's narrow-width term, poly CD taken as zero.
proc hand_ohm_per_um {} {
    set path [sartrim::engine::kit_file continuous parameters_res_nom.spice]
    if {![regexp -line {sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([0-9.]+)} [sartrim::read_text $path] -> sheet]} {
        error "no sheet resistance in $path"
    }
    return [expr {$sheet / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35))}]
}

test ibias-1 {MB's fingers give ampdet's I1 within 2 % at tt, at ampdet's length} -body {
    set mirror [dict get $sizes mirror]
    set i1 [dict get $sizes predicted corners tt i1_na]
    list [dict get $mirror mb_fingers] [dict get $mirror mu_fingers] [dict get $mirror l_um] \
        [expr {abs($i1 / [dict get $ampdet predicted i1_na] - 1.0) < 0.02}]
} -result {33 10 4.0 1}

test ibias-2 {the resistor's fitted um against the model card, within 3 %} -body {
    set points [sartrim::ibias::points [dict get $spec corners tt] 10.0 4.0 2.0 0.5 \
        [file join [temporaryDirectory] points]]
    set ratio [expr {[dict get $points ohm_per_um] / [hand_ohm_per_um]}]
    list [expr {abs($ratio - 1.0) < 0.03}] [format %.0f [hand_ohm_per_um]]
} -result {1 7376}

test ibias-3 {Iref of the drawn cell at tt against (VDD - VGS) / R from the model card's sheet resistance, within 2 %} -body {
    set resistor [dict get $sizes resistor]
    set total [expr {[dict get $resistor segments] * [hand_ohm_per_um] * [dict get $resistor segment_l_um]}]
    set hand [expr {1e9 * (1.8 - [dict get $sizes predicted vgs_v]) / $total}]
    set simulated [dict get $sizes predicted corners tt iref_na]
    list [expr {abs($simulated / $hand - 1.0) < 0.02}] [format %.0f $simulated]
} -result {1 1000}

test ibias-4 {the bias runs low at ss_cold and high at ff_hot} -body {
    set corners [dict get $sizes predicted corners]
    list [expr {[dict get $corners ss_cold spread] < 1.0}] [dict get $corners tt spread] \
        [expr {[dict get $corners ff_hot spread] > 1.0}]
} -result {1 1.000 1}

test ibias-5 {the segments run in series from VDD to NB with their bodies on VSS} -body {
    set instances [sartrim::ibias::instances $sizes $topology]
    set resistors [lmap i $instances {expr {[dict get $i kind] eq "resistor" ? [dict get $i pins] : [continue]}}]
    list [llength $resistors] [lindex $resistors 0] [lindex $resistors end] \
        [lsort -unique [lmap r $resistors {lindex $r 2}]] [llength $instances]
} -result {8 {VDD RS1 VSS} {RS7 NB VSS} VSS 53}

test ibias-6 {a missing or garbled design key, a wrong resistor width or no segments fail} -body {
    list [error_of {sartrim::ibias::sizes [dict remove $topology design] $spec $ampdet}] \
        [error_of {sartrim::ibias::sizes [with_design iref_ua abc] $spec $ampdet}] \
        [error_of {sartrim::ibias::sizes [with_design resistor_w_um 0.69] $spec $ampdet}] \
        [error_of {sartrim::ibias::sizes [with_design segments 0] $spec $ampdet}]
} -match glob -result {{*missing key 'design'*} {SARTRIM: topology ibias design: 'iref_ua' must be a positive number, not 'abc'} {SARTRIM: topology ibias design: the resistor is drawn as res_xhigh_po_0p35 only, not 0.69 um wide} {SARTRIM: topology ibias design: 'segments' must be at least 1}}

test ibias-7 {ampdet sizes without the mirror or I1 stop the sizing} -body {
    list [error_of {sartrim::ibias::sizes $topology $spec [dict remove $ampdet mirror]}] \
        [error_of {sartrim::ibias::sizes $topology $spec [dict set ampdet predicted i1_na -5]}]
} -result {{SARTRIM: ampdet sizes: missing key 'mirror'} {SARTRIM: ampdet sizes: 'i1_na' must be a positive number, not '-5'}}

test ibias-8 {sizes without a segment length stop the schematic} -body {
    error_of {sartrim::ibias::instances [dict set sizes resistor segment_l_um {}] $topology}
} -result {SARTRIM: sizes of ibias, resistor: 'segment_l_um' must be a positive number, not ''}

test ibias-9 {a sizing deck's output with a value missing or garbled fails} -body {
    list [error_of {sartrim::printed "v(nb) = 4.2e-01\n" {v(nb) i(vshort)} run.out}] \
        [error_of {sartrim::printed "v(nb) = nan\n" {v(nb)} run.out}]
} -result {{SARTRIM: run.out: ngspice printed 0 values of i(vshort), expected 1} {SARTRIM: run.out: v(nb) is 'nan', not a number}}

# A gate sweep with the mirror finger's share of the MB finger's current
# given as a function of the MB finger current in nA.
proc share_sweep {share} {
    set rows {}
    for {set mv 300} {$mv <= 500} {incr mv} {
        set current [expr {1e-9 * exp(($mv - 300) / 30.0)}]
        lappend rows [list [expr {$mv / 1000.0}] $current [expr {$current * [apply $share [expr {$current * 1e9}]]}]]
    }
    return $rows
}

test ibias-10 {MB's finger count settles from either side, and a sweep that swings between two counts fails} -body {
    set flat [share_sweep {{na} {return 0.2}}]
    set steep [share_sweep {{na} {expr {0.1625 + 0.005 * ($na - 37.04) / (38.46 - 37.04)}}}]
    list [sartrim::ibias::mb_fingers $flat 1e-6 50e-9 8 20] [sartrim::ibias::mb_fingers $flat 1e-6 50e-9 8 45] \
        [error_of {sartrim::ibias::mb_fingers $steep 1e-6 50e-9 8 27}] \
        [error_of {sartrim::ibias::mb_fingers $flat 1e-6 50e-9 8 2000}]
} -result {32 32 {SARTRIM: ibias sizing: MB's finger count does not settle: 27, 26, 27, 26, 27, 26, 27, 26, 27} {SARTRIM: kit fit: the mirror sweep does not reach 5e-10 A}}

test ibias-11 {a sizing deck that ngspice fails on leaves no output for the next run to read} -body {
    set folder [file join [temporaryDirectory] failed]
    set deck "a deck that names a missing model\nvd a 0 1\nxd a 0 nokit_missing_model\n.control\nop\nprint v(a)\n.endc\n.end\n"
    set first [error_of {sartrim::ibias::cached_run $folder $deck}]
    list [string match {SARTRIM: *} $first] [file exists [file join $folder run.out]] [file exists [file join $folder run.sp]]
} -result {1 0 1}

cleanupTests
