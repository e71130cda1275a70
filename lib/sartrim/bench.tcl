namespace eval sartrim::bench {
    variable carrier_hz 400e6
    variable burst_vp 0.5
    variable max_step 5e-12
    variable attack_delay 20e-9
    variable attack_periods 800          ;# 2 us
    variable lead_periods 8              ;# after the start value, before the drift windows
    variable window_periods 80           ;# drift window, 200 ns
    variable settle_runs 3
    variable hold 1e-6
    variable drift_limit 0.5             ;# mV/us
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
proc sartrim::bench::circuit {environment vdd code bits vcm} {
    variable iu_load_v
    set netlist [sartrim::read_text [dict get $environment netlist]]
    set nets {IN in REF ref NB nb VDD vdd VSS 0 OUTP outp OUTN outn IU iu}
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set nets "TD\[$bit\]" td$bit
    }
    set text ".include \"[dict get $environment header]\"\n"
    append text ".include \"[dict get $environment netlist]\"\n"
    append text "vdd vdd 0 $vdd\n"
    append text [instance bias ibias [subckt_ports $netlist ibias] $nets]
    append text "viu iu 0 $iu_load_v\n"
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

# Drift of the mean over the last window before 'end', against the window
# before it, in mV/us. Vo is in volts.
proc sartrim::bench::drift {times area period end periods} {
    set width [expr {$periods * $period}]
    set last [window_mean $times $area $period [expr {$end - $width}] $end]
    set before [window_mean $times $area $period [expr {$end - 2 * $width}] [expr {$end - $width}]]
    return [dict create mean $last drift_mv_per_us [expr {1e-3 * ($last - $before) / $width}]]
}

# First time at which the mean over the period just past reaches 90 % of
# the settled value, counted from the burst start. The window's start is
# followed with a second index, since both ends only move forward.
proc sartrim::bench::t90 {times area period start settled} {
    if {$settled <= 0} {
        sartrim::fail bench "the settled Vo of [format %.4g $settled] V is not positive"
    }
    set target [expr {0.9 * $settled}]
    set previous {}
    set back 0
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set time [lindex $times $i]
        if {$time < $start + $period} {
            continue
        }
        set from [expr {$time - $period}]
        while {[lindex $times $back+1] <= $from} {
            incr back
        }
        set t0 [lindex $times $back]
        set t1 [lindex $times $back+1]
        set a0 [lindex $area $back]
        set areaFrom [expr {$t1 == $t0 ? $a0 : $a0 + ([lindex $area $back+1] - $a0) * ($from - $t0) / ($t1 - $t0)}]
        set mean [expr {([lindex $area $i] - $areaFrom) / $period}]
        if {$mean >= $target} {
            if {$previous eq ""} {
                return [expr {$time - $start}]
            }
            lassign $previous tp mp
            return [expr {$tp + ($time - $tp) * ($target - $mp) / ($mean - $mp) - $start}]
        }
        set previous [list $time $mean]
    }
    sartrim::fail bench "Vo never reaches 90 % of its settled value"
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

# Vo at zero input with the held code, at the corner's temperature and supply.
proc sartrim::bench::zero_deck {environment code bits vcm} {
    set deck "zero-input output of ampdet with ibias, code $code\n"
    append deck [circuit $environment [dict get $environment vdd] $code $bits $vcm]
    append deck "vin in 0 $vcm\n"
    append deck [control "op\nlet vo = v(outp) - v(outn)\nprint vo\n"]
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

# A sine burst of whole periods on IN, from 'start' to 'end'. The second
# source cancels the first from the burst's end.
proc sartrim::bench::burst_sources {vcm start end} {
    variable carrier_hz
    variable burst_vp
    set text "vcarrier in carrier SIN(0 $burst_vp $carrier_hz $start)\n"
    append text "vstop carrier common SIN(0 -$burst_vp $carrier_hz $end)\n"
    append text "vcm common 0 $vcm\n"
    return $text
}

proc sartrim::bench::period {} {
    return [expr {1.0 / $sartrim::bench::carrier_hz}]
}

proc sartrim::bench::transient {name stop step} {
    if {$step eq ""} {
        set step $sartrim::bench::max_step
    }
    set body "set wr_singlescale\nset wr_vecnames\nsave v(outp) v(outn)\n"
    append body "tran $step $stop 0 $step\n"
    append body "let vo = v(outp) - v(outn)\nlet outn = v(outn)\nwrdata $name.txt vo outn\n"
    return [control $body]
}

# The attack from the zero-input operating point.
proc sartrim::bench::attack_times {} {
    variable attack_delay
    variable attack_periods
    set end [expr {$attack_delay + $attack_periods * [period]}]
    return [dict create start $attack_delay end $end stop $end]
}

proc sartrim::bench::attack_deck {environment code bits vcm {step {}}} {
    set times [attack_times]
    set deck "attack of ampdet with ibias, code $code\n"
    append deck [circuit $environment [dict get $environment vdd] $code $bits $vcm]
    append deck [burst_sources $vcm [dict get $times start] [expr {[dict get $times end] + 1.0}]]
    append deck [transient attack [dict get $times stop] $step]
    return $deck
}

# The burst from a start value of OUTP, the drift windows, then the hold.
proc sartrim::bench::settle_times {} {
    variable lead_periods
    variable window_periods
    variable hold
    set end [expr {($lead_periods + 2 * $window_periods) * [period]}]
    return [dict create start 0 end $end stop [expr {$end + $hold + 5e-9}]]
}

proc sartrim::bench::settle_deck {environment code bits vcm outp {step {}}} {
    set times [settle_times]
    set deck "burst of ampdet with ibias from OUTP = [format %.6f $outp] V, code $code\n"
    append deck [circuit $environment [dict get $environment vdd] $code $bits $vcm]
    append deck [burst_sources $vcm 0 [dict get $times end]]
    append deck ".ic v(outp)=[format %.6f $outp]\n"
    append deck [transient settle [dict get $times stop] $step]
    return $deck
}

# FIGURES

# OUTP from the written Vo and OUTN.
proc sartrim::bench::outp_of {wave} {
    lassign $wave time vo outn
    return [lmap v $vo n $outn {expr {$v + $n}}]
}

# The end of the attack: OUTP's mean over the last window and its drift,
# and OUTN. OUTP is taken alone because OUTN still recovers from the step
# that C1 and C2's coupling gave it.
proc sartrim::bench::attack_tail {wave} {
    variable window_periods
    set time [lindex $wave 0]
    set area [integral $time [outp_of $wave]]
    set end [dict get [attack_times] end]
    set settled [drift $time $area [period] $end $window_periods]
    return [dict create outp [dict get $settled mean] drift_mv_per_us [dict get $settled drift_mv_per_us] \
        outn [lindex $wave 2 end]]
}

# Drift over the last window before the burst's end against the window
# before it, the settled Vo and OUTP, and the droop over the hold with its
# rate of fall in mV/us.
proc sartrim::bench::settle_figures {wave} {
    variable window_periods
    variable hold
    lassign $wave time vo
    set area [integral $time $vo]
    set end [dict get [settle_times] end]
    set settled [drift $time $area [period] $end $window_periods]
    set outp [window_mean $time [integral $time [outp_of $wave]] [period] [expr {$end - $window_periods * [period]}] $end]
    set held [window_mean $time $area [period] [expr {$end - [period]}] $end]
    set after [interpolate $time $vo [expr {$end + $hold}]]
    return [dict create mean [dict get $settled mean] drift_mv_per_us [dict get $settled drift_mv_per_us] \
        outp $outp held $held after $after droop_pct [droop $held $after] \
        fall_mv_per_us [expr {1e-3 * ($held - $after) / $hold}]]
}

proc sartrim::bench::is_settled {rate} {
    if {![sartrim::finite $rate]} {
        sartrim::fail bench "drift '$rate' is not a number"
    }
    return [expr {abs($rate) <= $sartrim::bench::drift_limit}]
}

# Near its settled value OUTP rises at fall * (exp((V - OUTP) / nVT) - 1),
# where fall is its rate of fall with the carrier off, so ln(1 + drift /
# fall) is a straight line in OUTP that crosses zero at the settled value.
# With one (OUTP, drift) point the line's slope is -1 / nVT, with two it
# is their own.
proc sartrim::bench::next_start {points fall nvt} {
    if {$fall <= 0 || $nvt <= 0} {
        sartrim::fail bench "a fall of $fall mV/us and nVT of $nvt V cannot aim a start value"
    }
    set lines {}
    foreach point $points {
        lassign $point outp rate
        if {1.0 + $rate / $fall <= 0} {
            sartrim::fail bench "a drift of $rate mV/us is below the fall of -$fall mV/us"
        }
        lappend lines [list $outp [expr {log(1.0 + $rate / $fall)}]]
    }
    lassign [lindex $lines end] v1 u1
    if {[llength $lines] == 1} {
        return [expr {$v1 + $nvt * $u1}]
    }
    lassign [lindex $lines end-1] v0 u0
    if {$u1 == $u0} {
        sartrim::fail bench "two start values gave the same drift; cannot aim the next"
    }
    return [expr {$v1 - $u1 * ($v1 - $v0) / ($u1 - $u0)}]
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

# Attack from the zero-input state, then the settled value reached from a
# start value and confirmed by its drift, then the droop after the burst.
# The first start takes nVT from the kit fit and the fall from I1 and C1
# as sized; later ones take the fall that the last run measured.
proc sartrim::bench::burst {{table ""}} {
    variable settle_runs
    variable drift_limit
    set environment [environment]
    set facts [ampdet_facts $table]
    set code [held $environment $facts]
    set bits [dict get $facts bits]
    set vcm [dict get $facts vcm]
    set dir [dict get $environment dir]
    set corner [dict get $environment corner]

    run_deck $environment attack [attack_deck $environment $code $bits $vcm]
    set attack [read_wave [file join $dir attack.txt] 2]
    set tail [attack_tail $attack]
    set points [list [list [dict get $tail outp] [dict get $tail drift_mv_per_us]]]
    set nvt [expected_nvt $corner]
    set start [next_start $points [expected_fall $corner] $nvt]

    for {set run 1} {1} {incr run} {
        set name settle$run
        run_deck $environment $name [settle_deck $environment $code $bits $vcm $start]
        file rename -force [file join $dir settle.txt] [file join $dir $name.txt]
        set settle [settle_figures [read_wave [file join $dir $name.txt] 2]]
        set rate [dict get $settle drift_mv_per_us]
        if {[is_settled $rate]} {
            break
        }
        if {$run == $settle_runs} {
            sartrim::fail $dir "Vo still drifts [format %.3f $rate] mV/us after $settle_runs start values (limit $drift_limit)"
        }
        lappend points [list [dict get $settle outp] $rate]
        set start [next_start $points [dict get $settle fall_mv_per_us] $nvt]
    }

    lassign $attack time vo
    set t90 [t90 $time [integral $time $vo] [period] [dict get [attack_times] start] [dict get $settle mean]]
    return [dict create t90_ns [expr {1e9 * $t90}] droop_pct [dict get $settle droop_pct] \
        settled_mv [expr {1e3 * [dict get $settle mean]}] drift_mv_per_us $rate \
        held_mv [expr {1e3 * [dict get $settle held]}] settle_runs $run code $code]
}

# nVT of the corner's kit fit, from build/kit.
proc sartrim::bench::expected_nvt {corner} {
    set path [file join $sartrim::root build kit $corner fit.tcl]
    if {![file exists $path]} {
        sartrim::fail $path "no kit fit of corner $corner: run make engine"
    }
    return [sartrim::need $path [sartrim::need $path [sartrim::read_dict $path] diode dict] nvt_v positive]
}

# I1 over C1 in mV/us: I1 as ibias's sizing simulated it at the corner, C1
# as sized with the corner's capacitors.
proc sartrim::bench::expected_fall {corner} {
    foreach cell {ampdet ibias} {
        set path [file join $sartrim::root build sizes $cell.tcl]
        if {![file exists $path]} {
            sartrim::fail $path "no sizes of $cell: run make views"
        }
        set $cell [sartrim::read_dict $path]
    }
    set spec [project_spec]
    if {![dict exists $spec corners $corner] || ![dict exists $ibias predicted corners $corner i1_na]} {
        sartrim::fail "ibias sizes" "no I1 at corner $corner"
    }
    set mim [sartrim::need "ampdet sizes" $ampdet mim dict]
    set cap [sartrim::engine::mim_cap [dict get $mim units] [dict get $mim side_um] [dict get $spec corners $corner cap]]
    return [expr {1e3 * [dict get $ibias predicted corners $corner i1_na] * 1e-9 / $cap * 1e-6}]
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

# The attack alone at one corner without mismatch, with a given maximum
# step and simulator options, from the extracted cells, in its own folder:
# the deck of tests/bench_step.test and tests/cases/speed/attack_step.tcl.
# Returns the deck's path.
proc sartrim::bench::attack_study {folder corner step options} {
    set values [dict get [project_spec] corners $corner]
    set facts [ampdet_facts]
    file mkdir $folder
    set header "[sartrim::engine::model_header $values].temp [dict get $values temp]\n"
    if {$options ne ""} {
        append header ".option $options\n"
    }
    sartrim::write_text [file join $folder header.spice] $header
    set environment [dict create header [file join $folder header.spice] netlist [study_cells $folder] \
        vdd [dict get $values vdd]]
    set code [held_code [dict get $facts table] [dict get $values process] [dict get $values res] nominal none \
        [dict get $facts bits]]
    set deck [file join $folder attack.sp]
    sartrim::write_text $deck [attack_deck $environment $code [dict get $facts bits] [dict get $facts vcm] $step]
    return $deck
}

# Vo over the last 'periods' carrier periods of the attack in the deck's
# folder, and t90 against it, in mV and ns.
proc sartrim::bench::attack_figures {deck periods} {
    lassign [read_wave [file join [file dirname $deck] attack.txt] 2] time vo
    set area [integral $time $vo]
    set end [dict get [attack_times] end]
    set mean [window_mean $time $area [period] [expr {$end - $periods * [period]}] $end]
    set t90 [t90 $time $area [period] [dict get [attack_times] start] $mean]
    return [dict create vo_mv [expr {1e3 * $mean}] t90_ns [expr {1e9 * $t90}]]
}
