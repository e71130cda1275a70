# A second reading of the settled 500 mV value at tt: the bench's shooting
# runs with a strict Newton and both diodes' series resistance raised a
# millionfold, at h and h/2, each step's zero of drift by the line through
# two start values.
#     tclsh tests/cases/transfer/second_reading.tcl
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] lib]
package require sartrim

set folder [file join $sartrim::root build second_reading]
file delete -force $folder
lassign [sartrim::check::setup $folder tt] environment facts code point
set sartrim::transient::options "method=gear maxord=2 reltol=1e-5 abstol=1e-14 vntol=1e-9"
set period [sartrim::ampdet::period]
set burst [list sine $sartrim::ampdet::burst_vp $sartrim::ampdet::carrier_hz]
set starts {0.908 0.911}
set steps [sartrim::transient::steps $period]
set runs {}
foreach step $steps {
    foreach start $starts {
        lappend runs [list $step $start]
    }
}
set deck [sartrim::ampdet::shooting_deck $environment $code [dict get $facts bits] [dict get $facts vcm] \
    [dict get $point nb] $burst $runs second]

# the kit's 981 pohm um^2 sits below the resolution of the node behind it
set raise ""
set cells [sartrim::read_text [dict get $environment netlist]]
foreach {line diode} [regexp -all -inline -line {^(\S+)\s.*sky130_fd_pr__diode_pw2nd_05v5} $cells] {
    append raise "altermod d.xdet.[string tolower $diode].dsky130_fd_pr__diode_pw2nd_05v5 rs=981e-6\n"
}
if {[llength [split [string trim $raise] \n]] != 2} {
    error "expected two pw2nd_05v5 diodes in [dict get $environment netlist]"
}
sartrim::harness::run_deck $environment second [string map [list "set num_threads=1\n" "set num_threads=1\n$raise"] $deck]

set index 0
foreach step $steps {
    set windows {}
    foreach start $starts {
        lappend windows [sartrim::transient::window [sartrim::harness::read_wave [file join $folder second_[incr index].txt] 2] $period]
    }
    lassign $windows low high
    set outn [expr {[dict get $low outp] - [dict get $low vo]}]
    set zero [sartrim::transient::zero_of_drift [lmap window $windows {list [dict get $window outp] [dict get $window drift_mv_per_us]}] \
        [sartrim::ampdet::expected_nvt $environment]]
    puts [format "step %.4g s: drift %+.4f and %+.4f mV/us, settled Vo %.4f mV" $step \
        [dict get $low drift_mv_per_us] [dict get $high drift_mv_per_us] [expr {1e3 * ($zero - $outn)}]]
}
