source [file join [file dirname [file normalize [info script]]] common.tcl]
set spec [sartrim::spec::read [file join $root spec rxfe.tcl] $limits]

# A project root of its own with topologies and cell namespaces of the
# given needs, for the registry's order.
proc registry {needs} {
    set folder [file join [temporaryDirectory] registry_[incr ::registryCount]]
    file mkdir [file join $folder topology]
    dict for {cell list} $needs {
        sartrim::write_text [file join $folder topology $cell.tcl] "cell $cell\n"
        namespace eval ::sartrim::$cell [list variable needs $list]
        if {![info exists ::sartrim::${cell}::benches]} {
            namespace eval ::sartrim::$cell {variable benches {}}
        }
    }
    return $folder
}

proc with_root {folder script} {
    set saved $sartrim::root
    set sartrim::root $folder
    set status [catch {uplevel 1 $script} result options]
    set sartrim::root $saved
    return -options $options $result
}

# REGISTRY

test cells-1 {the project's cells come each after the cells that it needs} -body {
    sartrim::cells::names
} -result {ampdet ibias slicer}

test cells-2 {needs order the cells against their names' order, in both directions} -body {
    set first [with_root [registry {ka {kc} kb {} kc {kb}}] {sartrim::cells::names}]
    set second [with_root [registry {ka {} kb {ka} kc {kb}}] {sartrim::cells::names}]
    list $first $second
} -result {{kb kc ka} {ka kb kc}}

test cells-3 {a loop of needs, a need without a topology and a topology without a cell file fail} -body {
    set loop [registry {la {lb} lb {la}}]
    set missing [registry {ma {mz}}]
    set bare [registry {na {}}]
    sartrim::write_text [file join $bare topology nz.tcl] "cell nz\n"
    list [with_root $loop {error_of {sartrim::cells::names}}] [with_root $missing {error_of {sartrim::cells::names}}] \
        [with_root $bare {error_of {sartrim::cells::names}}]
} -result {{SARTRIM: la: the cells' needs form a loop: la -> lb -> la} {SARTRIM: ma: needs cell 'mz', which has no topology} {SARTRIM: nz: topology/nz.tcl has no cell file lib/sartrim/cells/nz.tcl}}

test cells-4 {a bench name belongs to one cell, and a name of none or of two fails} -body {
    set folder [registry {pa {} pb {}}]
    namespace eval ::sartrim::pa {variable benches {one two}}
    namespace eval ::sartrim::pb {variable benches {two three}}
    with_root $folder {
        list [sartrim::cells::bench_owner one {pa pb}] [sartrim::cells::bench_owner three {pa pb}] \
            [error_of {sartrim::cells::bench_owner two {pa pb}}] [error_of {sartrim::cells::bench_owner four {pa pb}}]
    }
} -result {pa pb {SARTRIM: bench: 2 cells have a bench named 'two': pa, pb} {SARTRIM: bench: 0 cells have a bench named 'four'}}

test cells-5 {the project's benches, diode cells and trim searches} -body {
    list [lsort [sartrim::cells::bench_names]] [sartrim::cells::diode_cells] [sartrim::cells::trim_benches]
} -result {{burst decision hold transfer transfer_1g transfer_sq trim trim_ts zero} ampdet {ampdet trim slicer trim_ts}}

test cells-6 {a cell is sized only after the cells that it needs, and an unknown cell fails} -body {
    set folder [registry {ampdet {} ibias {ampdet}}]
    file copy -force [file join $root topology ibias.tcl] [file join $folder topology ibias.tcl]
    list [with_root $folder {error_of {sartrim::cells::size [file join $::root spec rxfe.tcl] ibias}}] \
        [error_of {sartrim::cells::size [file join $root spec rxfe.tcl] nokit}] \
        [error_of {sartrim::cells::size [file join $root spec rxfe.tcl] Ampdet}]
} -cleanup {
    namespace eval ::sartrim::ibias {variable needs {ampdet}}
    namespace eval ::sartrim::ampdet {variable needs {}}
} -match glob -result {{SARTRIM: */build/sizes/ampdet.tcl: ibias is sized from ampdet's sizes: run 'sartrim sizes * ampdet' first} {SARTRIM: nokit: no such cell: no topology/nokit.tcl} {SARTRIM: Ampdet: no such cell: no topology/Ampdet.tcl}}

# A topology committed before its cell file stops the registry, and no
# bench of another cell.
test cells-14 {a bare topology leaves the benches of the other cells alone} -body {
    set copy [file join [temporaryDirectory] bare]
    file mkdir $copy
    file copy -force [file join $root topology] $copy
    sartrim::write_text [file join $copy topology rxfe.tcl] "cell rxfe\n"
    with_root $copy {
        list [sartrim::cells::bench_owner zero] [lsort [sartrim::cells::bench_names]] \
            [error_of {sartrim::cells::names}]
    }
} -result {ampdet {burst decision hold transfer transfer_1g transfer_sq trim trim_ts zero} {SARTRIM: rxfe: topology/rxfe.tcl has no cell file lib/sartrim/cells/rxfe.tcl}}

# MODEL HEADER

# signoff's own headers of the trim runs, without their comment line.
proc signoff_header {run} {
    set path [file join $::root build trim runs {*}$run header.spice]
    return [join [lrange [split [sartrim::read_text $path] \n] 1 end] \n]
}

test cells-7 {the header builder gives signoff's header of a nominal run and of a sample} -body {
    set options [sartrim::harness::spice_options]
    set tt [dict get $spec corners tt]
    set ff [dict get $spec corners ff_hot]
    set seed [sartrim::harness::header_seed [file join $root build trim runs samples spec trim ff_hot_sample_2 header.spice]]
    list [expr {[sartrim::harness::model_header $tt -options "seed=1 $options" -temp 27 -vdd 1.8]
            eq [signoff_header {nominal spec trim tt}]}] \
        [expr {[sartrim::harness::model_header $ff -seed $seed -options $options -temp 85 -vdd 1.89]
            eq [signoff_header {samples spec trim ff_hot_sample_2}]}]
} -result {1 1}

test cells-8 {mismatch is on exactly when a seed is given, and a garbled option fails} -body {
    set tt [dict get $spec corners tt]
    list [regexp -line {^\.param MC_MM_SWITCH=0$} [sartrim::harness::model_header $tt]] \
        [regexp -line {^\.param MC_MM_SWITCH=1$} [sartrim::harness::model_header $tt -seed 7]] \
        [regexp -line {^\.option seed=7$} [sartrim::harness::model_header $tt -seed 7]] \
        [regexp {\.option} [sartrim::harness::model_header $tt]] \
        [error_of {sartrim::harness::model_header $tt -seed 0}] \
        [error_of {sartrim::harness::model_header $tt -sed 7}] \
        [error_of {sartrim::harness::model_header $tt -seed}] \
        [error_of {sartrim::harness::model_header {process tt res medium cap nominal}}] \
        [error_of {sartrim::harness::model_header $tt -seed 7 -options "seed=8 abstol=1e-4"}] \
        [expr {[sartrim::harness::model_header {process tt res typ cap typ}] eq [sartrim::harness::model_header $tt]}]
} -result {1 1 1 0 {SARTRIM: model header: seed '0' is not a positive whole number} {SARTRIM: model header: unknown option '-sed' (-seed, -options, -temp or -vdd)} {SARTRIM: model header: option '-seed' has no value} {SARTRIM: corner: unknown passives res 'medium', cap 'nominal'} {SARTRIM: model header: a seed is given twice, as -seed and in -options} 1}

# ANY CORNER

test cells-9 {a corner of the specification is its own only with its own values} -body {
    set ff [dict get $spec corners ff_hot]
    list [expr {[sartrim::ampdet::spec_corner $spec ff_hot [dict replace $ff temp 85.0 vdd 1.890]] ne ""}] \
        [sartrim::ampdet::spec_corner $spec ff_hot [dict replace $ff vdd 1.71]] \
        [sartrim::ampdet::spec_corner $spec ff_hot [dict replace $ff cap high]] \
        [sartrim::ampdet::spec_corner $spec ff_low_vdd $ff]
} -result {1 {} {} {}}

# One fit at tt's process and passives at 85 C, and one under the name tt
# at 85 C, which must not read tt's fit at 27 C. nVT goes with the
# absolute temperature at a nearly fixed n.
test cells-10 {the kit fit is run for a corner that the specification does not hold, in the run's folder} -body {
    set hot [dict create process tt temp 85 vdd 1.8 res nominal cap nominal]
    set folder [file join [temporaryDirectory] fit_tt_hot]
    set environment [dict merge $hot [dict create corner tt_hot dir $folder]]
    set nvt [sartrim::ampdet::expected_nvt $environment]
    set renamed [sartrim::ampdet::expected_nvt [dict merge $environment [dict create corner tt]]]
    set room [sartrim::ampdet::expected_nvt [dict merge [dict get $spec corners tt] [dict create corner tt dir $folder]]]
    set ratio [expr {$nvt / $room / ((85 + 273.15) / (27 + 273.15))}]
    puts [format "nVT %.3f mV at tt and 85 C, %.3f mV at tt, ratio against T %.4f" [expr {1e3 * $nvt}] [expr {1e3 * $room}] $ratio]
    list [file exists [file join $folder kit fit.tcl]] [expr {$renamed == $nvt}] [expr {abs($ratio - 1.0) < 0.03}]
} -result {1 1 1}

# I1 of a sign-off corner is the topology's; elsewhere the drawn ibias is
# simulated, which at ff_hot's values must give the figure that its sizing
# recorded for ff_hot.
test cells-11 {I1 at a corner outside the specification comes from ibias simulated there} -body {
    set ff [dict get $spec corners ff_hot]
    set recorded [dict get [sartrim::read_dict [file join $root build sizes ibias.tcl]] predicted corners ff_hot i1_na]
    set folder [file join [temporaryDirectory] bias]
    list [format %.1f [expr {1e9 * [sartrim::ampdet::bias_current ff_hot $ff $folder]}]] \
        [expr {abs(1e9 * [sartrim::ampdet::bias_current ff_copy $ff $folder] - $recorded) < 0.05}] \
        [file exists [file join $folder ibias_ff_copy run.out]]
} -result {77.5 1 1}

# What signoff sets for a run at tt, where it names the passives 'typ'.
proc signoff_environment {folder values} {
    file mkdir $folder
    set header [file join $folder header.spice]
    sartrim::write_text $header [sartrim::harness::model_header $values -options "seed=1"]
    sartrim::write_text [file join $folder cells.spice] "* cells\n"
    foreach {name value} [list HEADER $header NETLIST [file join $folder cells.spice] DIR $folder SEED ""] {
        set ::env(SIGNOFF_$name) $value
    }
    dict for {name value} $values {
        set ::env(SIGNOFF_[string toupper $name]) $value
    }
    return [sartrim::harness::environment]
}

test cells-12 {a run at tt as signoff names it reads tt's kit fit from build/kit} -body {
    set folder [file join [temporaryDirectory] run_tt]
    set environment [signoff_environment $folder {corner tt process tt vdd 1.8 temp 27 res typ cap typ}]
    set fit [sartrim::read_dict [file join $root build kit tt fit.tcl]]
    list [dict get $environment res] [dict get $environment passives] \
        [expr {[sartrim::ampdet::expected_nvt $environment] == [dict get $fit diode nvt_v]}] [file exists [file join $folder kit]]
} -cleanup {
    foreach name {HEADER NETLIST DIR SEED CORNER PROCESS VDD TEMP RES CAP} {
        unset -nocomplain ::env(SIGNOFF_$name)
    }
} -result {nominal nominal 1 0}

# A project copy whose build/kit holds no fit: a bench at a sign-off
# corner fits in its own folder and leaves build/kit alone.
test cells-13 {a missing or out-of-date fit under build/kit is not written by a bench} -body {
    set copy [file join [temporaryDirectory] project]
    file mkdir $copy
    foreach part {spec signoff topology} {
        file copy -force [file join $root $part] $copy
    }
    set folder [file join [temporaryDirectory] run_ff]
    set values [dict merge [dict get $spec corners ff_hot] {corner ff_hot}]
    with_root $copy {
        set nvt [sartrim::ampdet::expected_nvt [dict merge $values [dict create dir $folder]]]
    }
    set fit [sartrim::read_dict [file join $root build kit ff_hot fit.tcl]]
    list [expr {$nvt == [dict get $fit diode nvt_v]}] [file exists [file join $folder kit fit.tcl]] \
        [file exists [file join $copy build kit]]
} -result {1 1 0}

cleanupTests
