source [file join [file dirname [file normalize [info script]]] common.tcl]

# The burst bench's integration, trapezoidal with a 5 ps maximum step and
# the [spice] options of the sign-off configuration, against a trapezoidal
# reference with the simulator's own options at half the step: the first
# 1.2 us of the 500 mV attack at tt on the extracted ampdet and ibias. Vo is
# the mean over the last 80 periods; t90 is taken against that value.
set periods 480
set sartrim::bench::attack_periods $periods
set options [sartrim::bench::spice_options]

# both runs at once, one thread each
set decks [dict create \
    bench [sartrim::bench::attack_study [file join [temporaryDirectory] bench] tt 5e-12 $options] \
    reference [sartrim::bench::attack_study [file join [temporaryDirectory] reference] tt 2.5e-12 {}]]
set channels [dict map {name deck} $decks {sartrim::ngspice_start $deck}]
set finished [dict map {name deck} $decks {expr {![catch {sartrim::ngspice_finish $deck [dict get $channels $name]}]}}]

proc figures {name} {
    sartrim::bench::attack_figures [dict get $::decks $name] 80
}

test bench_step-1 {both runs finish without an ngspice error} -body {
    dict values $finished
} -result {1 1}

test bench_step-2 {the bench's setting at 5 ps agrees with the plain 2.5 ps reference within 0.1 mV on Vo and 1 ns on t90} -body {
    set bench [figures bench]
    set reference [figures reference]
    set dvo [expr {abs([dict get $bench vo_mv] - [dict get $reference vo_mv])}]
    set dt90 [expr {abs([dict get $bench t90_ns] - [dict get $reference t90_ns])}]
    puts [format "bench, 5 ps, $options: Vo %.4f mV, t90 %.3f ns; reference, 2.5 ps: Vo %.4f mV, t90 %.3f ns" \
        [dict get $bench vo_mv] [dict get $bench t90_ns] [dict get $reference vo_mv] [dict get $reference t90_ns]]
    list [expr {$dvo < 0.1}] [expr {$dt90 < 1.0}]
} -result {1 1}

cleanupTests
