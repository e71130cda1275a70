# The zero-input point of the nominal tt and ff_hot rows and of the worst
# zero_input sample of the sign-off run (ff_hot, sample 40), each with the
# [spice] options that signoff applies and with ngspice's default
# tolerances, on the extracted cells and the committed trim table.
#     tclsh tests/cases/zero_tolerance/run.tcl
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] lib]
package require sartrim

set folder [file join $sartrim::root build zero_tolerance]
file delete -force $folder
set spec [sartrim::harness::project_spec]
set facts [sartrim::ampdet::facts]
set options [sartrim::harness::spice_options]

# CASES
# corner, sample (signoff's seed) or nominal
set cases {tt nominal ff_hot nominal ff_hot 40}
set settings [list spice $options default ""]

puts [format "%-8s %-8s %4s %14s %14s %12s %10s %10s" corner sample code "Vo spice (mV)" "Vo default (mV)" \
    "diff (mV)" "NB diff uV" "OUTP diff uV"]
foreach {corner sample} $cases {
    set values [dict get $spec corners $corner]
    set passives [sartrim::harness::passives [dict get $values res] [dict get $values cap]]
    set seed [expr {$sample eq "nominal" ? "none" : $sample}]
    set code [sartrim::trim::held_code [dict get $facts table] ampdet [dict get $values process] $passives $sample $seed \
        [dict get $facts bits]]
    set points {}
    foreach {setting words} $settings {
        set run [file join $folder ${corner}_${sample}_$setting]
        file mkdir $run
        set header [file join $run header.spice]

        # signoff's header form: seed=1 without mismatch, the sample's seed with it
        if {$sample eq "nominal"} {
            set text [sartrim::harness::model_header $values -options [string trim "seed=1 $words"] \
                -temp [dict get $values temp] -vdd [dict get $values vdd]]
        } else {
            set text [sartrim::harness::model_header $values -seed $sample -options $words \
                -temp [dict get $values temp] -vdd [dict get $values vdd]]
        }
        sartrim::write_text $header $text
        set environment [dict create header $header netlist [sartrim::harness::extracted_cells $run {ampdet ibias}] dir $run \
            vdd [dict get $values vdd]]
        set output [sartrim::harness::run_deck $environment zero \
            [sartrim::ampdet::zero_deck $environment $code [dict get $facts bits] [dict get $facts vcm]]]
        dict set points $setting [sartrim::printed $output {vo nb outp outn} [file join $run zero.out]]
    }
    set spice [dict get $points spice]
    set default [dict get $points default]
    puts [format "%-8s %-8s %4d %14.6f %14.6f %+12.6f %+10.3f %+10.3f" $corner $sample $code \
        [expr {1e3 * [dict get $spice vo]}] [expr {1e3 * [dict get $default vo]}] \
        [expr {1e3 * ([dict get $default vo] - [dict get $spice vo])}] \
        [expr {1e6 * ([dict get $default nb] - [dict get $spice nb])}] \
        [expr {1e6 * ([dict get $default outp] - [dict get $spice outp])}]]
}
puts "decks: [file join $folder * zero.sp]"
