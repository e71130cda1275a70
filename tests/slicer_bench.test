source [file join [file dirname [file normalize [info script]]] common.tcl]
set vdd 1.8
set period 20e-9
set header "cell,process,passives,sample,seed,code,vo_mv"

# CLK and Q of a four-cycle run as wrdata writes them, sampled every 20 ps.
# CLK follows the bench's timing. Q starts at the first of 'levels' (one a
# cycle) and moves to each next one on a 200 ps ramp whose midpoint lies
# 'delay' after the 50 % point of that cycle's rising edge.
proc cycles_wave {levels delays {step 20e-12}} {
    set edge $sartrim::slicer::edge
    set stop [expr {[sartrim::slicer::read_time $::period 4] + $edge}]
    set moves {}
    set level [lindex $levels 0]
    for {set cycle 2} {$cycle <= 4} {incr cycle} {
        set next [lindex $levels $cycle-1]
        if {$next != $level} {
            set middle [expr {[sartrim::slicer::edge_start $::period $cycle] + $edge / 2.0 + [lindex $delays $cycle-2]}]
            lappend moves [list [expr {$middle - 100e-12}] [expr {$middle + 100e-12}] $level $next]
        }
        set level $next
    }
    set text "time v(clk) v(q)\n"
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set phase [expr {fmod($t - $sartrim::slicer::first_edge + 10 * $::period, $::period)}]
        if {$phase < $edge} {
            set clk [expr {$::vdd * $phase / $edge}]
        } elseif {$phase < $::period / 2.0} {
            set clk $::vdd
        } elseif {$phase < $::period / 2.0 + $edge} {
            set clk [expr {$::vdd * (1.0 - ($phase - $::period / 2.0) / $edge)}]
        } else {
            set clk 0.0
        }
        if {$t < $sartrim::slicer::first_edge} {
            set clk 0.0
        }
        set q [expr {[lindex $levels 0] * $::vdd}]
        foreach move $moves {
            lassign $move from to before after
            if {$t >= $to} {
                set q [expr {$after * $::vdd}]
            } elseif {$t > $from} {
                set q [expr {$::vdd * ($before + ($after - $before) * ($t - $from) / ($to - $from))}]
            }
        }
        append text [format "%.9e %.9e %.9e\n" $t $clk $q]
    }
    set path [file join [temporaryDirectory] cycles_[incr ::waveCount].txt]
    sartrim::write_text $path $text
    return $path
}

# Stand-in slicer: Q high where Vo passes an offset that falls by 'step'
# a code from 'base' at code 0
proc stand_in {base step code vo} {
    return [expr {$vo > $base - $step * $code}]
}

# The bench's search on the stand-in: the highest code with Q low at
# Vo = 0, then the nearer of it and the next by bisection.
proc stand_in_trim {base step} {
    set range $sartrim::slicer::trim_range
    set steps $sartrim::slicer::trim_steps
    set found [sartrim::slicer::approximate 4 [list apply {{base step bit code} {stand_in $base $step $code 0.0}} $base $step]]
    set lower [expr {min($found, 14)}]
    set offsets {}
    foreach code [list $lower [expr {$lower + 1}]] {
        lappend offsets [sartrim::slicer::bisect -$range $range $steps \
            [list apply {{base step code index vo} {stand_in $base $step $code $vo}} $base $step $code] stand-in]
    }
    lassign [sartrim::slicer::nearest $lower {*}$offsets] code offset
    return [list $found $code [format %.1f [expr {1e3 * $offset}]]]
}

proc table {lines} {
    set path [file join [temporaryDirectory] codes_[incr ::tableCount].csv]
    sartrim::write_text $path "[join $lines \n]\n"
    return $path
}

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

# Output lines of a bisection that the control script would echo
proc bisection_output {name decisions {low -0.05} {high 0.05}} {
    set text ""
    set step 0
    foreach high_q $decisions {
        set vo [expr {($low + $high) / 2.0}]
        append text [format "trace %s %d %.6g %s\n" $name $step $vo [expr {$high_q ? "1.8" : "2.87e-07"}]]
        if {$high_q} {
            set high $vo
        } else {
            set low $vo
        }
        incr step
    }
    append text [format "point %s %.6g\n" $name [expr {($low + $high) / 2.0}]]
    return $text
}

# WAVEFORM MEASURES

test slicer-1 {decision times on a built waveform: Q rises in cycle 3 and falls in cycle 4, 50 % of CLK to 50 % of Q} -body {
    set path [cycles_wave {0 0 1 0} {0 2.5e-9 3.1e-9}]
    lmap value [sartrim::slicer::cycle_run $path $vdd $period test] {format %.4f [expr {1e9 * $value}]}
} -result {2.5000 3.1000}

test slicer-2 {a wrong decision fails and is never a long delay} -body {
    list [error_of {sartrim::slicer::cycle_run [cycles_wave {0 0 0 0} {0 0 0}] $vdd $period case}] \
        [error_of {sartrim::slicer::cycle_run [cycles_wave {0 1 1 0} {1e-9 0 2e-9}] $vdd $period case}] \
        [error_of {sartrim::slicer::cycle_run [cycles_wave {0 0 1 1} {0 2e-9 0}] $vdd $period case}] \
        [error_of {sartrim::slicer::cycle_run [cycles_wave {1 1 0 1} {0 2e-9 2e-9}] $vdd $period case}]
} -result {{SARTRIM WRONG: case, cycle 3: wrong decision: Q stays low to the end of the evaluation} {SARTRIM WRONG: case: wrong decision: Q high in cycle 2, where it must be low} {SARTRIM WRONG: case, cycle 4: wrong decision: Q stays high to the end of the evaluation} {SARTRIM WRONG: case: wrong decision: Q high in cycle 2, where it must be low}}

# The evaluation ends 9.85 ns after the 50 % point of CLK. Q's ramp
# reaches 90 % of VDD 80 ps after its midpoint.
test slicer-3 {a decision just inside the evaluation counts, and one just past it is wrong} -body {
    set inside [sartrim::slicer::cycle_run [cycles_wave {0 0 1 0} {0 9.76e-9 2e-9}] $vdd $period case]
    list [format %.2f [expr {1e9 * [lindex $inside 0]}]] \
        [error_of {sartrim::slicer::cycle_run [cycles_wave {0 0 1 0} {0 9.78e-9 2e-9}] $vdd $period case}] \
        [error_of {sartrim::slicer::cycle_run [cycles_wave {0 0 1 0} {0 9.95e-9 2e-9}] $vdd $period case}]
} -result {9.76 {SARTRIM WRONG: case, cycle 3, Q as the evaluation ends: wrong decision: Q is 1.53 V, between the rails} {SARTRIM WRONG: case, cycle 3: wrong decision: Q stays low to the end of the evaluation}}

test slicer-4 {Q within 10 % of a rail is a decision, and just past it is none} -body {
    list [sartrim::slicer::decision 0.18 $vdd q] [sartrim::slicer::decision 1.62 $vdd q] \
        [error_of {sartrim::slicer::decision 0.1801 $vdd q}] [error_of {sartrim::slicer::decision 1.6199 $vdd q}]
} -result {0 1 {SARTRIM: q: Q is 0.1801 V, between the rails: no decision} {SARTRIM: q: Q is 1.62 V, between the rails: no decision}}

test slicer-5 {a run that ends before the fourth decision, or a missing or garbled waveform, fails} -body {
    set short [file join [temporaryDirectory] short.txt]
    sartrim::write_text $short "time v(clk) v(q)\n0 0 0\n1e-9 0 0\n2e-9 0 0\n"
    set garbled [file join [temporaryDirectory] garbled.txt]
    sartrim::write_text $garbled "time v(clk) v(q)\n0 0 0\n1e-9 x 0\n2e-9 0 0\n"
    list [string match "*before the fourth decision*" [error_of {sartrim::slicer::cycle_run $short $vdd $period case}]] \
        [string match "SARTRIM*not a number" [error_of {sartrim::slicer::cycle_run $garbled $vdd $period case}]] \
        [string match "SARTRIM*cannot read*" [error_of {sartrim::slicer::cycle_run [file join [temporaryDirectory] none.txt] $vdd $period case}]]
} -result {1 1 1}

# SEARCHES

test slicer-6 {the bisection finds a flip within half its last bracket on either side of zero} -body {
    lmap flip {0.00321 -0.017654 0.0} {
        set found [sartrim::slicer::bisect -0.05 0.05 11 [list apply {{flip step vo} {expr {$vo > $flip}}} $flip] test]
        expr {abs($found - $flip) <= 0.1 / 2048 / 2}
    }
} -result {1 1 1}

test slicer-7 {a flip just inside either end of the range is found, and just past it fails} -body {
    set result {}
    foreach flip {0.0499 -0.0499} {
        set found [sartrim::slicer::bisect -0.05 0.05 11 [list apply {{flip step vo} {expr {$vo > $flip}}} $flip] test]
        lappend result [format %.2f [expr {1e3 * $found}]]
    }
    foreach flip {0.0501 -0.0501} {
        lappend result [error_of {sartrim::slicer::bisect -0.05 0.05 11 [list apply {{flip step vo} {expr {$vo > $flip}}} $flip] test}]
    }
    set result
} -result {49.88 -49.88 {SARTRIM: test: Q flips at or past the high end of -0.05 to 0.05 V} {SARTRIM: test: Q flips at or past the low end of -0.05 to 0.05 V}}

# A stand-in whose step is 1.2 mV, placed so that the codes beside the flip
# sit at +0.2 and -1.0 mV, then at +1.0 and -0.2 mV.
test slicer-8 {the search holds the nearer of the two codes around the flip, with unequal offsets in both orders} -body {
    list [stand_in_trim [expr {0.0002 + 7 * 0.0012}] 0.0012] [stand_in_trim [expr {0.0010 + 7 * 0.0012}] 0.0012]
} -result {{7 7 0.2} {7 8 -0.2}}

test slicer-9 {at the ends of the DAC the search holds code 0 or 15} -body {
    list [stand_in_trim -0.004 0.0012] [stand_in_trim [expr {0.0005 + 15 * 0.0012}] 0.0012]
} -result {{0 0 -4.0} {15 15 0.5}}

test slicer-10 {a code above its neighbour that does not lower the offset fails} -body {
    error_of {sartrim::slicer::nearest 7 0.0010 0.0011}
} -result {SARTRIM: trim: code 8 flips at 0.0011 V, not below code 7 at 0.001 V: a higher code must favour Q high}

# OUTPUT

test slicer-11 {a bisection is replayed on its printed decisions, and the printed flip must agree} -body {
    set output [bisection_output held {1 0 0 1 1 0 1 0 0 1 1}]
    set records [sartrim::slicer::records $output out]
    set flip [sartrim::slicer::replayed_flip $records held -0.05 0.05 11 $vdd out]
    set wrong [regsub -line {^point held .*$} $output "point held 0.001"]
    list [format %.5f [expr {1e3 * $flip}]] \
        [error_of {sartrim::slicer::replayed_flip [sartrim::slicer::records $wrong out] held -0.05 0.05 11 $vdd out}]
} -match glob -result {-10.32715 {SARTRIM: out: the flip of held is 0.001 V in the deck and -0.0103271* V from its decisions}}

test slicer-12 {a printed Vo just inside the trace tolerance passes, and just past it fails} -body {
    set inside [regsub -line {^trace held 1 -0.025 } [bisection_output held {1 0 0 1 1 0 1 0 0 1 1}] "trace held 1 -0.0249999 "]
    set past [regsub -line {^trace held 1 -0.025 } [bisection_output held {1 0 0 1 1 0 1 0 0 1 1}] "trace held 1 -0.0249997 "]
    list [format %.5f [expr {1e3 * [sartrim::slicer::replayed_flip [sartrim::slicer::records $inside out] held -0.05 0.05 11 $vdd out]}]] \
        [error_of {sartrim::slicer::replayed_flip [sartrim::slicer::records $past out] held -0.05 0.05 11 $vdd out}]
} -result {-10.32715 {SARTRIM: out, bisection held: step 1 tried -0.0249997 V where the bisection puts -0.025 V}}

test slicer-13 {a garbled, missing, repeated or undecided line of the ngspice output fails} -body {
    set good [bisection_output held {1 0 0 1 1 0 1 0 0 1 1}]
    set garbled [regsub -line {^trace held 3 (\S+) \S+$} $good {trace held 3 \1 nan}]
    set missing [regsub -line {^trace held 3 .*\n} $good ""]
    set short [regsub -line {^trace held 10 .*\n} $good ""]
    set twice "$good[format "point held %.6g\n" 0.0]"
    set undecided [regsub -line {^trace held 4 (\S+) \S+$} $good {trace held 4 \1 0.9}]
    list [error_of {sartrim::slicer::records $garbled out}] \
        [error_of {sartrim::slicer::records $missing out}] \
        [error_of {sartrim::slicer::replayed_flip [sartrim::slicer::records $short out] held -0.05 0.05 11 $vdd out}] \
        [error_of {sartrim::slicer::records $twice out}] \
        [error_of {sartrim::slicer::replayed_flip [sartrim::slicer::records $undecided out] held -0.05 0.05 11 $vdd out}] \
        [error_of {sartrim::slicer::replayed_flip [sartrim::slicer::records "" out] held -0.05 0.05 11 $vdd out}]
} -match glob -result {{SARTRIM: out: garbled line 'trace held 3 * nan'} {SARTRIM: out: step 4 of bisection held follows 3 steps} {SARTRIM: out: bisection held has 10 steps, not 11} {SARTRIM: out: point held printed twice} {SARTRIM: out, bisection held, step 4: Q is 0.9 V, between the rails: no decision} {SARTRIM: out, bisection held: ngspice printed no trace held}}

test slicer-14 {a trial of the search that ngspice left out or tried at another code fails} -body {
    set trials {{3 8 1.8} {2 4 2.9e-07} {1 6 2.9e-07} {0 7 2.9e-07}}
    list [sartrim::slicer::approximate 4 [list sartrim::slicer::recorded_trial $trials $vdd out]] \
        [error_of {sartrim::slicer::approximate 4 [list sartrim::slicer::recorded_trial [lrange $trials 0 2] $vdd out]}] \
        [error_of {sartrim::slicer::approximate 4 [list sartrim::slicer::recorded_trial [lreplace $trials 1 1 {2 12 2.9e-07}] $vdd out]}]
} -result {7 {SARTRIM: out: ngspice printed no trial of bit 0} {SARTRIM: out: bit 2 tried code 12 where the search puts 4}}

# TRIM TABLE AND DECKS

set header_file [file join [temporaryDirectory] header.spice]
set netlist_file [file join [temporaryDirectory] cells.spice]
sartrim::write_text $header_file "* header\n.option abstol=1e-4 reltol=1e-4\n"
sartrim::write_text $netlist_file ".subckt ibias VDD VSS NB IU\n.ends\n.subckt ampdet IN REF NB TD\[2\] TD\[1\] TD\[0\] VDD VSS OUTP OUTN\n.ends\n.subckt slicer OUTP OUTN THP THN CLK TS\[3\] TS\[2\] TS\[1\] TS\[0\] IU VDD VSS Q\n.ends\n"
set good [list HEADER $header_file NETLIST $netlist_file DIR [temporaryDirectory] CORNER ss_cold PROCESS ss \
    VDD 1.71 TEMP -40 RES high CAP high SEED ""]

test slicer-15 {the decision bench stops before any run where the table lacks the slicer's row or the detector's} -body {
    set noSlicer [table [list $header ampdet,ss,high,nominal,none,5,0.1 slicer,tt,nominal,nominal,none,8,0.1]]
    set noDetector [table [list $header slicer,ss,high,nominal,none,8,0.1]]
    with_environment $good {
        list [error_of {sartrim::slicer::bench decision $noSlicer}] [error_of {sartrim::slicer::bench decision $noDetector}] \
            [error_of {sartrim::slicer::bench trim_ts $noDetector}] [file exists [file join [temporaryDirectory] decision.sp]]
    }
} -match glob -result {{SARTRIM: *: no trim code of slicer for process ss, passives high, sample nominal: run make trim,*} {SARTRIM: *: no trim code of ampdet for process ss, passives high, sample nominal: *} {SARTRIM: *: no trim code of ampdet for process ss, passives high, sample nominal: *} 0}

test slicer-16 {the decks set ngspice's default tolerances after the header, one thread, and the step with its half} -body {
    with_environment $good {
        set environment [sartrim::harness::environment]
    }
    set facts [sartrim::slicer::facts [table [list $header]]]
    set deck [sartrim::slicer::decision_deck $environment $facts 5 8]
    set lines [split $deck \n]
    set header [lsearch -glob $lines ".include*header.spice*"]
    set option [lsearch -exact $lines ".option reltol=1e-3 abstol=1e-12 vntol=1e-6"]
    set steps [lsort -unique [lmap {line step} [regexp -all -inline -line {^tran \S+ \S+ 0 (\S+)$} $deck] {set step}]]
    list [expr {$option > $header && $header >= 0}] [llength [lsearch -all -exact $lines "set num_threads=1"]] \
        $steps [regexp -all -line {^tran } $deck] [regexp -all -line {^cq q 0 5e-14$} $deck] \
        [regexp -line {^vclk clk 0 pulse\(0 1.71 1e-09 1e-10 1e-10 9.9e-09 2e-08\)$} $deck] \
        [regexp -line {^xslicer outp outn thp thn clk ts3 ts2 ts1 ts0 iu vdd 0 q slicer$} $deck]
} -result {1 1 {1e-11 2e-11} 8 1 1 1}

# A stand-in circuit with the bench's source names runs the control
# scripts in ngspice: a B source puts Q high where Vo passes an offset that
# falls 1.2 mV a code. The scripts' choices must be the Tcl searches' on
# the same decisions, with the codes beside the flip in both orders.
proc stand_in_deck {base} {
    set timing [sartrim::slicer::timing $::period 1e-9]
    set deck "stand-in slicer\nvvo_a vo_a 0 0\nvvo_b vo_b 0 0\nvcm_det cm_det 0 0\nvcm_thr cm_thr 0 0\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append deck "vts$bit ts$bit 0 0\n"
    }
    append deck "bcode code 0 v = (v(ts0) + 2 * v(ts1) + 4 * v(ts2) + 8 * v(ts3)) / $::vdd\n"
    append deck "bq q 0 v = v(vo_a) > ($base - 0.0012 * v(code)) ? $::vdd : 0\n"
    set body [sartrim::slicer::state]
    append body [sartrim::slicer::approximate_control 4 $sartrim::slicer::trim_range $sartrim::slicer::trim_steps $timing $::vdd]
    append body "let const.code = 0\n[sartrim::slicer::code_setter 4 $::vdd]"
    append body [sartrim::slicer::bisect_control zero -0.05 0.05 11 $timing $::vdd]
    append deck [sartrim::harness::control $body]
    set path [file join [temporaryDirectory] stand_in_[incr ::deckCount].sp]
    sartrim::write_text $path $deck
    return $path
}

test slicer-17 {the control scripts in ngspice choose as the Tcl searches do on the same decisions} -body {
    set result {}
    foreach base [list [expr {0.0002 + 7 * 0.0012}] [expr {0.0010 + 7 * 0.0012}]] {
        set output [sartrim::ngspice [stand_in_deck $base]]
        set records [sartrim::slicer::records $output stand-in]
        set found [sartrim::slicer::approximate 4 [list sartrim::slicer::recorded_trial [dict get $records trial] $vdd stand-in]]
        set lower [expr {min($found, 14)}]
        sartrim::slicer::same_value [lindex [sartrim::slicer::record $records point lower_code stand-in] 0] $lower "lower code" stand-in
        set offsets {}
        foreach name {lower upper} {
            lappend offsets [sartrim::slicer::replayed_flip $records $name -$sartrim::slicer::trim_range $sartrim::slicer::trim_range \
                $sartrim::slicer::trim_steps $vdd stand-in]
        }
        lassign [sartrim::slicer::nearest $lower {*}$offsets] code offset
        set zero [sartrim::slicer::replayed_flip $records zero -0.05 0.05 11 $vdd stand-in]
        lappend result $found $code [format %.1f [expr {1e3 * $offset}]] [expr {abs($zero - $base) <= 0.1 / 2048 / 2}]
    }
    set result
} -result {7 7 0.2 1 7 8 -0.2 1}

cleanupTests
