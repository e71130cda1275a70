namespace eval sartrim::transient {
    # Kept to the detector's own decks, never [spice]: the kit diode's
    # junction charge steps at 0.1 V forward and only an abstol this large
    # runs through it, which leaves the truncation error of small capacitor
    # currents unchecked.
    variable options "method=gear maxord=2 abstol=1e-3 reltol=1e-3"
    variable points_per_period 500       ;# 5 ps at 400 MHz
    variable order 1                     ;# the order that make transfer-check found
    variable lead_periods 2
    variable window_periods 8
    variable drift_limit 0.5             ;# mV/us, after extrapolation
    variable drift_aim 0.02              ;# mV/us, where the search stops early
    variable rounds 3
}

# STEPS AND EXTRAPOLATION

proc sartrim::transient::steps {period} {
    variable points_per_period
    set step [expr {$period / $points_per_period}]
    return [list $step [expr {$step / 2.0}]]
}

# Limit from readings at h and h/2
proc sartrim::transient::extrapolate {coarse fine {power ""}} {
    variable order
    if {$power eq ""} {
        set power $order
    }
    foreach value [list $coarse $fine] {
        if {![sartrim::finite $value]} {
            sartrim::fail extrapolation "reading '$value' is not a number"
        }
    }
    set gain [expr {2.0 ** $power}]
    return [expr {($gain * $fine - $coarse) / ($gain - 1.0)}]
}

# Order from h, h/2 and h/4
proc sartrim::transient::order_of {readings} {
    if {[llength $readings] != 3} {
        sartrim::fail extrapolation "three readings are needed for an order, not [llength $readings]"
    }
    lassign $readings coarse middle fine
    foreach value $readings {
        if {![sartrim::finite $value]} {
            sartrim::fail extrapolation "reading '$value' is not a number"
        }
    }
    set first [expr {$coarse - $middle}]
    set second [expr {$middle - $fine}]
    if {$first == 0 || $second == 0 || ($first > 0) != ($second > 0)} {
        sartrim::fail extrapolation "readings $coarse, $middle and $fine do not converge monotonically"
    }
    return [expr {log($first / $second) / log(2.0)}]
}

# (h, h/2) and (h/2, h/4) extrapolations in agreement
proc sartrim::transient::confirmed {readings tolerance} {
    if {[llength $readings] != 3} {
        sartrim::fail extrapolation "three readings are needed, not [llength $readings]"
    }
    lassign $readings coarse middle fine
    set first [extrapolate $coarse $middle]
    set second [extrapolate $middle $fine]
    if {abs($first - $second) > $tolerance} {
        sartrim::fail extrapolation "the extrapolations [format %.6g $first] and [format %.6g $second]\
            differ by more than $tolerance"
    }
    return [dict create first $first second $second]
}

# WHOLE PERIODS

# Means of count periods from 'from'
proc sartrim::transient::period_means {times area period from count} {
    set means {}
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$from + $k * $period}]
        lappend means [sartrim::harness::window_mean $times $area $period $start [expr {$start + $period}]]
    }
    return $means
}

# Least-squares slope
proc sartrim::transient::slope {values spacing} {
    set count [llength $values]
    if {$count < 2} {
        sartrim::fail drift "a slope needs two values, not $count"
    }
    set middle [expr {($count - 1) / 2.0}]
    set sum 0.0
    set squares 0.0
    set index 0
    foreach value $values {
        set offset [expr {$index - $middle}]
        set sum [expr {$sum + $offset * $value}]
        set squares [expr {$squares + $offset * $offset}]
        incr index
    }
    return [expr {$sum / $squares / $spacing}]
}

# Window after the lead periods: OUTP and Vo in V, OUTP's drift in mV/us
proc sartrim::transient::window {wave period} {
    variable lead_periods
    variable window_periods
    lassign $wave time vo outn
    set outp [lmap v $vo n $outn {expr {$v + $n}}]
    set from [expr {$lead_periods * $period}]
    set outpMeans [period_means $time [sartrim::harness::integral $time $outp] $period $from $window_periods]
    set voMeans [period_means $time [sartrim::harness::integral $time $vo] $period $from $window_periods]
    return [dict create outp [expr {[tcl::mathop::+ {*}$outpMeans] / $window_periods}] \
        vo [expr {[tcl::mathop::+ {*}$voMeans] / $window_periods}] \
        drift_mv_per_us [expr {1e-3 * [slope $outpMeans $period]}]]
}

# SHOOTING

# Near the settled value the drift follows fall * (exp((V - OUTP) / nVT) - 1),
# which two (OUTP, drift) points fix. Where they do not fit that law, the
# line through them is taken instead.
proc sartrim::transient::zero_of_drift {points nvt} {
    if {[llength $points] < 2} {
        sartrim::fail shooting "the drift's zero needs two points, not [llength $points]"
    }
    if {![string is double -strict $nvt] || $nvt <= 0} {
        sartrim::fail shooting "nVT '$nvt' is not a positive number"
    }
    lassign [lindex $points end-1] v1 d1
    lassign [lindex $points end] v2 d2
    foreach value [list $v1 $d1 $v2 $d2] {
        if {![sartrim::finite $value]} {
            sartrim::fail shooting "point value '$value' is not a number"
        }
    }
    if {$v1 == $v2 || $d1 == $d2} {
        sartrim::fail shooting "two points at OUTP [format %.6g $v1] V and [format %.6g $v2] V cannot place the zero"
    }
    set ratio [expr {exp(($v2 - $v1) / $nvt)}]
    set fall [expr {($d1 - $ratio * $d2) / ($ratio - 1.0)}]
    if {$fall > 0 && 1.0 + $d1 / $fall > 0} {
        return [expr {$v1 + $nvt * log(1.0 + $d1 / $fall)}]
    }
    return [expr {$v1 - $d1 * ($v2 - $v1) / ($d2 - $d1)}]
}

# The first round only aims. A later one ends the search within the aim,
# and the last one within the limit or with an error.
proc sartrim::transient::settled {drift round where} {
    variable drift_aim
    variable drift_limit
    variable rounds
    if {![sartrim::finite $drift]} {
        sartrim::fail $where "drift '$drift' is not a number"
    }
    if {$round > 1 && abs($drift) <= $drift_aim} {
        return 1
    }
    if {$round < $rounds} {
        return 0
    }
    if {abs($drift) > $drift_limit} {
        sartrim::fail $where "Vo still drifts [format %.3f $drift] mV/us after $round rounds (limit $drift_limit mV/us)"
    }
    return 1
}

# Last point and the earlier one of least drift
proc sartrim::transient::nearest {points} {
    set last [lindex $points end]
    set best ""
    foreach point [lrange $points 0 end-1] {
        if {$best eq "" || abs([lindex $point 1]) < abs([lindex $best 1])} {
            set best $point
        }
    }
    return [list $best $last]
}

# ATTACK

# Period means on a tenth-period grid
proc sartrim::transient::running_means {wave period} {
    lassign $wave times values
    set area [sartrim::harness::integral $times $values]
    set spacing [expr {$period / 10.0}]
    set grid {}
    set means {}
    for {set k 10} {$k * $spacing <= [lindex $times end]} {incr k} {
        set time [expr {$k * $spacing}]
        lappend grid $time
        lappend means [expr {([sartrim::harness::interpolate $times $area $time]
            - [sartrim::harness::interpolate $times $area [expr {$time - $period}]]) / $period}]
    }
    return [list $grid $means]
}

# First crossing of the target
proc sartrim::transient::crossing {grid values target} {
    set previous ""
    foreach time $grid value $values {
        if {$value >= $target} {
            if {$previous eq ""} {
                return $time
            }
            lassign $previous before level
            return [expr {$before + ($time - $before) * ($target - $level) / ($value - $level)}]
        }
        set previous [list $time $value]
    }
    sartrim::fail attack "Vo never reaches 90 % of its settled value"
}

# Coarse and extrapolated t90
proc sartrim::transient::t90 {coarseWave fineWave period settled} {
    if {![sartrim::finite $settled] || $settled <= 0} {
        sartrim::fail attack "the settled Vo of '$settled' V is not positive"
    }
    set target [expr {0.9 * $settled}]
    lassign [running_means $coarseWave $period] grid coarse
    lassign [running_means $fineWave $period] fineGrid fine
    set count [expr {min([llength $grid], [llength $fineGrid])}]
    set grid [lrange $grid 0 $count-1]
    set extrapolated [lmap low [lrange $coarse 0 $count-1] high [lrange $fine 0 $count-1] {extrapolate $low $high}]
    return [dict create coarse [crossing {*}[running_means $coarseWave $period] $target] \
        extrapolated [crossing $grid $extrapolated $target]]
}
