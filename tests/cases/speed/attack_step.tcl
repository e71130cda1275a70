# The first 1.2 us of the 500 mV attack at tt on the extracted ampdet and
# ibias, with a given maximum step and simulator options, as
# tests/bench_step.test runs it. Prints Vo over the last 80 periods and t90
# against it.
#     tclsh tests/cases/speed/attack_step.tcl NAME STEP "OPTIONS"
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] lib]
package require sartrim

lassign $argv name step options
set sartrim::bench::attack_periods 480
set folder [file join $sartrim::root build speed attack_$name]
file delete -force $folder
set deck [sartrim::bench::attack_study $folder tt $step $options]
sartrim::ngspice $deck
set figures [sartrim::bench::attack_figures $deck 80]
puts [format "%s, %s s, options '%s': Vo %.4f mV, t90 %.3f ns" $name $step $options \
    [dict get $figures vo_mv] [dict get $figures t90_ns]]
