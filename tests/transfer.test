source [file join [file dirname [file normalize [info script]]] common.tcl]
set period 2.5e-9

# A wave of time, Vo and OUTN: Vo from a function of time with a carrier
# ripple of zero mean over each period, OUTN constant, 'points' samples a
# period over 'periods' periods.
proc wave {function periods {points 50} {ripple 0.002}} {
    set times {}
    set vo {}
    set outn {}
    set step [expr {$::period / $points}]
    for {set i 0} {$i <= $periods * $points} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend vo [expr {[apply $function $t] + $ripple * sin(2.0 * acos(-1) * $t / $::period)}]
        lappend outn 0.49
    }
    return [list $times $vo $outn]
}

# ERR_RATIO

test transfer-1 {err_ratio just inside and just past 1.0, with Vo below and above Vp} -body {
    # 6 mV + 0.04 x 0.2 V = 14 mV allowed at 0.2 V
    lmap vo {0.18601 0.18599 0.21399 0.21401} {
        set ratio [sartrim::engine::err_ratio $vo 0.2]
        list [format %.5f $ratio] [expr {$ratio <= [limit transfer_error max]}]
    }
} -result {{0.99929 1} {1.00071 0} {0.99929 1} {1.00071 0}}

# WHOLE PERIODS

test transfer-2 {the window mean takes whole periods only: a step in the period after the window does not enter} -body {
    set lead $sartrim::transient::lead_periods
    set count $sartrim::transient::window_periods
    set end [expr {($lead + $count) * $period}]
    # 0.4 V through the window, 1 V from the end of its last period on
    set wave [wave [list t [list expr "\$t <= $end + 1e-15 ? 0.4 : 1.0"]] [expr {$lead + $count + 1}]]
    set window [sartrim::transient::window $wave $period]
    list [format %.6f [dict get $window vo]] [format %.6f [dict get $window outp]] \
        [format %.4f [dict get $window drift_mv_per_us]]
} -result {0.400000 0.890000 0.0000}

test transfer-3 {a wave that ends inside the window fails} -body {
    set wave [wave {t {expr 0.4}} [expr {$sartrim::transient::lead_periods + $sartrim::transient::window_periods - 1}]]
    error_of {sartrim::transient::window $wave $period}
} -match glob -result {SARTRIM: bench: time * s is outside the waveform*}

test transfer-4 {the drift of a window is its slope in mV/us, rising or falling} -body {
    lmap rate {800.0 -800.0} {
        set wave [wave [list t "expr {0.4 + $rate * \$t}"] 12]
        format %.4f [dict get [sartrim::transient::window $wave $period] drift_mv_per_us]
    }
} -result {0.8000 -0.8000}

# EXTRAPOLATION

test transfer-5 {the extrapolation of two readings removes a first-order error, against a hand figure} -body {
    # V(h) = 0.42 - 2 h / ps mV: 0.41 V at 5 ps, 0.415 V at 2.5 ps
    format %.6f [sartrim::transient::extrapolate 0.41 0.415]
} -result 0.420000

test transfer-6 {the order of three readings: first order halves the difference, second quarters it, a growing one is negative} -body {
    list [format %.3f [sartrim::transient::order_of {0.41 0.415 0.4175}]] \
        [format %.3f [sartrim::transient::order_of {0.404 0.416 0.419}]] \
        [format %.3f [sartrim::transient::order_of {0.4175 0.415 0.41}]]
} -result {1.000 2.000 -1.000}

test transfer-7 {three readings that agree pass, and a third that disagrees fails} -body {
    set good [sartrim::transient::confirmed {0.41 0.415 0.4175} 0.0005]
    list [format %.6f [dict get $good first]] [format %.6f [dict get $good second]] \
        [error_of {sartrim::transient::confirmed {0.41 0.415 0.4185} 0.0005}]
} -result {0.420000 0.420000 {SARTRIM: extrapolation: the extrapolations 0.42 and 0.422 differ by more than 0.0005}}

test transfer-8 {readings that do not converge, too few or garbled readings fail} -body {
    list [error_of {sartrim::transient::order_of {0.41 0.415 0.41}}] \
        [error_of {sartrim::transient::order_of {0.41 0.415}}] \
        [error_of {sartrim::transient::extrapolate 0.41 nan}] \
        [error_of {sartrim::transient::order_of {0.41 x 0.42}}]
} -result {{SARTRIM: extrapolation: readings 0.41, 0.415 and 0.41 do not converge monotonically} {SARTRIM: extrapolation: three readings are needed for an order, not 2} {SARTRIM: extrapolation: reading 'nan' is not a number} {SARTRIM: extrapolation: reading 'x' is not a number}}

test transfer-9 {the bench extrapolates at the order that make transfer-check found at every corner and amplitude} -body {
    set path [case transfer/orders.txt]
    set rows {}
    foreach line [split [string trim [sartrim::read_text $path]] \n] {
        if {[string match #* $line]} continue
        lassign $line corner vp order
        lappend rows [list $corner $vp [expr {abs($order - $sartrim::transient::order) <= 0.25}]]
    }
    list [llength $rows] [lsort -unique [lmap row $rows {lindex $row 2}]]
} -result {6 1}

# SHOOTING

proc law {settled nvt fall outp} {
    return [expr {$fall * (exp(($settled - $outp) / $nvt) - 1.0)}]
}

test transfer-10 {the zero of the drift from two points on the diode law, in both orders} -body {
    set points [list [list 0.900 [law 0.9087 0.0334 9.0 0.900]] [list 0.905 [law 0.9087 0.0334 9.0 0.905]]]
    list [format %.6f [sartrim::transient::zero_of_drift $points 0.0334]] \
        [format %.6f [sartrim::transient::zero_of_drift [lreverse $points] 0.0334]]
} -result {0.908700 0.908700}

test transfer-11 {two points that no positive fall fits take the line through them} -body {
    format %.6f [sartrim::transient::zero_of_drift {{0.900 1.0} {0.910 0.9}} 0.0334]
} -result 1.000000

test transfer-12 {equal points, one point or a garbled nVT cannot place the zero} -body {
    list [error_of {sartrim::transient::zero_of_drift {{0.90 1.0} {0.90 0.5}} 0.0334}] \
        [error_of {sartrim::transient::zero_of_drift {{0.90 1.0}} 0.0334}] \
        [error_of {sartrim::transient::zero_of_drift {{0.90 1.0} {0.91 0.5}} -1}]
} -match glob -result {{SARTRIM: shooting: two points at OUTP 0.9 V and 0.9 V cannot place the zero} {SARTRIM: shooting: the drift's zero needs two points, not 1} {SARTRIM: shooting: nVT '-1' is not a positive number}}

test transfer-13 {the next aim keeps the last point and the earlier one of least drift, in either order} -body {
    list [sartrim::transient::nearest {{0.90 2.0} {0.89 -0.5} {0.905 0.1}}] \
        [sartrim::transient::nearest {{0.89 -0.5} {0.90 2.0} {0.905 0.1}}]
} -result {{{0.89 -0.5} {0.905 0.1}} {{0.89 -0.5} {0.905 0.1}}}

test transfer-14 {a drift just inside the aim ends a later round, and one just past the limit fails the last} -body {
    set aim $sartrim::transient::drift_aim
    set limit $sartrim::transient::drift_limit
    set last $sartrim::transient::rounds
    list [sartrim::transient::settled 0.0 1 run] \
        [sartrim::transient::settled [expr {$aim - 0.001}] 2 run] \
        [sartrim::transient::settled [expr {-$aim - 0.001}] 2 run] \
        [sartrim::transient::settled [expr {$limit - 0.01}] $last run] \
        [error_of {sartrim::transient::settled [expr {$limit + 0.01}] $last run}] \
        [error_of {sartrim::transient::settled [expr {-$limit - 0.01}] $last run}] \
        [error_of {sartrim::transient::settled nan 2 run}]
} -result {0 1 0 1 {SARTRIM: run: Vo still drifts 0.510 mV/us after 3 rounds (limit 0.5 mV/us)} {SARTRIM: run: Vo still drifts -0.510 mV/us after 3 rounds (limit 0.5 mV/us)} {SARTRIM: run: drift 'nan' is not a number}}

# ATTACK

test transfer-15 {t90 of the running mean: the coarse wave alone and the extrapolation of two ramps, against hand figures} -body {
    # Vo = 0.4 (1 - exp(-t / 400 ns)) less 4 mV at h and 2 mV at h/2, so the
    # extrapolated wave is the exact one, and the mean over the period just
    # past reaches 0.36 V about half a period after the wave itself
    set coarse [lrange [wave {t {expr {0.4 * (1.0 - exp(-$t / 400e-9)) - 0.004}}} 500] 0 1]
    set fine [lrange [wave {t {expr {0.4 * (1.0 - exp(-$t / 400e-9)) - 0.002}}} 500] 0 1]
    set t90 [sartrim::transient::t90 $coarse $fine $period 0.4]
    set hand [expr {-400e-9 * log(0.1) + $period / 2}]
    set handCoarse [expr {-400e-9 * log(0.1 - 0.004 / 0.4) + $period / 2}]
    list [expr {abs([dict get $t90 extrapolated] - $hand) < 0.05e-9}] \
        [expr {abs([dict get $t90 coarse] - $handCoarse) < 0.05e-9}]
} -result {1 1}

test transfer-16 {t90 just under and just past the attack limit lands on each side} -body {
    set limit [limit attack max]
    lmap target [list [expr {$limit - 0.5}] [expr {$limit + 0.5}]] {
        set slope [expr {0.36 / ($target * 1e-9 - $period / 2)}]
        set ramp [lrange [wave [list t "expr {min(0.4, $slope * \$t)}"] 80 200 0.01] 0 1]
        set t90 [expr {1e9 * [dict get [sartrim::transient::t90 $ramp $ramp $period 0.4] extrapolated]}]
        list [format %.2f $t90] [expr {$t90 <= $limit}]
    }
} -result {{99.50 1} {100.50 0}}

test transfer-17 {a wave that never reaches 90 % or a settled value that is not positive fails} -body {
    set ramp [lrange [wave {t {expr {min(0.3, 1e6 * $t)}}} 200] 0 1]
    list [error_of {sartrim::transient::t90 $ramp $ramp $period 0.4}] \
        [error_of {sartrim::transient::t90 $ramp $ramp $period 0.0}]
} -result {{SARTRIM: attack: Vo never reaches 90 % of its settled value} {SARTRIM: attack: the settled Vo of '0.0' V is not positive}}

# RUN PARAMETERS AND OUTPUT

proc with_vp {value script} {
    set saved [array get ::env SIGNOFF_VP]
    unset -nocomplain ::env(SIGNOFF_VP)
    if {$value ne "unset"} {
        set ::env(SIGNOFF_VP) $value
    }
    set status [catch {uplevel 1 $script} result options]
    unset -nocomplain ::env(SIGNOFF_VP)
    array set ::env $saved
    return -options $options $result
}

test transfer-18 {SIGNOFF_VP is read, and a missing, garbled or negative one fails} -body {
    list [with_vp 0.079 {sartrim::harness::parameter vp}] \
        [with_vp unset {error_of {sartrim::harness::parameter vp}}] \
        [with_vp x {error_of {sartrim::harness::parameter vp}}] \
        [with_vp -0.05 {error_of {sartrim::harness::parameter vp}}]
} -result {0.079 {SARTRIM: bench: SIGNOFF_VP is not set: run the bench through signoff, whose row sets it} {SARTRIM: bench: SIGNOFF_VP 'x' is not a positive number} {SARTRIM: bench: SIGNOFF_VP '-0.05' is not a positive number}}

test transfer-19 {a missing, empty or garbled shooting output fails} -body {
    set garbled [file join [temporaryDirectory] garbled.txt]
    sartrim::write_text $garbled "time vo outn\n0 0.4 0.49\n1e-12 nan 0.49\n"
    set short [file join [temporaryDirectory] short.txt]
    sartrim::write_text $short "time vo outn\n0 0.4 0.49\n1e-12 0.4 0.49\n"
    list [string match *cannot* [error_of {sartrim::harness::read_wave [file join [temporaryDirectory] none.txt] 2}]] \
        [string match SARTRIM* [error_of {sartrim::transient::window [sartrim::harness::read_wave $garbled 2] $period}]] \
        [string match SARTRIM* [error_of {sartrim::transient::window [sartrim::harness::read_wave $short 2] $period}]]
} -result {1 1 1}

test transfer-20 {an operating point with a value missing or garbled fails} -body {
    list [error_of {sartrim::printed "nb = 0.418\noutp = 0.487\n" {nb outp outn} point.out}] \
        [error_of {sartrim::printed "nb = 0.418\noutp = nan\noutn = 0.487\n" {nb outp outn} point.out}]
} -result {{SARTRIM: point.out: ngspice printed 0 values of outn, expected 1} {SARTRIM: point.out: outp is 'nan', not a number}}

test transfer-21 {the burst source: a sine of peak vp, or the square of Eq. (1) from VCM to VCM + vp} -body {
    list [sartrim::ampdet::input_source sine 1.0 400e6] [sartrim::ampdet::input_source square 1.0 400e6] \
        [error_of {sartrim::ampdet::input_source triangle 1.0 400e6}]
} -result {{vin in 0 SIN(1.0 {vp} 400e6 0)
} {vin in 0 PULSE(1.0 {1.0 + vp} 0 5e-11 5e-11 1.2e-9 2.5e-9)
} {SARTRIM: bench: unknown burst 'triangle' (sine or square)}}

cleanupTests
