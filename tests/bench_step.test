source [file join [file dirname [file normalize [info script]]] common.tcl]

# The burst bench's integration, trapezoidal with a 5 ps maximum step and
# the [spice] options of the sign-off configuration, against a trapezoidal
# reference with the simulator's own options at half the step: the first
# 1.2 us of the 500 mV attack at tt on the extracted ampdet and ibias. Vo is
# the mean over the last 80 periods; t90 is taken against that value.
set periods 480
set sartrim::bench::attack_periods $periods
set spec [sartrim::spec::read [file join $root spec rxfe.tcl] $limits]
set tt [dict get $spec corners tt]
set facts [sartrim::bench::ampdet_facts]

set options [dict get [sartrim::toml::read [file join $root signoff rxfe.toml]] spice options]

proc attack_run {name step options} {
    set folder [file join [temporaryDirectory] $name]
    file mkdir $folder
    set header "[sartrim::bias::header $::tt].temp [dict get $::tt temp]\n"
    if {$options ne ""} {
        append header ".option $options\n"
    }
    sartrim::write_text [file join $folder header.spice] $header
    set cells ""
    foreach cell {ampdet ibias} {
        append cells [sartrim::read_text [file join $::root build extracted $cell.spice]]
    }
    sartrim::write_text [file join $folder cells.spice] $cells
    set environment [dict create header [file join $folder header.spice] netlist [file join $folder cells.spice] \
        vdd [dict get $::tt vdd]]
    set code [sartrim::bench::held_code [dict get $::facts table] tt nominal nominal [dict get $::facts bits]]
    set deck [file join $folder attack.sp]
    sartrim::write_text $deck [sartrim::bench::attack_deck $environment $code [dict get $::facts bits] \
        [dict get $::facts vcm] $step]
    file copy -force [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined spinit] [file join $folder .spiceinit]
    return [open "|sh -c {cd '$folder' && ngspice -b attack.sp 2>&1; echo exit \$?}" r]
}

proc figures {name} {
    set wave [sartrim::bench::read_wave [file join [temporaryDirectory] $name attack.txt] 2]
    lassign $wave time vo
    set area [sartrim::bench::integral $time $vo]
    set period [sartrim::bench::period]
    set end [dict get [sartrim::bench::attack_times] end]
    set mean [sartrim::bench::window_mean $time $area $period [expr {$end - 80 * $period}] $end]
    set t90 [sartrim::bench::t90 $time $area $period [dict get [sartrim::bench::attack_times] start] $mean]
    return [dict create vo_mv [expr {1e3 * $mean}] t90_ns [expr {1e9 * $t90}]]
}

# both runs at once, one thread each
set runs [dict create bench [attack_run bench 5e-12 $options] reference [attack_run reference 2.5e-12 {}]]
set outputs {}
dict for {name channel} $runs {
    dict set outputs $name [read $channel]
    catch {close $channel}
}

test bench_step-1 {both runs finish without an ngspice error} -body {
    lmap name {bench reference} {
        set output [dict get $outputs $name]
        expr {[regexp -line {^exit 0$} $output] && ![regexp -line -nocase {^\s*error\b} $output]}
    }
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
