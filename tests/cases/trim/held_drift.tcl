# Held drift study: for each of the zero_input row's samples, the code held
# from 27 C and its output at ss_cold and ff_hot, against the engine's
# a e + b m and against the same with the sign of b swapped. Runs on the
# extracted cells in build/, with the committed trim table, one sample (4
# ngspice runs, one thread each) at a time.
#
#   tclsh tests/cases/trim/held_drift.tcl [FIRST LAST]
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require sartrim

lassign [expr {$argc == 2 ? $argv : {1 40}}] first last
set table [file join $root trim rxfe_codes.csv]
set folder [file join $root build trim held_drift]
puts [format "%-8s %6s %8s %8s %8s %9s %9s %9s %9s %7s %7s" corner sample e_mv m_mv held_mv predicted swapped error swap_err a step]
set worst {}
for {set sample $first} {$sample <= $last} {incr sample} {
    set figures [sartrim::ampdet::drift_study [file join $folder $sample] [list ss_cold $sample ff_hot $sample] $table]
    dict for {key f} $figures {
        lassign $key corner
        set error [expr {[dict get $f held_mv] - [dict get $f predicted_mv]}]
        set swapError [expr {[dict get $f held_mv] - [dict get $f swapped_mv]}]
        if {abs([dict get $f room_mv] - [dict get $f e_mv]) > 0.05} {
            puts "sample $sample at $corner: the 27 C value [dict get $f room_mv] mV is not the table's [dict get $f e_mv] mV"
            exit 1
        }
        puts [format "%-8s %6d %8.3f %8.3f %8.3f %9.3f %9.3f %9.4f %9.4f %7.4f %7.4f" $corner $sample [dict get $f e_mv] \
            [dict get $f m_mv] [dict get $f held_mv] [dict get $f predicted_mv] [dict get $f swapped_mv] $error $swapError \
            [dict get $f a] [dict get $f step_ratio]]
        if {![dict exists $worst $corner] || abs($error) > abs([dict get $worst $corner])} {
            dict set worst $corner $error
        }
    }
}
dict for {corner error} $worst {
    puts [format "largest |held - predicted| at %s: %.4f mV" $corner $error]
}
