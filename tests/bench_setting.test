source [file join [file dirname [file normalize [info script]]] common.tcl]
set spec [sartrim::spec::read [file join $root spec rxfe.tcl] $limits]
set options $sartrim::transient::options

# The hold case with the tt models, with or without the detector's transient options.
proc hold_run {name options} {
    set text [sartrim::read_text [case step/hold_0p1v.spice]]
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]
    set deck "$title\n[sartrim::harness::model_header [dict get $::spec corners tt]].temp 27\n"
    if {$options ne ""} {
        append deck ".option $options\n"
    }
    append deck $body
    set path [file join [temporaryDirectory] $name hold.sp]
    sartrim::write_text $path $deck
    if {[catch {sartrim::ngspice $path} output]} {
        return [list failed [expr {[regexp {Timestep too small} [sartrim::read_text [file rootname $path].out]]}]]
    }
    if {![regexp -line {^v\(outp\)\[.*\] = (\S+)} $output -> outp]} {
        return [list "no reading" 0]
    }
    return [list done [format %.4f $outp]]
}

test bench_setting-1 {the plain settings stop where D1 crosses 0.1 V forward} -body {
    hold_run plain {}
} -result {failed 1}

test bench_setting-2 {the detector's transient options hold through it, and OUTP falls at I1 / C1} -body {
    lassign [hold_run options $options] status outp
    # 43 nA into 6 pF over 1 us from 0.9005 V, less the diode's own current
    list $status [expr {abs($outp - (0.9005 - 43e-9 * 1e-6 / 6e-12)) < 0.0005}]
} -result {done 1}

cleanupTests
