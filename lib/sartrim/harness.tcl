namespace eval sartrim::harness {
    variable env_names {HEADER NETLIST DIR CORNER PROCESS VDD TEMP RES CAP SEED}
}

# RUN ENVIRONMENT

# Signoff's settings for a bench
proc sartrim::harness::environment {} {
    variable env_names
    set result {}
    foreach name $env_names {
        if {![info exists ::env(SIGNOFF_$name)]} {
            sartrim::fail bench "SIGNOFF_$name is not set: run the bench through signoff"
        }
        dict set result [string tolower $name] $::env(SIGNOFF_$name)
    }
    foreach name {header netlist} {
        if {![file readable [dict get $result $name]]} {
            sartrim::fail bench "cannot read SIGNOFF_[string toupper $name] '[dict get $result $name]'"
        }
    }
    if {![file isdirectory [dict get $result dir]]} {
        sartrim::fail bench "SIGNOFF_DIR '[dict get $result dir]' is no folder"
    }
    foreach name {vdd temp} {
        if {![string is double -strict [dict get $result $name]]} {
            sartrim::fail bench "SIGNOFF_[string toupper $name] '[dict get $result $name]' is not a number"
        }
    }
    dict set result passives [passives [dict get $result res] [dict get $result cap]]
    foreach name {res cap} {
        dict set result $name [passive_word [dict get $result $name]]
    }
    set seed [dict get $result seed]
    set drawn [header_seed [dict get $result header]]
    if {$seed eq ""} {
        if {$drawn ne "none"} {
            sartrim::fail bench "a run without SIGNOFF_SEED has mismatch on in its header, seed $drawn"
        }
        dict set result sample nominal
    } elseif {[regexp {^[1-9][0-9]*$} $seed]} {
        if {$drawn eq "none"} {
            sartrim::fail bench "SIGNOFF_SEED is $seed, but the header leaves mismatch off"
        }
        dict set result sample $seed
    } else {
        sartrim::fail bench "SIGNOFF_SEED '$seed' is not a sample number"
    }
    dict set result drawn $drawn
    return $result
}

# One word for a corner's resistors and capacitors, which move together on sky130
proc sartrim::harness::passives {res cap} {
    set words [list [passive_word $res] [passive_word $cap]]
    if {"" in $words} {
        sartrim::fail bench "unknown passives res '$res', cap '$cap'"
    }
    if {[lindex $words 0] ne [lindex $words 1]} {
        sartrim::fail bench "res '$res' and cap '$cap' differ; the trim table keys one passives word"
    }
    return [lindex $words 0]
}

# nominal, high, low or empty. signoff names tt's passives 'typ'.
proc sartrim::harness::passive_word {word} {
    set words {typ nominal typical nominal nominal nominal high high low low}
    return [expr {[dict exists $words $word] ? [dict get $words $word] : ""}]
}

# Seed of the last '.option ... seed=N' when the last MC_MM_SWITCH is 1,
# none when it is 0 or absent
proc sartrim::harness::header_seed {path} {
    set text [sartrim::read_text $path]
    set switch 0
    set seed ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.param\s+mc_mm_switch\s*=\s*(\S+)$} $line -> value]} {
            if {$value ni {0 1}} {
                sartrim::fail $path "MC_MM_SWITCH is '$value', not 0 or 1"
            }
            set switch $value
        } elseif {[regexp -nocase {^\.options?\s} $line]
                && [regexp -nocase {(?:^|\s)seed\s*=\s*(\S+)} $line -> value]} {
            if {![regexp {^[1-9][0-9]*$} $value]} {
                sartrim::fail $path "seed '$value' is not a positive whole number"
            }
            set seed $value
        }
    }
    if {!$switch} {
        return none
    }
    if {$seed eq ""} {
        sartrim::fail $path "mismatch is on (MC_MM_SWITCH=1) but no .option sets its seed"
    }
    return $seed
}

# Run parameter from the row's 'at' list
proc sartrim::harness::parameter {name} {
    set variable SIGNOFF_[string toupper $name]
    if {![info exists ::env($variable)]} {
        sartrim::fail bench "$variable is not set: run the bench through signoff, whose row sets it"
    }
    set value $::env($variable)
    if {![sartrim::finite $value] || $value <= 0} {
        sartrim::fail bench "$variable '$value' is not a positive number"
    }
    return $value
}

proc sartrim::harness::nominal_only {environment bench} {
    if {[dict get $environment sample] ne "nominal"} {
        sartrim::fail bench "the $bench bench runs without mismatch, and this run draws sample [dict get $environment sample]"
    }
}

# Specification with signoff's limits
proc sartrim::harness::project_spec {} {
    set root $sartrim::root
    return [sartrim::spec::read [file join $root spec rxfe.tcl] [file join $root signoff rxfe.limits.toml]]
}

# Signoff's [spice] options
proc sartrim::harness::spice_options {} {
    set config [sartrim::toml::read [file join $sartrim::root signoff rxfe.toml]]
    if {![dict exists $config spice options]} {
        sartrim::fail "signoff/rxfe.toml" "no options in \[spice\]"
    }
    return [dict get $config spice options]
}

# MODEL HEADER

# Cards listed as signoff lists them: the process's .lib section with the
# corner's passives in place of its nominal ones, and each optional line
# where signoff's header has it.
proc sartrim::harness::model_header {corner args} {
    set extra [dict create seed "" options "" temp "" vdd ""]
    foreach {key value} $args {
        set name [string trimleft $key -]
        if {![dict exists $extra $name] || [string index $key 0] ne "-"} {
            sartrim::fail "model header" "unknown option '$key' (-seed, -options, -temp or -vdd)"
        }
        dict set extra $name $value
    }
    if {[llength $args] % 2} {
        sartrim::fail "model header" "option '[lindex $args end]' has no value"
    }
    set seed [dict get $extra seed]
    if {$seed ne "" && ![regexp {^[1-9][0-9]*$} $seed]} {
        sartrim::fail "model header" "seed '$seed' is not a positive whole number"
    }
    if {$seed ne "" && [regexp {(?:^|\s)seed\s*=} [dict get $extra options]]} {
        sartrim::fail "model header" "a seed is given twice, as -seed and in -options"
    }
    set words {nominal nom low low high high}
    set process [sartrim::need "corner" $corner process]
    set res [passive_word [sartrim::need "corner" $corner res]]
    set cap [passive_word [sartrim::need "corner" $corner cap]]
    if {$res eq "" || $cap eq ""} {
        sartrim::fail "corner" "unknown passives res '[dict get $corner res]', cap '[dict get $corner cap]'"
    }
    set res [dict get $words $res]
    set cap [dict get $words $cap]
    set rescap "res_[dict get {nom typical low low high high} $res]__cap_[dict get {nom typical low low high high} $cap]"
    set text ".param MC_MM_SWITCH=[expr {$seed eq "" ? 0 : 1}]\n"
    append text ".param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach name [list parameters_fet_$process parameters_res_$res parameters_cap_$cap models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        append text ".include [sartrim::engine::kit_file continuous $name.spice]\n"
    }
    foreach path [list corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        append text ".include [sartrim::engine::kit_file {*}[file split $path]]\n"
    }
    set option [string trim "[expr {$seed eq "" ? "" : "seed=$seed"}] [dict get $extra options]"]
    if {$option ne ""} {
        append text ".option $option\n"
    }
    if {[dict get $extra temp] ne ""} {
        append text ".temp [dict get $extra temp]\n"
    }
    if {[dict get $extra vdd] ne ""} {
        append text ".param vdd=[dict get $extra vdd]\n"
    }
    return $text
}

# DECKS

proc sartrim::harness::control {body} {
    return ".control\nset num_threads=1\n$body.endc\n.end\n"
}

# Control lines that write the saved vectors with wrdata, one time column
proc sartrim::harness::wave_saves {vectors} {
    return "set wr_singlescale\nset wr_vecnames\nsave $vectors\n"
}

proc sartrim::harness::run_deck {environment name deck} {
    set path [file join [dict get $environment dir] $name.sp]
    sartrim::write_text $path $deck
    return [sartrim::ngspice $path]
}

proc sartrim::harness::subckt_ports {text cell} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        sartrim::fail bench "the netlist has no subcircuit $cell"
    }
    return [string trim $ports]
}

# Instance in the subcircuit's pin order
proc sartrim::harness::instance {name cell ports nets} {
    set line "x$name"
    foreach port $ports {
        if {![dict exists $nets $port]} {
            sartrim::fail bench "no bench net for port $port of $cell"
        }
        append line " [dict get $nets $port]"
    }
    return "$line $cell\n"
}

# Extracted cells in one file of a study's folder, as signoff gives a bench
proc sartrim::harness::extracted_cells {folder cells} {
    set text ""
    foreach cell $cells {
        append text [sartrim::read_text [file join $sartrim::root build extracted $cell.spice]]
    }
    set path [file join $folder cells.spice]
    sartrim::write_text $path $text
    return $path
}

# OUTPUT

# Time and vectors from wrdata, in time order
proc sartrim::harness::read_wave {path {vectors 1}} {
    set rows [sartrim::engine::read_table $path [expr {$vectors + 1}]]
    set columns [lrepeat [expr {$vectors + 1}] {}]
    set last -Inf
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $last} {
            sartrim::fail $path "time runs backwards at $time s"
        }
        for {set i 0} {$i <= $vectors} {incr i} {
            lset columns $i end+1 [lindex $row $i]
        }
        set last $time
    }
    if {[llength [lindex $columns 0]] < 2} {
        sartrim::fail $path "fewer than two time points"
    }
    return $columns
}

proc sartrim::harness::format_figures {figures} {
    set text ""
    dict for {name value} $figures {
        append text "$name = [expr {[string is integer -strict $value] ? $value : [format %.6g $value]}]\n"
    }
    return $text
}

# WAVEFORM MEASURES

# Trapezoidal running integral
proc sartrim::harness::integral {times values} {
    set sum 0.0
    set result [list 0.0]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set dt [expr {[lindex $times $i] - [lindex $times $i-1]}]
        set sum [expr {$sum + 0.5 * $dt * ([lindex $values $i] + [lindex $values $i-1])}]
        lappend result $sum
    }
    return $result
}

# Linear interpolation, xs ascending
proc sartrim::harness::interpolate {xs ys x} {
    set n [llength $xs]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        sartrim::fail bench "time $x s is outside the waveform ([lindex $xs 0] to [lindex $xs end] s)"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    if {$x1 == $x0} {
        return [lindex $ys $high]
    }
    set y0 [lindex $ys $low]
    return [expr {$y0 + ([lindex $ys $high] - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Mean over a whole number of periods
proc sartrim::harness::window_mean {times area period from to} {
    set count [expr {($to - $from) / $period}]
    if {$count < 0.999 || abs($count - round($count)) > 1e-6} {
        sartrim::fail bench "a window of [format %.4g $count] periods is not a whole number of periods"
    }
    return [expr {([interpolate $times $area $to] - [interpolate $times $area $from]) / ($to - $from)}]
}
