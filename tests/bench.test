source [file join [file dirname [file normalize [info script]]] common.tcl]
set period 2.5e-9

# A ramp from 'start' at 'slope' V/s up to 'top', with a carrier ripple of
# zero mean over each period, sampled 'points' times a period.
proc ramp {start slope top ripple periods {points 100}} {
    set times {}
    set values {}
    set step [expr {$::period / $points}]
    for {set i 0} {$i <= $periods * $points} {incr i} {
        set t [expr {$i * $step}]
        set v [expr {$t < $start ? 0.0 : min($top, $slope * ($t - $start))}]
        set v [expr {$v + $ripple * sin(2.0 * acos(-1) * $t / $::period)}]
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# Output of a trim deck with one value a code, in volts.
proc trim_output {values} {
    set text "Circuit: trim\n"
    set code 0
    foreach value $values {
        append text "vo$code = $value\n"
        incr code
    }
    return $text
}

proc table {lines} {
    set path [file join [temporaryDirectory] codes_[incr ::tableCount].csv]
    sartrim::write_text $path "[join $lines \n]\n"
    return $path
}

set header "cell,process,passives,sample,seed,code,vo_mv"

# WAVEFORM MEASURES

test bench-1 {the whole-period mean of a sine on an offset is the offset} -body {
    lassign [ramp 0 0 0 0.2 10] times values
    set values [lmap v $values {expr {$v + 0.1}}]
    set area [sartrim::harness::integral $times $values]
    format %.6f [sartrim::harness::window_mean $times $area $period [expr {2 * $period}] [expr {6 * $period}]]
} -result 0.100000

test bench-2 {a window of a partial period fails} -body {
    lassign [ramp 0 0 0 0.2 10] times values
    set area [sartrim::harness::integral $times $values]
    error_of {sartrim::harness::window_mean $times $area $period $period [expr {3.5 * $period}]}
} -match glob -result {SARTRIM: bench: a window of 2.5 periods is not a whole number of periods}

test bench-7 {droop just under and just past the droop limit, against a hand figure} -body {
    set limit [limit droop max]
    set result {}
    foreach after {0.3802 0.3798} {
        set droop [sartrim::ampdet::droop 0.4 $after]
        lappend result [format %.3f $droop] [expr {$droop <= $limit}]
    }
    set result
} -result {4.950 1 5.050 0}

test bench-8 {droop of a held value that is not positive fails} -body {
    error_of {sartrim::ampdet::droop -0.001 -0.002}
} -match glob -result {SARTRIM: bench: the held Vo of -0.001 V is not positive}

# OUTPUT

test bench-14 {the trim search picks the least |Vo|, with unequal values in both orders} -body {
    set low {-0.0096 -0.0072 -0.0051 -0.0003 0.0004 0.0023 0.0041 0.0060}
    set high {-0.0096 -0.0072 -0.0051 -0.0004 0.0003 0.0023 0.0041 0.0060}
    list [sartrim::ampdet::pick_code [trim_output $low] 3 trim.out] \
        [sartrim::ampdet::pick_code [trim_output $high] 3 trim.out]
} -result {{3 -0.3} {4 0.3}}

test bench-15 {codes at both ends of the range can win} -body {
    list [lindex [sartrim::ampdet::pick_code [trim_output {0.0001 0.002 0.004 0.006 0.008 0.01 0.012 0.014}] 3 t] 0] \
        [lindex [sartrim::ampdet::pick_code [trim_output {-0.014 -0.012 -0.01 -0.008 -0.006 -0.004 -0.002 -0.0001}] 3 t] 0]
} -result {0 7}

test bench-16 {a trim output with a value missing, garbled or printed twice fails} -body {
    set full {-0.0096 -0.0072 -0.0051 -0.0003 0.0004 0.0023 0.0041 0.0060}
    set missing [regsub -line {^vo5 = .*$} [trim_output $full] {}]
    set garbled [regsub -line {^vo5 = .*$} [trim_output $full] {vo5 = nan}]
    set twice "[trim_output $full]vo2 = 0.001\n"
    list [error_of {sartrim::ampdet::pick_code $missing 3 trim.out}] \
        [error_of {sartrim::ampdet::pick_code $garbled 3 trim.out}] \
        [error_of {sartrim::ampdet::pick_code $twice 3 trim.out}] \
        [error_of {sartrim::ampdet::pick_code "" 3 trim.out}]
} -result {{SARTRIM: trim.out: ngspice printed 0 values of vo5, expected 1} {SARTRIM: trim.out: vo5 is 'nan', not a number} {SARTRIM: trim.out: ngspice printed 2 values of vo2, expected 1} {SARTRIM: trim.out: ngspice printed 0 values of vo0, expected 1}}

test bench-17 {a missing, empty or garbled waveform file fails} -body {
    set garbled [file join [temporaryDirectory] garbled.txt]
    sartrim::write_text $garbled "time vo outn\n0 0.1 0.49\n1e-12 x 0.49\n"
    set empty [file join [temporaryDirectory] empty.txt]
    sartrim::write_text $empty ""
    list [string match *cannot* [error_of {sartrim::harness::read_wave [file join [temporaryDirectory] none.txt] 2}]] \
        [string match SARTRIM* [error_of {sartrim::harness::read_wave $garbled 2}]] \
        [string match SARTRIM* [error_of {sartrim::harness::read_wave $empty 2}]]
} -result {1 1 1}

test bench-18 {a waveform whose time runs backwards fails} -body {
    set path [file join [temporaryDirectory] backwards.txt]
    sartrim::write_text $path "time vo\n0 0.1\n2e-12 0.1\n1e-12 0.1\n"
    error_of {sartrim::harness::read_wave $path}
} -match glob -result {*time runs backwards*}

# TRIM TABLE

test bench-19 {the held code is the row of the corner's process, passives and sample} -body {
    set path [table [list "# generated" $header ampdet,tt,nominal,nominal,none,5,0.719 ampdet,ss,high,nominal,none,6,0.026 \
        ampdet,ff,low,nominal,none,4,-0.502 ampdet,tt,nominal,7,7,3,-0.211]]
    list [sartrim::trim::held_code $path ampdet tt nominal nominal none 3] [sartrim::trim::held_code $path ampdet ss high nominal none 3] \
        [sartrim::trim::held_code $path ampdet ff low nominal none 3] [sartrim::trim::held_code $path ampdet tt nominal 7 7 3]
} -result {5 6 4 3}

test bench-20 {a missing entry, a sample without a row or a code too wide for the bank stops the bench} -body {
    set path [table [list $header ampdet,tt,nominal,nominal,none,5,0.719 ampdet,ss,high,nominal,none,9,0.026]]
    list [error_of {sartrim::trim::held_code $path ampdet ff low nominal none 3}] \
        [string match *sample\ 7:* [error_of {sartrim::trim::held_code $path ampdet tt nominal 7 7 3}]] \
        [string match *does\ not\ fit* [error_of {sartrim::trim::held_code $path ampdet ss high nominal none 3}]]
} -match glob -result {{SARTRIM: *: no trim code of ampdet for process ff, passives low, sample nominal: run make trim,*} 1 1}

test bench-21 {a table with a duplicated, garbled or short row, or no header, fails} -body {
    set rows [list ampdet,tt,nominal,nominal,none,5,0.719]
    list [string match *second\ row* [error_of {sartrim::trim::read_codes [table [list $header {*}$rows {*}$rows]]}]] \
        [string match *garbled* [error_of {sartrim::trim::read_codes [table [list $header ampdet,tt,nominal,nominal,none,five,0.7]]}]] \
        [string match *garbled* [error_of {sartrim::trim::read_codes [table [list $header ampdet,tt,medium,nominal,none,5,0.7]]}]] \
        [string match *7\ fields* [error_of {sartrim::trim::read_codes [table [list $header ampdet,tt,nominal,none,5,0.7]]}]] \
        [string match *first\ row* [error_of {sartrim::trim::read_codes [table $rows]}]] \
        [string match *first\ row* [error_of {sartrim::trim::read_codes [table [list process,passives,sample,seed,code,vo_mv tt,nominal,nominal,none,5,0.7]]}]] \
        [string match *cannot* [error_of {sartrim::trim::read_codes [file join [temporaryDirectory] none.csv]}]]
} -result {1 1 1 1 1 1 1}

test bench-22 {a row written by the search reads back} -body {
    set path [table [list $header [sartrim::trim::code_row ampdet ss high 12 12 3 -0.51234]]]
    sartrim::trim::read_codes $path
} -result {{ampdet ss high 12} {seed 12 code 3 vo_mv -0.512}}

test bench-27 {a seed column that does not fit its sample is garbled} -body {
    lmap row {ampdet,tt,nominal,nominal,4,5,0.7 ampdet,tt,nominal,4,none,5,0.7 ampdet,tt,nominal,4,0,5,0.7 ampdet,tt,nominal,4,x,5,0.7 ampdet,tt,nominal,0,none,5,0.7} {
        string match *garbled* [error_of {sartrim::trim::read_codes [table [list $header $row]]}]
    }
} -result {1 1 1 1 1}

test bench-28 {a code found under another draw stops the bench, in both directions} -body {
    set path [table [list $header ampdet,tt,nominal,nominal,none,5,0.719 ampdet,tt,nominal,3,3,4,0.2]]
    list [error_of {sartrim::trim::held_code $path ampdet tt nominal 3 30003 3}] \
        [string match *found\ under\ seed\ none* [error_of {sartrim::trim::held_code $path ampdet tt nominal nominal 1 3}]] \
        [string match *found\ under\ seed\ 3* [error_of {sartrim::trim::held_code $path ampdet tt nominal 3 none 3}]]
} -match glob -result {{SARTRIM: *: the code of ampdet for process tt, passives nominal, sample 3 was found under seed 3, and this run draws seed 30003: run make trim with the same draw} 1 1}

test bench-32 {rows of two cells share the table, and each bench reads its own cell's row} -body {
    set path [table [list $header ampdet,tt,nominal,nominal,none,5,0.719 slicer,tt,nominal,nominal,none,12,0.150 \
        slicer,tt,nominal,7,7,3,-0.040 ampdet,tt,nominal,7,7,2,0.100]]
    list [sartrim::trim::held_code $path ampdet tt nominal nominal none 3] [sartrim::trim::held_code $path slicer tt nominal nominal none 4] \
        [sartrim::trim::held_code $path slicer tt nominal 7 7 4] [sartrim::trim::held_code $path ampdet tt nominal 7 7 3] \
        [string match *does\ not\ fit* [error_of {sartrim::trim::held_code $path slicer tt nominal nominal none 3}]] \
        [error_of {sartrim::trim::held_code $path slicer ss high nominal none 4}]
} -match glob -result {5 12 3 2 1 {SARTRIM: *: no trim code of slicer for process ss, passives high, sample nominal: *}}

test bench-33 {a row of one cell stands in for no other cell, and a garbled cell name fails} -body {
    set path [table [list $header slicer,ff,low,nominal,none,12,0.150]]
    list [string match *no\ trim\ code\ of\ ampdet* [error_of {sartrim::trim::held_code $path ampdet ff low nominal none 3}]] \
        [string match *garbled* [error_of {sartrim::trim::read_codes [table [list $header Slicer,ff,low,nominal,none,12,0.150]]}]] \
        [string match *garbled* [error_of {sartrim::trim::read_codes [table [list $header ,ff,low,nominal,none,12,0.150]]}]] \
        [string match *second\ row* [error_of {sartrim::trim::read_codes [table [list $header slicer,ff,low,nominal,none,12,0.1 slicer,ff,low,nominal,none,11,0.2]]}]]
} -result {1 1 1 1}

proc header_with {text} {
    set path [file join [temporaryDirectory] seeded.spice]
    sartrim::write_text $path $text
    return $path
}

test bench-29 {the draw of a header: its seed with mismatch on, none with it off or absent} -body {
    list [sartrim::harness::header_seed [header_with ".param MC_MM_SWITCH=1\n.include x\n.option seed=17 abstol=1e-4\n"]] \
        [sartrim::harness::header_seed [header_with ".param MC_MM_SWITCH=0\n.option seed=1 abstol=1e-4\n"]] \
        [sartrim::harness::header_seed [header_with ".option seed=1\n"]] \
        [sartrim::harness::header_seed [header_with ".param MC_MM_SWITCH=1\n.option seed=3\n.param MC_MM_SWITCH=1\n.options reltol=1e-4 seed=4\n"]]
} -result {17 none none 4}

test bench-30 {a header with mismatch on and no seed, a garbled seed or a garbled switch fails} -body {
    list [error_of {sartrim::harness::header_seed [header_with ".param MC_MM_SWITCH=1\n.option abstol=1e-4\n"]}] \
        [string match *not\ a\ positive* [error_of {sartrim::harness::header_seed [header_with ".param MC_MM_SWITCH=1\n.option seed=x\n"]}]] \
        [string match *not\ 0\ or\ 1* [error_of {sartrim::harness::header_seed [header_with ".param MC_MM_SWITCH=2\n.option seed=3\n"]}]] \
        [string match *cannot* [error_of {sartrim::harness::header_seed [file join [temporaryDirectory] none.spice]}]]
} -match glob -result {{SARTRIM: *: mismatch is on (MC_MM_SWITCH=1) but no .option sets its seed} 1 1 1}

# RUN ENVIRONMENT

proc with_environment {values script} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    foreach {name value} $values {
        set ::env(SIGNOFF_$name) $value
    }
    set status [catch {uplevel 1 $script} result options]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    return -options $options $result
}

set header_file [file join [temporaryDirectory] header.spice]
set netlist_file [file join [temporaryDirectory] cells.spice]
sartrim::write_text $header_file "* header\n"
sartrim::write_text $netlist_file "* cells\n"
set good [list HEADER $header_file NETLIST $netlist_file DIR [temporaryDirectory] CORNER ss_cold PROCESS ss \
    VDD 1.71 TEMP -40 RES high CAP high SEED ""]

test bench-23 {the run environment gives the corner's key, nominal without a seed} -body {
    with_environment $good {
        set environment [sartrim::harness::environment]
        list [dict get $environment process] [dict get $environment passives] [dict get $environment sample]
    }
} -result {ss high nominal}

test bench-24 {a missing variable, a garbled seed or unequal passives fail} -body {
    set missing [dict remove $good NETLIST]
    set seed [dict replace $good SEED x1]
    set passives [dict replace $good CAP low]
    list [with_environment $missing {error_of {sartrim::harness::environment}}] \
        [with_environment $seed {error_of {sartrim::harness::environment}}] \
        [with_environment $passives {error_of {sartrim::harness::environment}}]
} -result {{SARTRIM: bench: SIGNOFF_NETLIST is not set: run the bench through signoff} {SARTRIM: bench: SIGNOFF_SEED 'x1' is not a sample number} {SARTRIM: bench: res 'high' and cap 'low' differ; the trim table keys one passives word}}

test bench-31 {a sample's run takes its draw from the header, and a header that disagrees with SIGNOFF_SEED fails} -body {
    set drawn [header_with ".param MC_MM_SWITCH=1\n.option seed=12\n"]
    set sample [dict replace $good SEED 12 HEADER $drawn]
    list [with_environment $sample {dict get [sartrim::harness::environment] sample}] \
        [with_environment $sample {dict get [sartrim::harness::environment] drawn}] \
        [with_environment [dict replace $good HEADER $drawn] {error_of {sartrim::harness::environment}}] \
        [with_environment [dict replace $good SEED 12] {error_of {sartrim::harness::environment}}]
} -result {12 12 {SARTRIM: bench: a run without SIGNOFF_SEED has mismatch on in its header, seed 12} {SARTRIM: bench: SIGNOFF_SEED is 12, but the header leaves mismatch off}}

test bench-25 {a netlist without the cell's subcircuit stops the deck} -body {
    error_of {sartrim::harness::subckt_ports "* cells\n.subckt other A B\n.ends\n" ampdet}
} -result {SARTRIM: bench: the netlist has no subcircuit ampdet}

test bench-26 {a port without a bench net stops the deck} -body {
    error_of {sartrim::harness::instance det ampdet {IN REF XYZ} {IN in REF ref}}
} -result {SARTRIM: bench: no bench net for port XYZ of ampdet}

cleanupTests
