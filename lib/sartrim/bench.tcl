namespace eval sartrim::bench {
    variable carrier_hz 400e6
    variable burst_vp 0.5
    variable hold 1e-6
    variable hold_step 1e-9              ;# no carrier in the hold
    variable hold_periods 4              ;# carrier before the hold
    variable attack_limit 4e-6           ;# the attack run's end when Vo never reaches 90 %
    variable attack_margin 2e-3          ;# V past 90 %, where the attack run stops
    variable square_edge 0.02            ;# of a period, each edge of the square burst
    variable start_spacing 0.25          ;# of nVT, between the two first start values
    variable iu_load_v 0.9
    variable env_names {HEADER NETLIST DIR CORNER PROCESS VDD TEMP RES CAP SEED}
    variable codes_header "process,passives,sample,seed,code,vo_mv"
    variable codes_default [file join trim rxfe_codes.csv]
}

# RUN ENVIRONMENT

# What signoff sets for one run of a command bench. An empty seed is the
# run without mismatch.
proc sartrim::bench::environment {} {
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

# One word for the resistors and capacitors of a corner, which move together on sky130.
proc sartrim::bench::passives {res cap} {
    set words {typ nominal typical nominal nominal nominal high high low low}
    if {![dict exists $words $res] || ![dict exists $words $cap]} {
        sartrim::fail bench "unknown passives res '$res', cap '$cap'"
    }
    if {[dict get $words $res] ne [dict get $words $cap]} {
        sartrim::fail bench "res '$res' and cap '$cap' differ; the trim table keys one passives word"
    }
    return [dict get $words $res]
}

# TRIM TABLE

# The table's columns. sample is "nominal" or the SIGNOFF_SEED of a
# mismatch sample; seed is the draw that the search's header set
# (MC_MM_SWITCH=1 with .option seed), or "none" without mismatch.

proc sartrim::bench::read_codes {path} {
    return [read_codes_text [sartrim::read_text $path] $path]
}

proc sartrim::bench::read_codes_text {text path} {
    variable codes_header
    set rows {}
    set number 0
    set seen 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string match "#*" $line]} {
            continue
        }
        if {!$seen} {
            if {$line ne $codes_header} {
                sartrim::fail "$path line $number" "the first row must be '$codes_header'"
            }
            set seen 1
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 6} {
            sartrim::fail "$path line $number" "expected 6 fields, not [llength $fields]"
        }
        lassign $fields process passives sample seed code vo
        if {![regexp {^[a-z]{2}$} $process] || $passives ni {nominal high low}
                || ($sample ne "nominal" && ![regexp {^[1-9][0-9]*$} $sample])
                || ($seed ne "none" && ![regexp {^[1-9][0-9]*$} $seed])
                || ($sample eq "nominal") != ($seed eq "none")
                || ![regexp {^[0-9]+$} $code]
                || ![sartrim::finite $vo]} {
            sartrim::fail "$path line $number" "garbled row '$line'"
        }
        set key [list $process $passives $sample]
        if {[dict exists $rows $key]} {
            sartrim::fail "$path line $number" "a second row for $process, $passives, $sample"
        }
        dict set rows $key [dict create seed $seed code [scan $code %d] vo_mv $vo]
    }
    if {!$seen} {
        sartrim::fail $path "no header row"
    }
    return $rows
}

# The code held for a process, passives and sample, found under the same
# draw as the caller's run.
proc sartrim::bench::held_code {path process passives sample seed bits} {
    set rows [read_codes $path]
    set key [list $process $passives $sample]
    if {![dict exists $rows $key]} {
        sartrim::fail $path "no trim code for process $process, passives $passives, sample $sample: run make trim,\
            or for another draw './sartrim trim CONFIG --seed N --table TABLE' and -D codes=TABLE"
    }
    set row [dict get $rows $key]
    if {[dict get $row seed] ne $seed} {
        sartrim::fail $path "the code for process $process, passives $passives, sample $sample was found under\
            seed [dict get $row seed], and this run draws seed $seed: run make trim with the same draw"
    }
    set code [dict get $row code]
    if {$code >= (1 << $bits)} {
        sartrim::fail $path "code $code does not fit the $bits-bit bank"
    }
    return $code
}

proc sartrim::bench::code_row {process passives sample seed code vo_mv} {
    return "$process,$passives,$sample,$seed,$code,[format %.3f $vo_mv]"
}

# The mismatch draw that a model header sets: the seed of its last
# '.option ... seed=N' when its last MC_MM_SWITCH is 1, "none" when it is 0
# or absent.
proc sartrim::bench::header_seed {path} {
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

# CIRCUIT

proc sartrim::bench::subckt_ports {text cell} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        sartrim::fail bench "the netlist has no subcircuit $cell"
    }
    return [string trim $ports]
}

# An instance with its pins in the subcircuit's order, each port mapped to a
# net of the bench.
proc sartrim::bench::instance {name cell ports nets} {
    set line "x$name"
    foreach port $ports {
        if {![dict exists $nets $port]} {
            sartrim::fail bench "no bench net for port $port of $cell"
        }
        append line " [dict get $nets $port]"
    }
    return "$line $cell\n"
}

# ibias feeding ampdet, a supply, the trim code and REF at VCM. IN is
# driven by the caller's sources. Both inputs come from ideal sources: with
# 50 ohm in series, the kit diode's internal node behind its 1 nohm series
# resistance stalls the time step under every integration setting tried.
# With nb given, a source holds NB there in place of ibias, whose nodes
# carry no signal during a carrier and cost most of each time step.
proc sartrim::bench::circuit {environment vdd code bits vcm {nb ""}} {
    variable iu_load_v
    set netlist [sartrim::read_text [dict get $environment netlist]]
    set nets {IN in REF ref NB nb VDD vdd VSS 0 OUTP outp OUTN outn IU iu}
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set nets "TD\[$bit\]" td$bit
    }
    set text ".include \"[dict get $environment header]\"\n"
    append text ".include \"[dict get $environment netlist]\"\n"
    append text "vdd vdd 0 $vdd\n"
    if {$nb eq ""} {
        append text [instance bias ibias [subckt_ports $netlist ibias] $nets]
        append text "viu iu 0 $iu_load_v\n"
    } else {
        append text "vnb nb 0 [format %.9g $nb]\n"
    }
    append text [instance det ampdet [subckt_ports $netlist ampdet] $nets]
    for {set bit 0} {$bit < $bits} {incr bit} {
        append text "vtd$bit td$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
    }
    append text "vref ref 0 $vcm\n"
    return $text
}

# OUTPUT

# Time and each vector from wrdata with wr_singlescale, in time order.
proc sartrim::bench::read_wave {path {vectors 1}} {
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

# WAVEFORM MEASURES

# Running integral of a waveform, trapezoidal on its own time points.
proc sartrim::bench::integral {times values} {
    set sum 0.0
    set result [list 0.0]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set dt [expr {[lindex $times $i] - [lindex $times $i-1]}]
        set sum [expr {$sum + 0.5 * $dt * ([lindex $values $i] + [lindex $values $i-1])}]
        lappend result $sum
    }
    return $result
}

# Linear interpolation of ys at x, with xs ascending and x inside them.
proc sartrim::bench::interpolate {xs ys x} {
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

# Mean over whole periods from 'from' to 'to', which must span a whole
# number of periods.
proc sartrim::bench::window_mean {times area period from to} {
    set count [expr {($to - $from) / $period}]
    if {$count < 0.999 || abs($count - round($count)) > 1e-6} {
        sartrim::fail bench "a window of [format %.4g $count] periods is not a whole number of periods"
    }
    return [expr {([interpolate $times $area $to] - [interpolate $times $area $from]) / ($to - $from)}]
}

# Fall over the hold as a share of the held value, in percent.
proc sartrim::bench::droop {held after} {
    if {$held <= 0} {
        sartrim::fail bench "the held Vo of [format %.4g $held] V is not positive"
    }
    return [expr {100.0 * ($held - $after) / $held}]
}

# DECKS

proc sartrim::bench::control {body} {
    return ".control\nset num_threads=1\n$body.endc\n.end\n"
}

# Vo at zero input with the held code, at the corner's temperature and
# supply, and the operating point of NB, OUTP and OUTN.
proc sartrim::bench::zero_deck {environment code bits vcm} {
    set deck "zero-input output of ampdet with ibias, code $code\n"
    append deck [circuit $environment [dict get $environment vdd] $code $bits $vcm]
    append deck "vin in 0 $vcm\n"
    append deck [control "op\nlet vo = v(outp) - v(outn)\nlet nb = v(nb)\nlet outp = v(outp)\nlet outn = v(outn)\nprint vo nb outp outn\n"]
    return $deck
}

# The TD sources of the circuit set to a code, for a control block.
proc sartrim::bench::code_alters {code bits vdd} {
    set text ""
    for {set bit 0} {$bit < $bits} {incr bit} {
        append text "alter vtd$bit [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
    }
    return $text
}

# Every code at zero input, at 27 C and the nominal supply, in one process.
proc sartrim::bench::trim_deck {environment bits vdd temp vcm} {
    set deck "trim search of ampdet's TD at zero input, $temp C, $vdd V\n"
    append deck [circuit $environment $vdd 0 $bits $vcm]
    append deck "vin in 0 $vcm\n"
    set body "option temp=$temp\n"
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        append body [code_alters $code $bits $vdd]
        append body "op\nlet vo$code = v(outp) - v(outn)\nprint vo$code\n"
    }
    append deck [control $body]
    return $deck
}

# The burst on IN from t = 0, of peak vp (a .param of the deck): a sine, or
# the square of Eq. (1) of the peak detector paper, 0 to vp at 50 % duty.
proc sartrim::bench::input_source {kind vcm frequency} {
    variable square_edge
    set period [expr {1.0 / $frequency}]
    switch -- $kind {
        sine {
            return "vin in 0 SIN($vcm {vp} $frequency 0)\n"
        }
        square {
            set edge [expr {$square_edge * $period}]
            set width [expr {$period / 2.0 - $edge}]
            return "vin in 0 PULSE($vcm {$vcm + vp} 0 $edge $edge $width $period)\n"
        }
        default {
            sartrim::fail bench "unknown burst '$kind' (sine or square)"
        }
    }
}

proc sartrim::bench::method_options {} {
    return ".option $sartrim::transient::options\n"
}

# Runs from start values of OUTP, each {step start}, in one process. Run N
# writes NAME_N.txt with Vo and OUTN.
proc sartrim::bench::shooting_deck {environment code bits vcm nb burst runs name} {
    lassign $burst kind vp frequency
    set period [expr {1.0 / $frequency}]
    set stop [expr {($sartrim::transient::lead_periods + $sartrim::transient::window_periods) * $period}]
    set deck "shooting of ampdet, $kind burst of $vp V at $frequency Hz, code $code\n"
    append deck [circuit $environment [dict get $environment vdd] $code $bits $vcm $nb]
    append deck [method_options]
    append deck ".param vp=$vp\n[input_source $kind $vcm $frequency]"
    append deck ".param start=[format %.9f [lindex $runs 0 1]]\n.ic v(outp)={start}\n"
    set body "set wr_singlescale\nset wr_vecnames\nsave v(outp) v(outn)\n"
    set index 0
    foreach run $runs {
        lassign $run step start
        if {$index} {
            append body "alterparam start=[format %.9f $start]\nreset\n"
        }
        incr index
        append body "tran [format %.6g $step] [format %.6g [expr {$stop + 2 * $step}]] 0 [format %.6g $step]\n"
        append body "let vo = v(outp) - v(outn)\nlet outn = v(outn)\nwrdata ${name}_$index.txt vo outn\n"
    }
    append deck [control $body]
    return $deck
}

# The carrier from the zero-input state at one step, until Vo is past
# 'target' or the run reaches its limit. Writes NAME.txt with Vo.
proc sartrim::bench::attack_deck {environment code bits vcm nb burst step target name} {
    variable attack_limit
    variable attack_margin
    lassign $burst kind vp frequency
    set deck "attack of ampdet, $kind burst of $vp V at $frequency Hz, code $code\n"
    append deck [circuit $environment [dict get $environment vdd] $code $bits $vcm $nb]
    append deck [method_options]
    append deck ".param vp=$vp\n[input_source $kind $vcm $frequency]"
    append deck "bvo vo 0 v=v(outp)-v(outn)\n"
    set body "set wr_singlescale\nset wr_vecnames\nsave v(vo)\n"
    append body "stop when v(vo) > [format %.6f [expr {$target + $attack_margin}]]\n"
    append body "tran [format %.6g $step] $attack_limit 0 [format %.6g $step]\nwrdata $name.txt v(vo)\n"
    append deck [control $body]
    return $deck
}

# The hold with ibias: from OUTP at 'start' the carrier runs whole periods
# at the carrier's step, and from the state at its end the hold runs
# without it at a coarse step. Writes carrier.txt and hold.txt with Vo.
proc sartrim::bench::hold_deck {environment code bits vcm burst step start holdStep} {
    variable hold
    variable hold_periods
    lassign $burst kind vp frequency
    set end [expr {$hold_periods / $frequency}]
    set deck "hold of ampdet with ibias after a $kind burst of $vp V at $frequency Hz, code $code\n"
    append deck [circuit $environment [dict get $environment vdd] $code $bits $vcm]
    append deck [method_options]
    append deck ".param vp=$vp\n[input_source $kind $vcm $frequency]"
    append deck ".param outp=[format %.9f $start]\n.ic v(outp)={outp}\n"
    set body "set wr_singlescale\nset wr_vecnames\nsave v(outp) v(outn)\n"
    append body "tran [format %.6g $step] [format %.6g [expr {$end + 2 * $step}]] 0 [format %.6g $step]\n"
    append body "let vo = v(outp) - v(outn)\nwrdata carrier.txt vo\n"
    append body "meas tran outp_end find v(outp) at=$end\n"
    append body "alterparam vp=0\nalterparam outp=\$&outp_end\nreset\n"
    append body "tran $holdStep $hold 0 $holdStep\n"
    append body "let vo = v(outp) - v(outn)\nwrdata hold.txt vo\n"
    append deck [control $body]
    return $deck
}

# COMMANDS

# The project's specification with the limits that signoff reads.
proc sartrim::bench::project_spec {} {
    set root $sartrim::root
    return [sartrim::spec::read [file join $root spec rxfe.tcl] [file join $root signoff rxfe.limits.toml]]
}

# The trim table is the committed one unless the command names another,
# relative to the folder that the bench starts in.
proc sartrim::bench::ampdet_facts {{table ""}} {
    variable codes_default
    set root $sartrim::root
    if {$table eq ""} {
        set table [file join $root $codes_default]
    }
    set spec [project_spec]
    set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
    return [dict create \
        bits [llength [dict get $topology devices bank bits]] \
        vcm [lindex [dict get $spec range vcm_v] 0] \
        vdd [dict get $spec supply vdd] \
        table [file normalize $table]]
}

proc sartrim::bench::held {environment facts} {
    return [held_code [dict get $facts table] [dict get $environment process] \
        [dict get $environment passives] [dict get $environment sample] [dict get $environment drawn] \
        [dict get $facts bits]]
}

proc sartrim::bench::run_deck {environment name deck} {
    set path [file join [dict get $environment dir] $name.sp]
    sartrim::write_text $path $deck
    return [sartrim::ngspice $path]
}

proc sartrim::bench::zero {{table ""}} {
    set environment [environment]
    set facts [ampdet_facts $table]
    set code [held $environment $facts]
    set output [run_deck $environment zero [zero_deck $environment $code [dict get $facts bits] [dict get $facts vcm]]]
    set vo [dict get [sartrim::printed $output vo [file join [dict get $environment dir] zero.out]] vo]
    return [dict create vo_mv [expr {1e3 * $vo}] code $code]
}

# Vo of every code from the trim deck's printed values, in mV by code.
proc sartrim::bench::code_outputs {output bits where} {
    set names {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        lappend names vo$code
    }
    set values [sartrim::printed $output $names $where]
    set pairs {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        lappend pairs $code [expr {1e3 * [dict get $values vo$code]}]
    }
    return $pairs
}

# The code of least |Vo| from the trim deck's printed values, in mV.
proc sartrim::bench::pick_code {output bits where} {
    set pairs [code_outputs $output $bits $where]
    set code [sartrim::engine::least_abs $pairs]
    return [list $code [dict get $pairs $code]]
}

proc sartrim::bench::trim {} {
    set environment [environment]
    set facts [ampdet_facts]
    set bits [dict get $facts bits]
    set deck [trim_deck $environment $bits [dict get $facts vdd] $sartrim::engine::room_c [dict get $facts vcm]]
    set output [run_deck $environment trim $deck]
    lassign [pick_code $output $bits [file join [dict get $environment dir] trim.out]] code vo
    sartrim::write_text [file join [dict get $environment dir] trim_row.csv] \
        "[code_row [dict get $environment process] [dict get $environment passives] [dict get $environment sample] \
            [dict get $environment drawn] $code $vo]\n"
    return [dict create code $code vo_mv $vo]
}

# A parameter of the run that signoff sets from the row's 'at' list.
proc sartrim::bench::parameter {name} {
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

proc sartrim::bench::nominal_only {environment bench} {
    if {[dict get $environment sample] ne "nominal"} {
        sartrim::fail bench "the $bench bench runs without mismatch, and this run draws sample [dict get $environment sample]"
    }
}

# The run's environment, facts and held code, and the zero-input operating
# point, for a transient bench that runs without mismatch.
proc sartrim::bench::setup {bench table} {
    set environment [environment]
    nominal_only $environment $bench
    set facts [ampdet_facts $table]
    set code [held $environment $facts]
    return [list $environment $facts $code [operating_point $environment $facts $code]]
}

proc sartrim::bench::operating_point {environment facts code} {
    set deck [zero_deck $environment $code [dict get $facts bits] [dict get $facts vcm]]
    set output [run_deck $environment point $deck]
    return [sartrim::printed $output {nb outp outn} [file join [dict get $environment dir] point.out]]
}

# The settled state of a burst {kind vp frequency}, found by shooting with
# NB held at the operating point (with ibias in place where nb is empty).
# Each round runs every start value at each step; with two steps, h and
# h/2, the drift and OUTP of each start are extrapolated, and with one
# they are that step's own. The next start is the zero of the drift. The
# first two start values are the engine's reading and one a little below
# it. The settled Vo is the mean over the window of the last round, whose
# drift must be within the limit.
proc sartrim::bench::settle {environment facts code point burst name {steps ""}} {
    variable start_spacing
    lassign $burst kind vp frequency
    set period [expr {1.0 / $frequency}]
    if {$steps eq ""} {
        set steps [sartrim::transient::steps $period]
    }
    set nvt [expected_nvt [dict get $environment corner]]
    set predicted [sartrim::engine::reading $kind $vp $nvt 1.0]
    set first [expr {[dict get $point outp] + $predicted}]
    set starts [list $first [expr {$first - $start_spacing * $nvt}]]
    set dir [dict get $environment dir]
    set points {}
    set coarsePoints {}
    for {set round 1} {$round <= $sartrim::transient::rounds} {incr round} {
        set runs {}
        foreach start $starts {
            foreach step $steps {
                lappend runs [list $step $start]
            }
        }
        set label ${name}_$round
        run_deck $environment $label [shooting_deck $environment $code [dict get $facts bits] [dict get $facts vcm] \
            [dict get $point nb] $burst $runs $label]
        set index 0
        foreach start $starts {
            set windows {}
            foreach step $steps {
                incr index
                lappend windows [sartrim::transient::window [read_wave [file join $dir ${label}_$index.txt] 2] $period]
            }
            set figures [lindex $windows 0]
            if {[llength $windows] == 2} {
                set figures [dict map {key value} $figures {
                    sartrim::transient::extrapolate $value [dict get [lindex $windows 1] $key]
                }]
            }
            lappend points [list [dict get $figures outp] [dict get $figures drift_mv_per_us]]
            if {$round == 1} {
                lappend coarsePoints [lindex $windows 0]
            }
        }
        if {[sartrim::transient::settled [dict get $figures drift_mv_per_us] $round $dir]} {
            break
        }
        set starts [list [sartrim::transient::zero_of_drift [sartrim::transient::nearest $points] $nvt]]
    }

    # the first step's own settled Vo, from the first round alone
    set coarse [lmap window $coarsePoints {list [dict get $window outp] [dict get $window drift_mv_per_us]}]
    set outn [expr {[dict get [lindex $coarsePoints 0] outp] - [dict get [lindex $coarsePoints 0] vo]}]
    set coarseVo [expr {[sartrim::transient::zero_of_drift $coarse $nvt] - $outn}]
    return [dict merge $figures [dict create predicted_vo $predicted coarse_vo $coarseVo rounds $round]]
}

proc sartrim::bench::settled_figures {settled} {
    return [dict create vo_mv [expr {1e3 * [dict get $settled vo]}] \
        coarse_mv [expr {1e3 * [dict get $settled coarse_vo]}] \
        predicted_mv [expr {1e3 * [dict get $settled predicted_vo]}] \
        drift_mv_per_us [dict get $settled drift_mv_per_us] rounds [dict get $settled rounds]]
}

# Settled Vo of a burst of peak SIGNOFF_VP and its err_ratio.
proc sartrim::bench::transfer {kind frequency {table ""}} {
    set vp [parameter vp]
    lassign [setup transfer $table] environment facts code point
    set settled [settle $environment $facts $code $point [list $kind $vp $frequency] settle]
    set vo [dict get $settled vo]
    return [dict merge [dict create err_ratio [sartrim::engine::err_ratio $vo $vp]] [settled_figures $settled] \
        [dict create code $code]]
}

# t90 of the 500 mV burst: the settled value by shooting, then the carrier
# from the zero-input state at the step pair until Vo is past 90 % of that
# value, and t90 on the extrapolated mean over the period just past.
proc sartrim::bench::burst {{table ""}} {
    variable burst_vp
    variable carrier_hz
    lassign [setup burst $table] environment facts code point
    set burst [list sine $burst_vp $carrier_hz]
    set settled [settle $environment $facts $code $point $burst settle]
    set vo [dict get $settled vo]
    set period [period]
    set waves {}
    foreach step [sartrim::transient::steps $period] name {attack_coarse attack_fine} {
        run_deck $environment $name [attack_deck $environment $code [dict get $facts bits] [dict get $facts vcm] \
            [dict get $point nb] $burst $step [expr {0.9 * $vo}] $name]
        lappend waves [read_wave [file join [dict get $environment dir] $name.txt]]
    }
    set t90 [sartrim::transient::t90 {*}$waves $period $vo]
    return [dict merge [dict create t90_ns [expr {1e9 * [dict get $t90 extrapolated]}] \
        coarse_t90_ns [expr {1e9 * [dict get $t90 coarse]}]] [settled_figures $settled] [dict create code $code]]
}

# Droop over the hold after the settled 500 mV burst, with ibias in place:
# the fall of Vo from its mean over the last carrier period to its value a
# hold later.
proc sartrim::bench::hold {{table ""} {holdStep ""}} {
    variable burst_vp
    variable carrier_hz
    variable hold
    variable hold_step
    variable hold_periods
    if {$holdStep eq ""} {
        set holdStep $hold_step
    }
    lassign [setup hold $table] environment facts code point
    set burst [list sine $burst_vp $carrier_hz]
    set settled [settle $environment $facts $code $point $burst settle]
    set period [period]
    set step [lindex [sartrim::transient::steps $period] 0]
    run_deck $environment hold [hold_deck $environment $code [dict get $facts bits] [dict get $facts vcm] $burst \
        $step [dict get $settled outp] $holdStep]
    set dir [dict get $environment dir]
    lassign [read_wave [file join $dir carrier.txt]] time wave
    set end [expr {$hold_periods * $period}]
    set held [window_mean $time [integral $time $wave] $period [expr {$end - $period}] $end]
    lassign [read_wave [file join $dir hold.txt]] time wave
    if {[lindex $time end] < $hold * (1.0 - 1e-9)} {
        sartrim::fail $dir "the hold ends at [lindex $time end] s, before $hold s"
    }
    set after [lindex $wave end]
    return [dict create droop_pct [droop $held $after] held_mv [expr {1e3 * $held}] after_mv [expr {1e3 * $after}] \
        fall_mv_per_us [expr {1e-3 * ($held - $after) / $hold}] settled_mv [expr {1e3 * [dict get $settled vo]}] \
        code $code]
}

proc sartrim::bench::period {} {
    return [expr {1.0 / $sartrim::bench::carrier_hz}]
}

# nVT of the corner's kit fit, from build/kit.
proc sartrim::bench::expected_nvt {corner} {
    set path [file join $sartrim::root build kit $corner fit.tcl]
    if {![file exists $path]} {
        sartrim::fail $path "no kit fit of corner $corner: run make engine"
    }
    return [sartrim::need $path [sartrim::need $path [sartrim::read_dict $path] diode dict] nvt_v positive]
}

proc sartrim::bench::format_figures {figures} {
    set text ""
    dict for {name value} $figures {
        append text "$name = [expr {[string is integer -strict $value] ? $value : [format %.6g $value]}]\n"
    }
    return $text
}

# STUDIES

# The extracted ampdet and ibias in one file of a study's folder.
proc sartrim::bench::study_cells {folder} {
    set cells ""
    foreach cell {ampdet ibias} {
        append cells [sartrim::read_text [file join $sartrim::root build extracted $cell.spice]]
    }
    set path [file join $folder cells.spice]
    sartrim::write_text $path $cells
    return $path
}

# The simulator options that signoff applies, from the [spice] table.
proc sartrim::bench::spice_options {} {
    set config [sartrim::toml::read [file join $sartrim::root signoff rxfe.toml]]
    if {![dict exists $config spice options]} {
        sartrim::fail "signoff/rxfe.toml" "no options in \[spice\]"
    }
    return [dict get $config spice options]
}
