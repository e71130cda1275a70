source [file join [file dirname [file normalize [info script]]] common.tcl]

# TABLE BUILD

set header $sartrim::trim::codes_header
set corners {tt ss_cold ff_hot}

# The rows of a two-sample table, in the order given.
proc rows_of {keys} {
    set rows {}
    foreach key $keys {
        lassign $key process passives sample cell
        if {$cell eq ""} {
            set cell ampdet
        }
        set seed [expr {$sample eq "nominal" ? "none" : $sample}]
        lappend rows [sartrim::trim::code_row $cell $process $passives $sample $seed 5 0.1]
    }
    return $rows
}

set full {}
foreach key {{tt nominal} {ss high} {ff low}} {
    foreach sample {nominal 1 2} {
        lappend full [list {*}$key $sample]
    }
}

test trim-1 {the table lists corners in the specification's order, nominal first, samples by number} -body {
    set text [sartrim::trim::table_text [rows_of [lreverse $full]] ampdet $corners 2 test]
    lmap line [lrange [split [string trimright $text \n] \n] 2 end] {join [lrange [split $line ,] 1 4] ,}
} -result {tt,nominal,nominal,none tt,nominal,1,1 tt,nominal,2,2 ss,high,nominal,none ss,high,1,1 ss,high,2,2 ff,low,nominal,none ff,low,1,1 ff,low,2,2}

test trim-2 {a missing, duplicated, unasked or garbled row stops the table} -body {
    set missing [rows_of [lrange $full 0 end-1]]
    set twice [rows_of [list {*}$full [lindex $full 4]]]
    set unasked [rows_of [list {*}$full {tt nominal 3}]]
    set garbled [list {*}[rows_of [lrange $full 1 end]] ampdet,tt,nominal,nominal,none,five,0.1]
    list [error_of {sartrim::trim::table_text $missing ampdet $corners 2 test}] \
        [error_of {sartrim::trim::table_text $twice ampdet $corners 2 test}] \
        [error_of {sartrim::trim::table_text $unasked ampdet $corners 2 test}] \
        [string match *garbled* [error_of {sartrim::trim::table_text $garbled ampdet $corners 2 test}]]
} -result {{SARTRIM: trim rows: no row of ampdet for corner ff_hot, sample 2} {SARTRIM: trim rows: two runs wrote a row for ampdet, ss, high, 1} {SARTRIM: trim rows: ampdet at corner tt has 3 samples, not 2} 1}

test trim-9 {the samples of another draw are taken as they come, the same at every corner} -body {
    set keys {}
    foreach key {{tt nominal} {ss high} {ff low}} {
        foreach sample {nominal 30002 30001} {
            lappend keys [list {*}$key $sample]
        }
    }
    set text [sartrim::trim::table_text [rows_of $keys] ampdet $corners 2 test]
    set other [rows_of [lreplace $keys end end {ff low 30003}]]
    list [lmap line [lrange [split [string trimright $text \n] \n] 2 4] {lindex [split $line ,] 3}] \
        [error_of {sartrim::trim::table_text $other ampdet $corners 2 test}]
} -result {{nominal 30001 30002} {SARTRIM: trim rows: no row of ampdet for corner ff_hot, sample 30001}}

test trim-10 {two cells' rows come cell by cell in the order given, and each cell needs every row} -body {
    set both $full
    foreach key $full {
        lappend both [list {*}$key slicer]
    }
    set text [sartrim::trim::table_text [rows_of [lreverse $both]] {slicer ampdet} $corners 2 test]
    set lines [lrange [split [string trimright $text \n] \n] 2 end]
    list [llength $lines] [lsort -unique [lmap line [lrange $lines 0 8] {lindex [split $line ,] 0}]] \
        [lsort -unique [lmap line [lrange $lines 9 end] {lindex [split $line ,] 0}]] \
        [error_of {sartrim::trim::table_text [rows_of [lrange $both 0 end-1]] {ampdet slicer} $corners 2 test}] \
        [error_of {sartrim::trim::table_text [rows_of $both] ampdet $corners 2 test}]
} -match glob -result {18 slicer ampdet {SARTRIM: trim rows: no row of slicer for corner ff_hot, sample 2} {SARTRIM: trim rows: rows that no cell, corner or sample asked for: slicer tt nominal nominal; *}}

test trim-11 {a cell with nominal rows only follows the sampled cell, and a sample row of it is refused} -body {
    set both $full
    foreach key {{tt nominal} {ss high} {ff low}} {
        lappend both [list {*}$key nominal slicer]
    }
    set text [sartrim::trim::table_text [rows_of [lreverse $both]] {ampdet slicer} $corners 2 test slicer]
    set lines [lrange [split [string trimright $text \n] \n] 2 end]
    list [llength $lines] [lmap line [lrange $lines 9 end] {join [lrange [split $line ,] 0 3] ,}] \
        [error_of {sartrim::trim::table_text [rows_of [list {*}$both {tt nominal 1 slicer}]] {ampdet slicer} $corners 2 test slicer}] \
        [error_of {sartrim::trim::table_text [rows_of [lrange $both 0 end-1]] {ampdet slicer} $corners 2 test slicer}] \
        [error_of {sartrim::trim::table_text [rows_of $both] {ampdet slicer} $corners 2 test}]
} -result {12 {slicer,tt,nominal,nominal slicer,ss,high,nominal slicer,ff,low,nominal} {SARTRIM: trim rows: rows that no cell, corner or sample asked for: slicer tt nominal 1} {SARTRIM: trim rows: no row of slicer for corner ff_hot, sample nominal} {SARTRIM: trim rows: no row of slicer for corner tt, sample 1}}

test trim-12 {the slicer's search takes nominal rows only, ampdet's the samples asked for, and another trim_samples is refused} -body {
    namespace eval ::sartrim::stand_in {variable trim_samples 40}
    set refused [error_of {sartrim::trim::cell_samples stand_in 40}]
    namespace delete ::sartrim::stand_in
    list [sartrim::trim::cell_samples slicer 40] [sartrim::trim::cell_samples ampdet 40] [sartrim::trim::cell_samples ampdet 0] \
        [sartrim::cells::trim_benches] $refused
} -result {0 40 0 {ampdet trim slicer trim_ts} {SARTRIM: stand_in: trim_samples is '40': set it to 0 for nominal rows only, or leave it out for the zero_input row's samples}}

test trim-3 {a sample count of one, a negative or a garbled one is refused before any run} -body {
    set counts [lmap count {1 -2 x} {error_of {sartrim::trim::collect signoff/rxfe.toml [file join [temporaryDirectory] t.csv] [file join [temporaryDirectory] runs] $count}}]
    list {*}$counts [error_of {sartrim::trim::collect signoff/rxfe.toml [file join [temporaryDirectory] t.csv] [file join [temporaryDirectory] runs] 2 "" -1}]
} -match glob -result {{SARTRIM: trim: a sample count must be 0, or 2 or more*not '1'} {SARTRIM: trim: *not '-2'} {SARTRIM: trim: *not 'x'} {SARTRIM: trim: a draw must be 0 or a positive whole number, not '-1'}}

test trim-4 {a run folder gives its one trim row, and a folder with two rows fails} -body {
    set folder [file join [temporaryDirectory] gathered]
    file mkdir [file join $folder a b] [file join $folder c]
    sartrim::write_text [file join $folder a b trim_row.csv] "ampdet,tt,nominal,1,1,5,0.1\n"
    sartrim::write_text [file join $folder c trim_row.csv] "ampdet,tt,nominal,2,2,4,-0.1\n"
    set found [lsort [sartrim::trim::gather $folder]]
    sartrim::write_text [file join $folder c trim_row.csv] "ampdet,tt,nominal,2,2,4,-0.1\nampdet,tt,nominal,3,3,4,-0.1\n"
    list $found [string match *expected\ one\ row [error_of {sartrim::trim::gather $folder}]]
} -result {{ampdet,tt,nominal,1,1,5,0.1 ampdet,tt,nominal,2,2,4,-0.1} 1}

# SIMULATION
# On the extracted cells in build/ and the committed table.

set table [file join $root trim rxfe_codes.csv]
set codes [sartrim::trim::read_codes $table]

# The zero bench run by signoff draws each sample as the trim search did: at
# tt, 27 C and 1.8 V its Vo with the held code is the search's least |Vo|.
test trim-5 {the zero bench's Vo at tt equals the trim search's least |Vo| for the same sample within 0.05 mV} -body {
    set out [file join [temporaryDirectory] zero]
    set here [pwd]
    cd $root
    set status [catch {exec signoff sim signoff/rxfe.toml zero --corner tt --samples 2 --out $out 2>@1} output]
    cd $here
    if {$status} {
        error "signoff sim failed: [string range $output end-600 end]"
    }
    set found {}
    foreach log [lsort [glob [file join $out spec zero * command.log]]] {
        set seed [sartrim::harness::header_seed [file join [file dirname $log] header.spice]]
        if {$seed eq "none"} {
            continue
        }
        set vo [dict get [sartrim::printed [sartrim::read_text $log] vo_mv $log] vo_mv]
        set row [dict get $codes [list ampdet tt nominal $seed]]
        puts [format "sample %s: zero bench %.4f mV, trim search %.3f mV" $seed $vo [dict get $row vo_mv]]
        lappend found $seed [expr {abs($vo - [dict get $row vo_mv]) <= 0.05}]
    }
    set found
} -result {1 1 2 1}

# Sample 30 has the largest mirror term of the 40 at ss and ff (-0.92 and
# -0.79 mV, tests/cases/trim/held_drift.tcl), so a swapped sign of b moves
# the prediction by 2 |b m|, 0.30 to 0.38 mV, against 0.05 mV allowed.
test trim-6 {the held drift of sample 30 follows a e + b m at ss_cold and ff_hot, and not a e - b m} -body {
    set figures [sartrim::ampdet::drift_study [file join [temporaryDirectory] drift] {ss_cold 30 ff_hot 30} $table]
    set result {}
    dict for {key f} $figures {
        puts [format "%s: e %.3f, m %.3f, held %.4f, a e + b m %.4f, a e - b m %.4f mV" $key [dict get $f e_mv] \
            [dict get $f m_mv] [dict get $f held_mv] [dict get $f predicted_mv] [dict get $f swapped_mv]]
        lappend result [lindex $key 0] [expr {abs([dict get $f room_mv] - [dict get $f e_mv]) <= 0.05}] \
            [expr {abs([dict get $f held_mv] - [dict get $f predicted_mv]) <= 0.05}] \
            [expr {abs([dict get $f held_mv] - [dict get $f swapped_mv]) > 0.2}]
    }
    set result
} -result {ss_cold 1 1 1 ff_hot 1 1 1}

# The test above holds a + b, since the nominal twin's drift takes out a e.
# a alone is the code step at the corner against 27 C, 0.78 and 1.19, so a
# step that did not scale with T (a = 1) would miss by 19 to 28 %.
test trim-8 {the code step of the nominal twin scales from 27 C to ss_cold and ff_hot by the engine's a within 4 %} -body {
    set result {}
    dict for {key f} $figures {
        puts [format "%s: step ratio %.4f, a %.4f" $key [dict get $f step_ratio] [dict get $f a]]
        lappend result [lindex $key 0] [expr {abs([dict get $f step_ratio] / [dict get $f a] - 1.0) <= 0.04}]
    }
    set result
} -result {ss_cold 1 ff_hot 1}

test trim-7 {a held drift of a sample that the table lacks stops with its key} -body {
    error_of {sartrim::ampdet::drift_decks [file join [temporaryDirectory] none] ss_cold 41 $table}
} -match glob -result {SARTRIM: *no trim code of ampdet for process ss, passives high, sample 41: run make trim,*}

cleanupTests
