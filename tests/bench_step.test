source [file join [file dirname [file normalize [info script]]] common.tcl]

# The burst bench's settled value at tt and 500 mV: shooting at the step
# pair (h, h/2) with the extrapolation that the benches use, against the
# same shooting at the finer pair (h/2, h/4).
set root [temporaryDirectory]
set burst [list sine $sartrim::ampdet::burst_vp $sartrim::ampdet::carrier_hz]
lassign [sartrim::transient::steps [sartrim::ampdet::period]] coarse fine
set status [catch {
    lassign [sartrim::check::setup [file join $root tt] tt] environment facts code point
    set bench [sartrim::ampdet::settle $environment $facts $code $point $burst bench]
    set finer [sartrim::ampdet::settle $environment $facts $code $point $burst finer [list $fine [expr {$fine / 2.0}]]]
} message]

test bench_step-1 {both shootings settle without an ngspice error} -body {
    list $status $message
} -match glob -result {0 *}

test bench_step-2 {the bench's extrapolated reading agrees with the finer pair's within 0.5 mV} -body {
    set difference [expr {1e3 * abs([dict get $bench vo] - [dict get $finer vo])}]
    puts [format "bench (h, h/2): Vo %.4f mV; finer pair (h/2, h/4): Vo %.4f mV; step h alone %.4f mV" \
        [expr {1e3 * [dict get $bench vo]}] [expr {1e3 * [dict get $finer vo]}] [expr {1e3 * [dict get $bench coarse_vo]}]]
    expr {$difference <= $sartrim::check::extrapolation_mv}
} -result 1

cleanupTests
