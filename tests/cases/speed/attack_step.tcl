# The first 1.2 us of the 500 mV attack at tt on the extracted ampdet and
# ibias, with a given maximum step and simulator options, as
# tests/bench_step.test runs it. Prints Vo over the last 80 periods and t90
# against it.
#     tclsh tests/cases/speed/attack_step.tcl NAME STEP "OPTIONS"
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] lib]
package require sartrim

lassign $argv name step options
set root $sartrim::root
set sartrim::bench::attack_periods 480
set spec [sartrim::spec::read [file join $root spec rxfe.tcl] [file join $root signoff rxfe.limits.toml]]
set tt [dict get $spec corners tt]
set facts [sartrim::bench::ampdet_facts]
set folder [file join $root build speed attack_$name]
file delete -force $folder
file mkdir $folder

# DECK
set header "[sartrim::bias::header $tt].temp [dict get $tt temp]\n"
if {$options ne ""} {
    append header ".option $options\n"
}
sartrim::write_text [file join $folder header.spice] $header
set cells ""
foreach cell {ampdet ibias} {
    append cells [sartrim::read_text [file join $root build extracted $cell.spice]]
}
sartrim::write_text [file join $folder cells.spice] $cells
set environment [dict create header [file join $folder header.spice] netlist [file join $folder cells.spice] \
    vdd [dict get $tt vdd]]
set code [sartrim::bench::held_code [dict get $facts table] tt nominal nominal [dict get $facts bits]]
sartrim::write_text [file join $folder attack.sp] \
    [sartrim::bench::attack_deck $environment $code [dict get $facts bits] [dict get $facts vcm] $step]
sartrim::ngspice [file join $folder attack.sp]

# FIGURES
lassign [sartrim::bench::read_wave [file join $folder attack.txt] 2] time vo
set area [sartrim::bench::integral $time $vo]
set period [sartrim::bench::period]
set end [dict get [sartrim::bench::attack_times] end]
set mean [sartrim::bench::window_mean $time $area $period [expr {$end - 80 * $period}] $end]
set t90 [sartrim::bench::t90 $time $area $period [dict get [sartrim::bench::attack_times] start] $mean]
puts [format "%s, %s s, options '%s': Vo %.4f mV, t90 %.3f ns" $name $step $options [expr {1e3 * $mean}] [expr {1e9 * $t90}]]
