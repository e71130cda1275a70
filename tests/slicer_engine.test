source [file join [file dirname [file normalize [info script]]] common.tcl]
set spec [sartrim::spec::read [file join $root spec rxfe.tcl] $limits]
set topology [sartrim::topology::read [file join $root topology slicer.tcl]]
set fits [sartrim::slicer::kit_fits $spec $topology]
set sizes [sartrim::engine::cell_sizes slicer $spec]
set neighbours [sartrim::slicer::neighbour_sizes $spec]
set rows [sartrim::slicer::predict $spec $topology $sizes $fits]
set corner [dict get $spec corners tt]
set vdd [dict get $corner vdd]
set point [sartrim::slicer::operating_point $sizes [dict get $fits tt] corner]
set detector [dict get $fits tt detector]
set cm [dict get $fits tt levels corner]

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

proc row_value {rows corner figure} {
    foreach row $rows {
        if {[dict get $row corner] eq $corner && [dict get $row figure] eq $figure} {
            return [dict get $row value]
        }
    }
    error "no row $figure at $corner"
}

# Search ranges follow the predictions, six sigmas and twelve steps either side.
set tolerance 0.35                       ;# of the prediction, so that a factor of 2 either way fails
set monteCarlo [dict create groups 4 copies 25 steps 6 range [expr {6e-3 * [row_value $rows tt offset_sigma]}]]
set flips [dict create copies {0 8 15} steps 14 range [expr {12.0 * [dict get $point step_v]}]]
set cycle {evaluation 3e-9 reset 1.5e-9 edge 100e-12}

# NETLISTS

# Schematics from the sizes that the predictions took, netlisted by xschem once for the file
proc netlist {cell} {
    global netlists
    if {![info exists netlists($cell)]} {
        set topology [sartrim::topology::read [sartrim::cells::topology_path $cell]]
        set sizes [expr {$cell eq "slicer" ? $::sizes : [dict get $::neighbours $cell]}]
        set schematic [file join [temporaryDirectory] $cell.sch]
        sartrim::write_text $schematic [sartrim::xschem::schematic $topology \
            [sartrim::${cell}::instances $sizes $topology] slicer_engine]
        set path [sartrim::xschem::netlist $schematic [temporaryDirectory]]
        set netlists($cell) [list $path [sartrim::harness::subckt_ports [sartrim::read_text $path] $cell]]
    }
    return $netlists($cell)
}

proc includes {cells} {
    set text ""
    foreach cell $cells {
        append text ".include [lindex [netlist $cell] 0]\n"
    }
    return $text
}

# The slicer with the load on Q. The SR latch sits metastable at the
# operating point, and its fall to one side moved the first decision by
# about 10 mV, so .ic starts it with Q low.
proc slicer_copy {name nets {code 8}} {
    global vdd sizes
    for {set bit 0} {$bit < [llength [dict get $sizes dac bits]]} {incr bit} {
        dict set nets "TS\[$bit\]" [expr {($code >> $bit) & 1 ? "high" : 0}]
    }
    dict set nets VSS 0
    set text [sartrim::harness::instance $name slicer [lindex [netlist slicer] 1] $nets]
    append text "c$name [dict get $nets Q] 0 [dict get $::spec range q_load_ff]f\n"
    append text ".ic v(x$name.qi)=0 v(x$name.qb)=$vdd\n"
    return $text
}

proc ibias_copy {name nets} {
    dict set nets VSS 0
    return [sartrim::harness::instance $name ibias [lindex [netlist ibias] 1] $nets]
}

# BISECTION

# One clock cycle a step: each copy's decision is read at a stop just
# before CLK falls and its input moved there, so that the whole search is
# one transient from one operating point.
proc bisection_deck {title header circuit count range steps} {
    global vdd cycle
    dict with cycle {}
    set period [expr {$evaluation + $reset}]
    set deck "$title\n$header.option klu\n"
    append deck "vhigh high 0 $vdd\nvclk clk 0 pulse(0 $vdd $edge $edge $edge [expr {$evaluation - $edge}] $period)\n"
    append deck $circuit
    set body "setplot const\n"
    for {set i 0} {$i < $count} {incr i} {
        append body "let low$i = [expr {-$range}]\nlet high$i = $range\nlet middle$i = 0\n"
    }
    set saves {}
    for {set i 0} {$i < $count} {incr i} {
        lappend saves v(xs$i.a) v(xs$i.b)
    }
    append body "save [join $saves]\n"
    for {set step 0} {$step < $steps} {incr step} {
        append body "stop when time = [expr {$step * $period + $evaluation + $edge / 2.0}]\n"
    }
    append body "tran 100p [expr {$steps * $period}]\nrepeat $steps\n"
    for {set i 0} {$i < $count} {incr i} {
        append body "let up$i = v(xs$i.a)\[length(time)-1\] gt v(xs$i.b)\[length(time)-1\]\n"
        append body "let const.high$i = up$i * middle$i + (1 - up$i) * high$i\n"
        append body "let const.low$i = up$i * low$i + (1 - up$i) * middle$i\n"
        append body "let const.middle$i = (low$i + high$i) / 2\n"
        append body "alter vp$i dc = middle$i / 2\nalter vn$i dc = middle$i / 2\n"
    }
    append body "resume\nend\n"
    for {set i 0} {$i < $count} {incr i} {
        append body "echo \"flip $i \$&low$i \$&high$i\"\n"
    }
    append body "rusage totalcputime\n"
    append deck [sartrim::harness::control $body]
    return $deck
}

# Flip points in V, one a copy; a bracket left at an end of the range fails
proc read_flips {output count range where} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set lines [regexp -all -inline -line "^flip $i (\\S+) (\\S+)\$" $output]
        if {[llength $lines] != 3} {
            sartrim::fail $where "ngspice printed [expr {[llength $lines] / 3}] brackets for copy $i, expected 1"
        }
        lassign [lrange $lines 1 2] low high
        if {![sartrim::finite $low] || ![sartrim::finite $high] || $high <= $low} {
            sartrim::fail $where "copy $i ends with the bracket '$low' to '$high'"
        }
        if {$low <= -$range || $high >= $range} {
            sartrim::fail $where "copy $i did not flip within +- [expr {1e3 * $range}] mV"
        }
        lappend result [expr {($low + $high) / 2.0}]
    }
    return $result
}

# Mean and sigma, with Sheppard's correction for the bisection's last bracket
proc sample_sigma {values bracket} {
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ([llength $values] - 1) - $bracket ** 2 / 12.0)}]]
}

# Copies with mismatch on, each group under its own seed, three runs at a
# time. IU comes from ideal sinks at the drawn ibias's current into MR.
proc monte_carlo {} {
    global monteCarlo corner vdd cm point
    dict with monteCarlo {}
    set decks {}
    for {set group 0} {$group < $groups} {incr group} {
        set circuit "vdd vdd 0 $vdd\nvcm cm 0 $cm\n"
        for {set i 0} {$i < $copies} {incr i} {
            append circuit "vp$i outp$i cm 0\nvn$i cm outn$i 0\niiu$i iu$i 0 [dict get $point iu_a]\n"
            append circuit [slicer_copy s$i [list OUTP outp$i OUTN outn$i THP cm THN cm CLK clk IU iu$i VDD vdd Q q$i]]
        }
        set deck [file join [temporaryDirectory] monte_carlo_[expr {$group + 1}].sp]
        sartrim::write_text $deck [bisection_deck "slicer offsets, seed [expr {$group + 1}]" \
            [sartrim::harness::model_header $corner -temp [dict get $corner temp] -seed [expr {$group + 1}]] \
            "[includes slicer]$circuit" $copies $range $steps]
        lappend decks $deck
    }
    set values {}
    set seconds 0.0
    foreach batch [list [lrange $decks 0 2] [lrange $decks 3 end]] {
        set running {}
        foreach deck $batch {
            lappend running $deck [sartrim::ngspice_start $deck]
        }
        foreach {deck channel} $running {
            set output [sartrim::ngspice_finish $deck $channel]
            lappend values [read_flips $output $copies $range $deck]
            if {![regexp -line {^Total elapsed time \(seconds\) = (\S+)} $output -> elapsed]} {
                sartrim::fail $deck "ngspice printed no elapsed time"
            }
            set seconds [expr {$seconds + $elapsed}]
        }
    }
    return [list $values $seconds]
}

# Flips at codes 0, 8 and 15 without mismatch, each copy on its own ibias
proc code_flips {} {
    global flips corner vdd cm
    dict with flips {}
    set circuit "vdd vdd 0 $vdd\nvcm cm 0 $cm\n"
    set i 0
    foreach code $copies {
        append circuit "vp$i outp$i cm 0\nvn$i cm outn$i 0\n"
        append circuit [ibias_copy b$i [list VDD vdd NB nb$i IU iu$i]]
        append circuit [slicer_copy s$i [list OUTP outp$i OUTN outn$i THP cm THN cm CLK clk IU iu$i VDD vdd Q q$i] $code]
        incr i
    }
    set deck [file join [temporaryDirectory] code_flips.sp]
    sartrim::write_text $deck [bisection_deck "slicer flips at codes [join $copies {, }]" \
        [sartrim::harness::model_header $corner -temp [dict get $corner temp]] \
        "[includes {slicer ibias}]$circuit" [llength $copies] $range $steps]
    return [read_flips [sartrim::ngspice $deck] [llength $copies] $range $deck]
}

# One run for each comparison; a failed run fails every test that reads it
proc once {name script} {
    global runs
    if {![info exists runs($name)]} {
        set runs($name) [list [catch {uplevel #0 $script} result options] $result $options]
    }
    lassign $runs($name) status result options
    if {$status} {
        return -options $options $result
    }
    return $result
}

# TIMING AND SUPPLY

# +10 mV from Q low, five periods at 50 MHz with the drawn ibias
proc timing_run {} {
    global vdd cm corner
    set half [expr {$vdd / 2.0}]
    set overdrive [expr {$sartrim::slicer::engine_overdrive_v / 2.0}]
    set period [expr {1.0 / $sartrim::slicer::engine_clock_hz}]
    set circuit "vdds vdds 0 $vdd\nvddb vddb 0 $vdd\nvhigh high 0 $vdd\n"
    append circuit "vclk clk 0 pulse(0 $vdd 1n 100p 100p [expr {$period / 2.0 - 100e-12}] $period)\n"
    append circuit "vop outp 0 [expr {$cm + $overdrive}]\nvon outn 0 [expr {$cm - $overdrive}]\nvth th 0 $cm\n"
    append circuit [ibias_copy b [list VDD vddb NB nb IU iu]]
    append circuit [slicer_copy s [list OUTP outp OUTN outn THP th THN th CLK clk IU iu VDD vdds Q q]]
    set from [expr {1e-9 + $period}]
    set to [expr {1e-9 + 5 * $period}]
    set body "tran 10p [expr {$to + 1e-9}]\n"
    append body "meas tran clock when v(clk)=$half rise=1\nmeas tran fire when v(xs.b)=$half fall=1\n"
    append body "meas tran output when v(q)=$half rise=1\nmeas tran trip when v(xs.x)=[dict get $::point trip_v] rise=1\n"
    append body "meas tran supply avg i(vdds) from=$from to=$to\nlet mean_supply = supply\nprint mean_supply\n"
    set deck [file join [temporaryDirectory] timing.sp]
    sartrim::write_text $deck "slicer decision at +10 mV and supply at 50 MHz\n[sartrim::harness::model_header $corner -temp [dict get $corner temp]][includes {slicer ibias}]$circuit[sartrim::harness::control $body]"
    return [sartrim::printed [sartrim::ngspice $deck] {clock fire output trip mean_supply} $deck]
}

# KICKBACK

# ampdet and ibias with the slicer on OUTP and OUTN, at ampdet's mid code,
# four periods at 50 MHz from the operating point without the clock
proc kickback_run {} {
    global vdd cm corner spec
    set period [expr {1.0 / $sartrim::slicer::engine_clock_hz}]
    set ampdet [sartrim::topology::read [sartrim::cells::topology_path ampdet]]
    set code [dict get $ampdet design trim_mid_code]
    set vcm [lindex [dict get $spec range vcm_v] 0]
    set nets [list IN in REF in NB nb VDD vdd VSS 0 OUTP outp OUTN outn]
    for {set bit 0} {$bit < [llength [dict get $ampdet devices bank bits]]} {incr bit} {
        lappend nets "TD\[$bit\]" [expr {($code >> $bit) & 1 ? "high" : 0}]
    }
    set circuit "vdd vdd 0 $vdd\nvhigh high 0 $vdd\nvin in 0 $vcm\nvth th 0 $cm\n"
    append circuit "vclk clk 0 pulse(0 $vdd 1n 100p 100p [expr {$period / 2.0 - 100e-12}] $period)\n"
    append circuit [sartrim::harness::instance a ampdet [lindex [netlist ampdet] 1] $nets]
    append circuit [ibias_copy b [list VDD vdd NB nb IU iu]]
    append circuit [slicer_copy s [list OUTP outp OUTN outn THP th THN th CLK clk IU iu VDD vdd Q q]]
    set wave [file join [temporaryDirectory] kickback.txt]
    file delete -force $wave
    set body "[sartrim::harness::wave_saves {v(outp) v(outn)}]tran 10p [expr {1e-9 + 4 * $period}]\nwrdata $wave v(outp) v(outn)\n"
    set deck [file join [temporaryDirectory] kickback.sp]
    sartrim::write_text $deck "ampdet and ibias with the slicer at 50 MHz\n[sartrim::harness::model_header $corner -temp [dict get $corner temp]][includes {ampdet ibias slicer}]$circuit[sartrim::harness::control $body]"
    sartrim::ngspice $deck
    return [sartrim::harness::read_wave $wave 2]
}

# The last period's kick on OUTP and OUTN, from the rising edge to the
# falling one, and its ripple's mean and settled shift by the detector law
proc kickback_figures {wave nvt} {
    lassign $wave times outp outn
    set period [expr {1.0 / $sartrim::slicer::engine_clock_hz}]
    set rise [expr {1e-9 + 3 * $period}]
    set fall [expr {$rise + $period / 2.0}]
    set end [expr {$rise + $period}]
    set result [dict create]
    foreach name {outp outn} values [list $outp $outn] {
        set start [sartrim::harness::interpolate $times $values $rise]
        dict set result ${name}_kick_v [expr {[sartrim::harness::interpolate $times $values $fall] - $start}]
        dict set result ${name}_drift_v [expr {[sartrim::harness::interpolate $times $values $end] - [lindex $values 0]}]
        set ripple [lmap value $values {expr {$value - $start}}]
        set weights [lmap value $ripple {expr {exp(-$value / $nvt)}}]
        dict set result ${name}_mean_v [sartrim::harness::window_mean $times [sartrim::harness::integral $times $ripple] $period $rise $end]
        dict set result ${name}_shift_v [expr {$nvt * log([sartrim::harness::window_mean $times \
            [sartrim::harness::integral $times $weights] $period $rise $end])}]
    }
    return $result
}

# TESTS AGAINST NGSPICE

test slicer_engine-1 {offset sigma against a Monte Carlo of 100 schematic copies} -body {
    lassign [once monte_carlo monte_carlo] groups seconds
    set values [concat {*}$groups]
    set bracket [expr {2.0 * [dict get $monteCarlo range] / 2 ** [dict get $monteCarlo steps]}]
    lassign [sample_sigma $values $bracket] mean sigma
    set predicted [expr {1e-3 * [row_value $rows tt offset_sigma]}]
    puts [format "offset sigma: predicted %.2f mV, Monte Carlo %.2f mV over %d copies (mean %+.2f mV, bracket %.2f mV), tolerance %.0f %%; ngspice %.0f s" \
        [expr {1e3 * $predicted}] [expr {1e3 * $sigma}] [llength $values] [expr {1e3 * $mean}] [expr {1e3 * $bracket}] \
        [expr {100 * $tolerance}] $seconds]

    # each seed draws its own copies
    set distinct [llength [lsort -unique [lmap group $groups {join $group}]]]
    list [llength $values] $distinct [within $sigma $predicted $tolerance]
} -result {100 4 1}

test slicer_engine-2 {DAC step from the flips at codes 0 and 15} -body {
    lassign [once flips code_flips] zero middle top
    set simulated [expr {($zero - $top) / 15.0}]
    set predicted [dict get $point step_v]
    puts [format "DAC step: predicted %.3f mV, simulated %.3f mV (flips %+.3f, %+.3f and %+.3f mV at codes 0, 8 and 15), tolerance %.0f %%" \
        [expr {1e3 * $predicted}] [expr {1e3 * $simulated}] [expr {1e3 * $zero}] [expr {1e3 * $middle}] [expr {1e3 * $top}] \
        [expr {100 * $tolerance}]]
    within $simulated $predicted $tolerance
} -result 1

test slicer_engine-3 {decision time at 10 mV, to the second stage and to Q} -body {
    set figures [once timing timing_run]
    set clock [dict get $figures clock]
    set fire [expr {[dict get $figures fire] - $clock}]
    set output [expr {[dict get $figures output] - $clock}]
    set integration [expr {[dict get $figures trip] - $clock}]
    set toFire [expr {[dict get $point clock_s] + [dict get $point integration_s] + [dict get $point firing_s]}]
    puts [format "decision at +10 mV: predicted %.2f ns (integration %.2f, firing %.2f, output %.2f), simulated %.2f ns (X at the trip %.2f, B at half the supply %.2f), tolerance %.0f %%" \
        [expr {1e9 * [dict get $point decision_s]}] [expr {1e9 * [dict get $point integration_s]}] \
        [expr {1e9 * [dict get $point firing_s]}] [expr {1e9 * [dict get $point output_s]}] [expr {1e9 * $output}] \
        [expr {1e9 * $integration}] [expr {1e9 * $fire}] [expr {100 * $tolerance}]]
    list [within $output [dict get $point decision_s] $tolerance] [within $fire $toFire $tolerance] \
        [within $integration [expr {[dict get $point clock_s] + [dict get $point integration_s]}] $tolerance]
} -result {1 1 1}

test slicer_engine-4 {mean supply current at 50 MHz} -body {
    set simulated [expr {-[dict get [once timing timing_run] mean_supply]}]
    set predicted [dict get $point supply_a]
    puts [format "supply at 50 MHz: predicted %.2f uA, simulated %.2f uA, tolerance %.0f %%" \
        [expr {1e6 * $predicted}] [expr {1e6 * $simulated}] [expr {100 * $tolerance}]]
    within $simulated $predicted $tolerance
} -result 1

test slicer_engine-5 {kickback onto OUTP and OUTN with ampdet and ibias, against the run's start without the clock} -body {
    set figures [kickback_figures [once kickback kickback_run] [dict get $detector nvt_v]]
    set kick [sartrim::slicer::kickback $point $detector]
    set common [expr {([dict get $figures outp_kick_v] + [dict get $figures outn_kick_v]) / 2.0}]
    set differential [expr {[dict get $figures outp_kick_v] - [dict get $figures outn_kick_v]}]
    set shift [expr {([dict get $figures outp_shift_v] + [dict get $figures outn_shift_v]) / 2.0}]
    set drift [expr {[dict get $figures outp_drift_v] - [dict get $figures outn_drift_v]}]
    puts [format "kickback at 50 MHz: common-mode kick predicted %.3f mV, simulated %.3f mV; settled common-mode shift predicted %.3f mV, %.3f mV from the simulated ripple; differential kick predicted %.4f mV, simulated %.4f mV; Vo at the fourth sampling edge %+.4f mV from the start" \
        [expr {1e3 * [dict get $kick kick_v]}] [expr {1e3 * $common}] [expr {1e3 * [dict get $kick shift_v]}] [expr {1e3 * $shift}] \
        [expr {1e3 * [dict get $kick differential_v]}] [expr {1e3 * $differential}] [expr {1e3 * $drift}]]

    # the differential part is zero for equal C1 and C2, so it is held to a
    # small share of the common-mode kick and of the DAC step
    list [within $common [dict get $kick kick_v] $tolerance] [within $shift [dict get $kick shift_v] $tolerance] \
        [expr {abs($differential) <= 0.02 * abs([dict get $kick kick_v])}] \
        [expr {abs($drift) <= 0.01 * [dict get $point step_v]}]
} -result {1 1 1 1}

# FORMULAS

test slicer_engine-6 {the DAC range against 4 sigma, just inside and just past} -body {
    set step 1e-3
    # -8.5 to +7.5 steps reach, so the upper end meets 4 sigma at 1.875 mV
    list [dict get [sartrim::slicer::dac_range $sizes $step 1.874e-3] covered] \
        [dict get [sartrim::slicer::dac_range $sizes $step 1.876e-3] covered] \
        [format "%.4f %.4f" {*}[lmap key {low_v high_v} {expr {1e3 * [dict get [sartrim::slicer::dac_range $sizes $step 1e-3] $key]}}]]
} -result {1 0 {-8.5000 7.5000}}

test slicer_engine-7 {case 4 just inside and just past its bound, with R50 - 8 mV the nearer} -body {
    set inside [sartrim::slicer::case4 1.0 1.25 4 3.49 13.0]
    set past [sartrim::slicer::case4 1.0 1.25 4 3.51 13.0]
    set wide [sartrim::slicer::case4 1.0 0.75 2 6.99 20.0]
    list [format %.2f [dict get $inside sum_mv]] [dict get $inside bound_mv] [dict get $inside kept] [dict get $past kept] \
        [format %.2f [dict get $wide drift_mv]] [dict get $wide bound_mv] [dict get $wide kept]
} -result {4.99 5.0 1 0 0.50 8.0 1}

test slicer_engine-8 {case 4 kept and broken at the bound itself} -body {
    list [dict get [sartrim::slicer::case4 2.0 1.0 3 4.0 13.0] kept] \
        [dict get [sartrim::slicer::case4 2.0 1.0 3 4.001 13.0] kept]
} -result {1 0}

test slicer_engine-9 {the least margin is picked with unequal values in both orders} -body {
    list [sartrim::slicer::least {tt 2.0 ss_cold 0.5 ff_hot 1.0}] [sartrim::slicer::least {tt 0.5 ss_cold 2.0 ff_hot 1.0}] \
        [sartrim::slicer::least {tt 1.0 ss_cold 2.0 ff_hot -0.5}] [sartrim::slicer::least {tt 1.0 ff_hot 1.0}]
} -result {ss_cold tt ff_hot tt}

test slicer_engine-10 {the code reach rounds 4 sigma to steps and stops at the DAC's end} -body {
    list [sartrim::slicer::code_reach $sizes 1.0 0.62] [sartrim::slicer::code_reach $sizes 1.0 0.63] \
        [sartrim::slicer::code_reach $sizes 1.0 5.0]
} -result {2 3 8}

test slicer_engine-11 {a garbled or missing formula input fails} -body {
    list [error_of {sartrim::slicer::case4 1.0 1.1 2 x1.0 13.0}] [error_of {sartrim::slicer::case4 1.0 1.1 2 1.0 nan}] \
        [error_of {sartrim::slicer::code_reach $sizes 0 1.0}] [error_of {sartrim::slicer::least {tt 1.0 ss_cold}}]
} -result {{SARTRIM: engine: case 4 needs r as a number of at least 0, not 'x1.0'} {SARTRIM: engine: case 4 needs R50 as a number of at least 0, not 'nan'} {SARTRIM: engine: the DAC step must be a positive number, not '0'} {SARTRIM: engine: least needs key and value pairs}}

test slicer_engine-16 {the second stage's trip is where X meets its input's threshold, and a sweep that never meets it fails} -body {
    set points [lmap x {0.0 0.1 0.2 0.3 0.4 0.5 0.6} {dict create x_v $x input_vth 0.45}]
    set high [lmap point $points {dict replace $point input_vth 0.8}]
    list [format %.3f [sartrim::slicer::fit_trip $points]] [error_of {sartrim::slicer::fit_trip $high}]
} -result {0.450 {SARTRIM: slicer kit fit: the second stage's input never reaches its threshold in the sweep}}

test slicer_engine-17 {the second stage fires where its current has taken the charge, just inside and just past the sweep} -body {
    # 10 uA from the trip on, 5 fC at 1 V/ns: 5e-15 * 1e9 / 10e-6 = 0.5 V past the trip
    set points [lmap x {0.0 0.2 0.4 0.6 0.8 1.0} {dict create x_v $x input_id [expr {$x < 0.2 ? 0.0 : -10e-6}]}]
    list [format %.4f [sartrim::slicer::fit_fire $points 0.2 5e-15 1e9]] \
        [format %.4f [sartrim::slicer::fit_fire $points 0.2 7.99e-15 1e9]] \
        [error_of {sartrim::slicer::fit_fire $points 0.2 8.01e-15 1e9}]
} -result {0.7000 0.9990 {SARTRIM: slicer kit fit: the second stage does not fire within the sweep}}

# INPUTS

test slicer_engine-12 {R50 is the bench's reading at 50 mV, and a missing or garbled table fails} -body {
    set corners {tt ss_cold ff_hot}
    set good [sartrim::slicer::transfer_readings [case slicer_engine/transfer.rst] $corners]
    list $good \
        [error_of {sartrim::slicer::transfer_readings [edited slicer_engine/transfer.rst {^   \* - 50 mV$} {   * - 51 mV}] $corners}] \
        [error_of {sartrim::slicer::transfer_readings [edited slicer_engine/transfer.rst {^     - 20\.10 \(20\.05\)$} {     - 20.1O (20.05)}] $corners}] \
        [error_of {sartrim::slicer::transfer_readings [edited slicer_engine/transfer.rst {^     - ff_hot Vo \(engine\)$} {     - ff_hot Vo}] $corners}] \
        [error_of {sartrim::slicer::transfer_readings [edited slicer_engine/transfer.rst {^Study, attempt 1$} {Study}] $corners}]
} -match glob -result {{tt 17.05 ss_cold 20.10 ff_hot 13.65} {SARTRIM: *: section 'Study, attempt 1' has no row for 50 mV} {SARTRIM: *: the 50 mV reading at ss_cold is '20.1O (20.05)', not 'bench (engine)' in mV} {SARTRIM: *: section 'Study, attempt 1' has no column 'ff_hot Vo (engine)'} {SARTRIM: *: no section 'Study, attempt 1'}}

test slicer_engine-13 {the project's note gives the R50 that the engine prints} -body {
    lmap name {tt ss_cold ff_hot} {row_value $rows $name r50}
} -result {17.05 20.10 13.65}

test slicer_engine-14 {a kit fit output with a garbled, missing or doubled point fails} -body {
    set output [file join $root build kit slicer tt run.out]
    set read {apply {{path} {sartrim::slicer::read_points [sartrim::read_text $path] corner $path}}}
    list [llength [{*}$read $output]] \
        [error_of {{*}$read [edited $output {^(point corner 3 op \S+) \S+} {\1 nan}]}] \
        [error_of {{*}$read [edited $output {^point corner 5 ac .*$} {}]}] \
        [error_of {{*}$read [edited $output {^(point corner 7 op .*)$} "\\1\n\\1"]}] \
        [error_of {{*}$read [edited $output {^(point corner 9 ac \S+) \S+} {\1}]}]
} -match glob -result {24 {SARTRIM: *: point corner 3: pair_id is 'nan', not a number} {SARTRIM: *: ngspice printed 0 ac lines of point corner 5, expected 1} {SARTRIM: *: ngspice printed 2 op lines of point corner 7, expected 1} {SARTRIM: *: point corner 9 ac has 8 values, expected 9}}

test slicer_engine-15 {the engine prints every figure at each corner and the case 4 terms} -body {
    set missing {}
    foreach name {tt ss_cold ff_hot} {
        foreach figure {iu tail_current pair_gm dac_step dac_step_27c k stage_trip stage_fire "t_integration at 10 mV"
                "t_firing at 10 mV" "decision_time at 10 mV" "supply_current at 50 MHz" "kick_cm at 50 MHz"
                "kick_vo at 50 MHz" offset_sigma dac_range c r r50 case4_lsb_half case4_drift held_residual case4_sum} {
            if {[catch {row_value $rows $name $figure}]} {
                lappend missing "$name $figure"
            }
        }
    }
    set missing
} -result {}

cleanupTests
