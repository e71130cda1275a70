source [file join [file dirname [file normalize [info script]]] common.tcl]
set spec [sartrim::spec::read [file join $root spec rxfe.tcl] $limits]
set topology [sartrim::topology::read [file join $root topology ampdet.tcl]]
set sizes [sartrim::ampdet::sizes $topology $spec]
set fit [dict get [sartrim::ampdet::kit_fits $spec $topology] tt]
set nvt [dict get $fit diode nvt_v]
set vcm [lindex [dict get $spec range vcm_v] 0]
set m1Fingers [dict get $sizes mirror m1_fingers]
set c1 [expr {[dict get $sizes mim cap_pf] * 1e-12}]
set i1 [expr {[dict get $topology design i1_na] * 1e-9}]
set names {vo_000_v outp_000_v vo_111_v c1_model_f tau_s tau_step_v tau_i_m1_a
           droop_vo_v droop_fall_v droop_hold_s droop_i_m1_a}

# Bench nets of the cell's ports, wherever xschem puts them in the subckt line.
set benchNets {IN in REF ref NB nb TD[2] td2 TD[1] td1 TD[0] td0 VDD vdd VSS 0 OUTP outp OUTN outn}

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# Figures printed as "name = value": each name once, each value a plain number.
proc figures {output names where} {
    set result [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^\\s*$name\\s*=.*\$" $output]
        if {[llength $lines] != 1} {
            sartrim::fail $where "figure '$name' printed [llength $lines] times, expected once"
        }
        regexp {=\s*(.*?)\s*$} [lindex $lines 0] -> value
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            sartrim::fail $where "figure '$name' reads '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

# Schematic from the sizes, netlisted by xschem, and the benches' deck around it.
proc run_benches {} {
    set folder [temporaryDirectory]
    set schematic [file join $folder ampdet.sch]
    sartrim::write_text $schematic [sartrim::xschem::schematic $::topology \
        [sartrim::ampdet::instances $::sizes $::topology] engine_schematic]
    set netlistPath [sartrim::xschem::netlist $schematic $folder]
    set netlist [sartrim::read_text $netlistPath]

    if {![regexp -line {^\.subckt ampdet (.*)$} $netlist -> ports]} {
        sartrim::fail $netlistPath "no subckt ampdet"
    }
    if {[lsort $ports] ne [lsort [dict keys $::benchNets]]} {
        sartrim::fail $netlistPath "ports '$ports' do not match the bench"
    }
    set cell xcell
    foreach port $ports {
        append cell " [dict get $::benchNets $port]"
    }
    append cell " ampdet"

    set m1 {}
    set c1 {}
    foreach line [split $netlist \n] {
        if {[regexp {^(XM1_\d+)(?:\s+\S+){4}\s+(sky130_fd_pr__nfet_01v8\s.*)$} $line -> name device]} {
            lappend m1 [string tolower $name]
            set finger $device
        } elseif {[regexp {^(XC1_\d+)\s} $line -> name]} {
            lappend c1 [string tolower $name]
        }
    }
    if {[llength $m1] != [dict get $::sizes mirror m1_fingers] || [llength $c1] != [dict get $::sizes mim units]} {
        sartrim::fail $netlistPath "[llength $m1] M1 fingers and [llength $c1] C1 units, against the sizes"
    }

    # reference fingers equal to M1's, so that NB mirrors I1 one to one
    set reference {}
    for {set i 0} {$i < [llength $m1]} {incr i} {
        append reference "xref_$i nb nb 0 0 $finger\n"
    }
    set currents [lmap name $m1 {format {@m.xcell.%s.msky130_fd_pr__nfet_01v8[id]} $name}]
    set capacitances [lmap name $c1 {format {@c.xcell.%s.c1[capacitance]} $name}]
    set code [dict get $::sizes mirror mid_code]
    set alters {}
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend alters "alter vtd$bit dc=[expr {($code >> $bit) & 1 ? 1.8 : 0}]"
    }

    set deck [file join $folder benches.sp]
    sartrim::write_text $deck [string map [list \
        @LIB@ [sartrim::engine::kit_file sky130.lib.spice] \
        @NETLIST@ [file tail $netlistPath] \
        @I1@ [dict get $::topology design i1_na]n \
        @REFERENCE@ [string trimright $reference] \
        @CELL@ $cell \
        @C1_SUM@ [join $capacitances " + "] \
        @MID_CODE@ [join $alters \n] \
        @M1_SAVE@ [join $currents] \
        @M1_SUM@ [join $currents " + "]] [sartrim::read_text [case schematic/benches.sp]]]
    return [figures [sartrim::ngspice $deck] $::names $deck]
}

# One ngspice run for the file; a failed run fails every test that reads it.
proc benches {} {
    if {![info exists ::benchRun]} {
        set ::benchRun [list [catch {run_benches} result options] $result $options]
    }
    lassign $::benchRun status result options
    if {$status} {
        return -options $options $result
    }
    return $result
}

test engine_schematic-1 {zero-input output at codes 000 and 111, and OUTP's level} -body {
    set figures [benches]
    set ratio [expr {double([dict get $sizes mirror base_fingers]) / [dict get $sizes mirror m1_fingers]}]
    set predicted [sartrim::engine::zero_output $nvt $ratio]
    set simulated [dict get $figures vo_000_v]
    # code 111 adds the 1 um fingers at their fitted share of a 2 um finger
    set full [sartrim::ampdet::held_output $sizes $fit $i1 7 room]
    set outp [sartrim::ampdet::zero_outp $fit [sartrim::ampdet::sink_current $fit $i1 $m1Fingers $vcm 0.0] $vcm]
    puts [format "zero output, code 000: predicted %.3f mV, simulated %.3f mV; code 111: predicted %.3f mV, simulated %.3f mV; OUTP predicted %.4f V, simulated %.4f V" \
        [expr {1e3 * $predicted}] [expr {1e3 * $simulated}] [expr {1e3 * $full}] \
        [expr {1e3 * [dict get $figures vo_111_v]}] $outp [dict get $figures outp_000_v]]
    # half a wide finger's current per 1 um finger would miss code 111 by over 1 mV
    list [expr {abs($simulated - $predicted) <= 1e-3}] [expr {abs([dict get $figures vo_111_v] - $full) <= 0.5e-3}] \
        [expr {abs([dict get $figures outp_000_v] - $outp) <= 5e-3}]
} -result {1 1 1}

test engine_schematic-2 {droop of a held output over 1 us} -body {
    set figures [benches]
    set vo [dict get $figures droop_vo_v]
    set hold [dict get $figures droop_hold_s]
    set current [dict get $figures droop_i_m1_a]
    set simulated [expr {100.0 * [dict get $figures droop_fall_v] / $vo}]
    set sink [sartrim::ampdet::sink_current $fit $i1 $m1Fingers $vcm $vo]
    set predicted [sartrim::engine::droop_pct $sink $c1 $vo $hold]
    set formula [sartrim::engine::droop_pct $current $c1 $vo $hold]
    puts [format "droop from %.1f mV over %.2f us: predicted %.3f %% at %.2f nA, %.3f %% at M1's %.2f nA, simulated %.3f %%; C1 %.4f pF sized, %.4f pF in the model" \
        [expr {1e3 * $vo}] [expr {1e6 * $hold}] $predicted [expr {1e9 * $sink}] $formula [expr {1e9 * $current}] \
        $simulated [expr {1e12 * $c1}] [expr {1e12 * [dict get $figures c1_model_f]}]]
    # The engine's sink current carries M1's output conductance at the held
    # OUTP (about 6 % over I1 at 0.4 V up), so both comparisons are tight.
    list [within $simulated $predicted 0.05] [within $simulated $formula 0.03]
} -result {1 1}

test engine_schematic-3 {tau from a 1 mV step on IN} -body {
    set figures [benches]
    set predicted [sartrim::engine::tau $c1 [sartrim::ampdet::sink_current $fit $i1 $m1Fingers $vcm 0.0] $nvt]
    set simulated [dict get $figures tau_s]
    puts [format "tau: predicted %.3f us at %.1f nA, %.3f us at M1's %.2f nA, simulated %.3f us for a %.3f mV change" \
        [expr {1e6 * $predicted}] [expr {1e9 * $i1}] \
        [expr {1e6 * [sartrim::engine::tau $c1 [dict get $figures tau_i_m1_a] $nvt]}] \
        [expr {1e9 * [dict get $figures tau_i_m1_a]}] [expr {1e6 * $simulated}] \
        [expr {1e3 * [dict get $figures tau_step_v]}]]
    # The 1 mV step is not quite small: the diode's exponential shortens the
    # 63.2 % time by about 1 % (1 mV against n VT).
    within $simulated $predicted 0.05
} -result 1

test engine_schematic-4 {a garbled or missing figure fails the parser} -body {
    set good [figures [sartrim::read_text [case schematic/figures.out]] $names good]
    list [dict size $good] \
        [error_of {figures [sartrim::read_text [edited schematic/figures.out {^tau_s = .*$} {tau_s = 3.4x7e-06}]] $names garbled}] \
        [error_of {figures [sartrim::read_text [edited schematic/figures.out {^droop_fall_v = .*$} {}]] $names missing}] \
        [error_of {figures [sartrim::read_text [edited schematic/figures.out {^vo_000_v = .*$} {vo_000_v = nan}]] $names nan}]
} -result {11 {SARTRIM: garbled: figure 'tau_s' reads '3.4x7e-06', not a number} {SARTRIM: missing: figure 'droop_fall_v' printed 0 times, expected once} {SARTRIM: nan: figure 'vo_000_v' reads 'nan', not a number}}

cleanupTests
