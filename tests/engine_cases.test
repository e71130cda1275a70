source [file join [file dirname [file normalize [info script]]] common.tcl]
set nvt [sartrim::engine::thermal_voltage 27.0] ;# n = 1
set limitMv 2.0

# CASES
# name, deck, burst, I2/I1, Vp in volts
set readings {
    vo_square_r0p5_50mv  square.spice square 0.5 0.05
    vo_square_r1_50mv    square.spice square 1.0 0.05
    vo_square_r2_50mv    square.spice square 2.0 0.05
    vo_square_r0p5_500mv square.spice square 0.5 0.5
    vo_square_r1_500mv   square.spice square 1.0 0.5
    vo_square_r2_500mv   square.spice square 2.0 0.5
    vo_sine_r0p5_50mv    sine.spice   sine   0.5 0.05
    vo_sine_r1_50mv      sine.spice   sine   1.0 0.05
    vo_sine_r2_50mv      sine.spice   sine   2.0 0.05
    vo_sine_r0p5_500mv   sine.spice   sine   0.5 0.5
    vo_sine_r1_500mv     sine.spice   sine   1.0 0.5
    vo_sine_r2_500mv     sine.spice   sine   2.0 0.5
}
set attackNames {
    t90_attack vo_attack_zero vo_attack_settled vo_attack_held
    hold_time_attack droop_attack_pct sink_attack capacitor_attack
}

# NGSPICE RUNS
# Each deck runs once. A failed run is kept and raised again in every test
# that reads it, so one broken deck fails all of its tests.
proc run {deck} {
    global runs
    if {![info exists runs($deck)]} {
        set copy [file join [temporaryDirectory] $deck]
        set status [catch {
            file copy -force [case ideal/$deck] $copy
            file copy -force [case ideal/detector.spice] [temporaryDirectory]
            sartrim::ngspice $copy
        } result options]
        set runs($deck) [list $status $result $options]
    }
    lassign $runs($deck) status result options
    if {$status} {
        return -code error -errorcode [dict get $options -errorcode] $result
    }
    return $result
}

# The figure is the whole value as ngspice prints it, so a line cut inside
# the mantissa or the exponent does not read as a shorter number.
proc figures {output names} {
    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*(\w+)\s*=} $line -> name] || $name ni $names} {
            continue
        }
        if {![regexp {^\s*\w+ = ([-+]?\d\.\d+e[-+]\d{2,3})\s*$} $line -> value]} {
            sartrim::fail ngspice "unreadable figure: $line"
        }
        if {[dict exists $found $name]} {
            sartrim::fail ngspice "$name printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            sartrim::fail ngspice "no figure for $name"
        }
    }
    return $found
}

proc case_figures {} {
    set result [dict create]
    foreach deck {square.spice sine.spice} {
        set names {}
        foreach {name caseDeck kind ratio vp} $::readings {
            if {$caseDeck eq $deck} {
                lappend names $name
            }
        }
        set result [dict merge $result [figures [run $deck] $names]]
    }
    return $result
}

proc attack_figures {} {
    return [figures [run attack.spice] $::attackNames]
}

# COMPARISON
proc verdict {engine simulated limit unit} {
    if {abs($engine - $simulated) <= $limit} {
        return within
    }
    return [format "engine %.5g %s, ngspice %.5g %s" $engine $unit $simulated $unit]
}

# Cases whose engine reading is more than 2 mV from ngspice.
proc beyond {engine figures} {
    set names {}
    foreach {name deck kind ratio vp} $::readings {
        if {1e3 * abs([dict get $engine $name] - [dict get $figures $name]) > $::limitMv} {
            lappend names $name
        }
    }
    return $names
}

# ENGINE COPIES
proc lib_copy {label patch} {
    set top [file join [temporaryDirectory] $label]
    file delete -force $top
    file mkdir $top
    file copy [file join $::root lib] [file join $top lib]
    if {$patch ne ""} {
        exec /usr/bin/patch -p1 --batch --fuzz=0 --no-backup-if-mismatch -d $top -i $patch
    }
    return [file join $top lib]
}

# Engine readings of every case from the library in folder lib, loaded into
# a child interpreter of its own.
proc readings_from {lib} {
    set child [interp create]
    try {
        $child eval [list source [file join $lib sartrim sartrim.tcl]]
        set childNvt [$child eval {sartrim::engine::thermal_voltage 27.0}]
        set result [dict create]
        foreach {name deck kind ratio vp} $::readings {
            dict set result $name [$child eval [list sartrim::engine::reading $kind $vp $childNvt $ratio]]
        }
        return $result
    } finally {
        interp delete $child
    }
}

# PARSER
set sample [join {
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    "window              =  4.380831e-01 from=  3.850000e-04 to=  4.050001e-04"
    "vo_sine_r1_500mv = 4.38087500e-01"
    "vo_sine_r2_500mv = 4.56015700e-01"
} \n]
set sampleNames {vo_sine_r1_500mv vo_sine_r2_500mv}

test engine_cases-1 {a whole output reads both figures} -body {
    figures $sample $sampleNames
} -result {vo_sine_r1_500mv 4.38087500e-01 vo_sine_r2_500mv 4.56015700e-01}

test engine_cases-2 {truncated and garbled outputs fail} -body {
    list [error_of {figures [string range $sample 0 end-1] $sampleNames}] \
        [error_of {figures [string range $sample 0 end-34] $sampleNames}] \
        [error_of {figures [string map {4.56015700e-01 nan} $sample] $sampleNames}] \
        [error_of {figures [string map {4.56015700e-01 {4.56015700e-01 V}} $sample] $sampleNames}] \
        [error_of {figures "$sample\nvo_sine_r2_500mv = 4.56015700e-01" $sampleNames}]
} -result [list \
    {SARTRIM: ngspice: unreadable figure: vo_sine_r2_500mv = 4.56015700e-0} \
    {SARTRIM: ngspice: no figure for vo_sine_r2_500mv} \
    {SARTRIM: ngspice: unreadable figure: vo_sine_r2_500mv = nan} \
    {SARTRIM: ngspice: unreadable figure: vo_sine_r2_500mv = 4.56015700e-01 V} \
    {SARTRIM: ngspice: vo_sine_r2_500mv printed twice}]

# SETTLED READINGS
foreach {name deck kind ratio vp} $readings {
    test engine_cases-$name "$kind burst, I2/I1 = $ratio, Vp = [expr {round(1e3 * $vp)}] mV: engine within 2 mV of ngspice" -body {
        set engine [expr {1e3 * [sartrim::engine::reading $kind $vp $nvt $ratio]}]
        set simulated [expr {1e3 * [dict get [case_figures] $name]}]
        verdict $engine $simulated $limitMv mV
    } -result within
}

# ATTACK AND DROOP
test engine_cases-attack-levels {the attack case starts at the zero-input reading and settles to the engine reading} -body {
    set figures [attack_figures]
    list [verdict [expr {1e3 * [sartrim::engine::zero_output $nvt 1.0]}] \
            [expr {1e3 * [dict get $figures vo_attack_zero]}] $limitMv mV] \
        [verdict [expr {1e3 * [sartrim::engine::reading sine 0.5 $nvt 1.0]}] \
            [expr {1e3 * [dict get $figures vo_attack_settled]}] $limitMv mV]
} -result {within within}

test engine_cases-attack-t90 {t90 of the one-period mean within 10 % of the engine} -body {
    set figures [attack_figures]
    set tau [sartrim::engine::tau [dict get $figures capacitor_attack] [dict get $figures sink_attack] $nvt]
    set engine [sartrim::engine::t90 $tau [sartrim::engine::reading sine 0.5 $nvt 1.0] $nvt]
    # The law averages over the carrier, so it fixes the attack to about one
    # period, 1 us of the 10.5 us t90; ngspice crosses a quarter period early.
    verdict [expr {1e6 * $engine}] [expr {1e6 * [dict get $figures t90_attack]}] [expr {0.1e6 * $engine}] us
} -result within

test engine_cases-attack-droop {droop over the hold window within 1 % of the engine} -body {
    set figures [attack_figures]
    set engine [sartrim::engine::droop_pct [dict get $figures sink_attack] [dict get $figures capacitor_attack] \
        [dict get $figures vo_attack_held] [dict get $figures hold_time_attack]]
    # After the last crest D1 carries exp(-Vo / n VT) of I1, under 1e-7, so
    # C1 falls at I1 / C1 to the integration error.
    verdict $engine [dict get $figures droop_attack_pct] [expr {0.01 * $engine}] %
} -result within

# DELIBERATE ENGINE FAULTS
set faults [file join $root tests faults]

test engine_cases-fault-control {an unpatched copy of lib agrees with ngspice on every case} -body {
    beyond [readings_from [lib_copy control {}]] [case_figures]
} -result {}

test engine_cases-fault-ln2 {ln 2 doubled in the square law puts every square case past 2 mV} -body {
    beyond [readings_from [lib_copy ln2_doubled [file join $faults engine_ln2_doubled.patch]]] [case_figures]
} -result {vo_square_r0p5_50mv vo_square_r1_50mv vo_square_r2_50mv vo_square_r0p5_500mv vo_square_r1_500mv vo_square_r2_500mv}

test engine_cases-fault-mirror {a swapped mirror ratio puts every case off I2/I1 = 1 past 2 mV} -body {
    beyond [readings_from [lib_copy mirror_swapped [file join $faults engine_mirror_swapped.patch]]] [case_figures]
} -result {vo_square_r0p5_50mv vo_square_r2_50mv vo_square_r0p5_500mv vo_square_r2_500mv vo_sine_r0p5_50mv vo_sine_r2_50mv vo_sine_r0p5_500mv vo_sine_r2_500mv}

test engine_cases-fault-stale {a patch that no longer matches engine.tcl stops the test} -body {
    set text [sartrim::read_text [file join $faults engine_ln2_doubled.patch]]
    set stale [file join [temporaryDirectory] stale.patch]
    sartrim::write_text $stale [string map [list {- log(2.0)} {- log(3.0)}] $text]
    error_of {lib_copy stale $stale}
} -match glob -result {CHILDSTATUS *}

cleanupTests
