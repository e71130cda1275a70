# Runs the whole burst bench at one corner with another maximum step, in
# build/speed/burst_CORNER_STEP, from the header and cells of a run folder
# of 'signoff sim signoff/rxfe.toml burst --samples 0'.
#     tclsh tests/cases/speed/burst_step.tcl ff_hot 2.5e-12
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] lib]
package require sartrim

lassign $argv corner step
set root $sartrim::root
set source [file join $root build signoff rxfe.sim.burst spec burst $corner]
set folder [file join $root build speed burst_${corner}_$step]
file delete -force $folder
file mkdir $folder
foreach name {header.spice cells.spice} {
    file copy [file join $source $name] [file join $folder $name]
}

# the corner's values as signoff sets them
set spec [sartrim::bench::project_spec]
set values [dict get $spec corners $corner]
set names [dict create HEADER [file join $folder header.spice] NETLIST [file join $folder cells.spice] \
    DIR $folder CORNER $corner PROCESS [dict get $values process] VDD [dict get $values vdd] \
    TEMP [dict get $values temp] RES [dict get $values res] CAP [dict get $values cap] SEED ""]
dict for {name value} $names {
    set ::env(SIGNOFF_$name) $value
}

set sartrim::bench::max_step $step
set begin [clock seconds]
puts -nonewline [sartrim::bench::format_figures [sartrim::bench::burst]]
puts "seconds = [expr {[clock seconds] - $begin}]"
