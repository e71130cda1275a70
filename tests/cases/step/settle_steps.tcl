# Settled reading of one diode against the maximum step: the kit's
# pw2nd_05v5 card, and a plain diode with the card's Is, n and junction
# capacitance with and without its series resistance (981 pohm per um^2
# over 4 um^2). tt models, plain simulator settings.
#     tclsh tests/cases/step/settle_steps.tcl
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] lib]
package require sartrim

set root $sartrim::root
set spec [sartrim::harness::project_spec]
set text [sartrim::read_text [file join $root tests cases step settle_one_diode.spice]]
set title [lindex [split $text \n] 0]
set body [join [lrange [split $text \n] 1 end] \n]
set header "[sartrim::harness::model_header [dict get $spec corners tt]].temp 27\n"
set plain "d1 in outp plain\n.model plain d is=1.1e-14 n=1.2928 cjo=5.4e-15 m=0.44 vj=0.729"
set diodes [dict create \
    kit "xd in outp sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8" \
    plain "$plain rs=0" \
    plain_rs "$plain rs=2.45e-10"]

puts [format "%-9s %8s  %s" diode step "reading (V)"]
dict for {name diode} $diodes {
    foreach step {5e-12 2.5e-12 1.25e-12} {
        set deck "$title\n$header[string map [list DIODE $diode STEP $step] $body]"
        set path [file join $root build speed settle_${name}_$step settle.sp]
        sartrim::write_text $path $deck
        set values [sartrim::printed [sartrim::ngspice $path] reading $path]
        puts [format "%-9s %8s  %.5f" $name $step [dict get $values reading]]
    }
}
