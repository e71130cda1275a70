# Times 1 us of a 500 mV, 400 MHz burst on the extracted ampdet with ibias
# at each corner, one ngspice thread, default simulator settings, with IN
# and REF driven from ideal sources and through 50 ohm. Needs the run
# folders of 'signoff sim signoff/rxfe.toml burst --samples 0'; the [spice]
# options that signoff put in their header are taken out.
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] lib]
package require sartrim

set root $sartrim::root
set runs [file join $root build signoff rxfe.sim.burst spec burst]
set out [file join $root build speed]
set facts [sartrim::ampdet::facts]
set periods 400
set start 20e-9
set stop [expr {$start + $periods / $sartrim::ampdet::carrier_hz}]
set codes [sartrim::trim::read_codes [dict get $facts table]]

# DECKS
set jobs {}
foreach {corner process passives} {tt tt nominal ss_cold ss high ff_hot ff low} {
    set folder [file join $runs $corner]
    set text [sartrim::read_text [file join $folder header.spice]]
    if {![regexp -line {^\.param vdd=(\S+)} $text -> vdd]} {
        error "$folder: no vdd in the header"
    }
    set header [file join $out $corner header.spice]
    sartrim::write_text $header [regsub -line {^\.option seed=(\S+).*$} $text {.option seed=\1}]
    set environment [dict create header $header netlist [file join $folder cells.spice] vdd $vdd]
    set code [dict get $codes [list $process $passives nominal] code]
    set ideal "1 us burst, ideal sources, $corner\n"
    append ideal [sartrim::ampdet::circuit $environment $vdd $code [dict get $facts bits] [dict get $facts vcm]]
    append ideal "vcarrier in carrier SIN(0 0.5 $sartrim::ampdet::carrier_hz $start)\nvcm carrier 0 [dict get $facts vcm]\n"
    append ideal [sartrim::harness::control "tran 5e-12 $stop 0 5e-12\nprint v(outp)\[length(v(outp))-1\]\n"]
    set resistive [string map [list "vref ref 0" "rref refsource ref 50\nvref refsource 0" \
        "vcarrier in carrier" "rin source in 50\nvcarrier source carrier"] $ideal]
    set resistive [string map {"ideal sources" "50 ohm sources"} $resistive]
    foreach {name deck} [list ideal $ideal ohm50 $resistive] {
        set dir [file join $out $corner $name]
        file mkdir $dir
        sartrim::write_text [file join $dir burst.sp] $deck
        file copy -force [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined spinit] [file join $dir .spiceinit]
        lappend jobs $corner $name $dir
    }
}

# RUNS, one at a time so that each has a core of its own
puts [format "%-8s %-7s %9s %12s  %s" corner sources "time (s)" "reached (s)" result]
foreach {corner name dir} $jobs {
    set begin [clock milliseconds]
    catch {exec sh -c "cd '$dir' && ngspice -b burst.sp" 2>@1} output
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    sartrim::write_text [file join $dir burst.out] $output
    set reached $stop
    set result "completed"
    if {[regexp {Timestep too small; time = (\S+),} $output -> reached]} {
        set result "timestep too small"
    } elseif {![regexp -line {^v\(outp\)\[.*\] = (\S+)} $output]} {
        set result "no result"
    }
    puts [format "%-8s %-7s %9.1f %12.4g  %s" $corner $name $seconds $reached $result]
}
