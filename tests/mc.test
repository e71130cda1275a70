source [file join [file dirname [file normalize [info script]]] common.tcl]

set row [dict get [sartrim::harness::project_spec] rows zero_input]
set low [dict get $row min]
set high [dict get $row max]

# A run folder of one bench as signoff lays it out, with the given files.
proc run_folder {out bench name files} {
    set path [file join $out spec $bench $name]
    file mkdir $path
    dict for {file text} $files {
        sartrim::write_text [file join $path $file] $text
    }
    return $path
}

proc header {seed} {
    return "* sample $seed\n.param MC_MM_SWITCH=1\n.option seed=$seed abstol=1e-4 reltol=1e-4\n"
}

# Output of a trim deck, Vo of code c being (c - shift) mV, in volts.
proc trim_output {shift {skip ""}} {
    set text "Circuit: trim search\n"
    for {set code 0} {$code < 8} {incr code} {
        if {$code ne $skip} {
            append text "vo$code = [format %.6e [expr {($code - $shift) * 1e-3}]]\n"
        }
    }
    return $text
}

proc zero_out {name samples} {
    set out [file join [temporaryDirectory] $name]
    file delete -force $out
    foreach {sample log} $samples {
        run_folder $out zero tt_sample_$sample [dict create command.log $log header.spice [header $sample]]
    }
    return $out
}

# FIGURES

test mc-1 {a value just inside the limits is not counted outside, one just past them is} -body {
    list [sartrim::mc::outside [list [expr {$high - 0.001}] [expr {$low + 0.001}] $high $low] $low $high] \
        [sartrim::mc::outside [list [expr {$high + 0.001}] [expr {$low - 0.001}] 0.0] $low $high] \
        [dict get [sartrim::mc::held_figures {1 2.999 2 3.001 3 -2.999 4 -3.001} $low $high test] outside]
} -result {0 2 2}

test mc-2 {the worst is the greatest |Vo| in either order, with its sample} -body {
    list [sartrim::mc::worst {1 -2.5 2 2.4} test] [sartrim::mc::worst {1 2.4 2 -2.5} test] \
        [dict get [sartrim::mc::held_figures {7 2.4 9 -2.5} $low $high test] worst_sample]
} -result {{1 -2.5} {2 -2.5} 9}

test mc-3 {count, mean and sigma (n - 1), least and greatest} -body {
    set f [sartrim::mc::spread {1.0 2.0 3.0 6.0} test]
    list [dict get $f count] [dict get $f mean] [format %.6f [dict get $f sigma]] [dict get $f min] [dict get $f max]
} -result {4 3.0 2.160247 1.0 6.0}

test mc-4 {a value on a bin edge falls in the bin above it only, and every value is counted} -body {
    set values {0.5 0.1 -0.25 0.49 -0.01 0.75}
    set bins [sartrim::mc::histogram $values 0.25]
    set total 0
    dict for {bin count} $bins {
        incr total $count
    }
    list $bins $total [llength $values]
} -result {{-1 2 0 1 1 1 2 1 3 1} 6 6}

test mc-5 {the histogram marks both limits in each corner's panel} -body {
    set svg [sartrim::mc::histogram_svg {tt {0.1 -0.4 1.2} ff_hot {2.0 -1.0}} $low $high 0.25]
    list [regexp -all {stroke-dasharray} $svg] [regexp -all {<rect x=} $svg] [string match {<svg *</svg>} [string trim $svg]]
} -result {4 5 1}

# RUN FOLDERS

test mc-6 {Vo before trim is read at the code of the nominal row, after trim from the table} -body {
    set out [file join [temporaryDirectory] room]
    file delete -force $out
    run_folder $out trim tt_sample_1 [dict create trim.out [trim_output 2.0] header.spice [header 1]]
    run_folder $out trim tt_sample_2 [dict create trim.out [trim_output 4.5] header.spice [header 2]]
    set table [file join $out codes.csv]
    sartrim::write_text $table "cell,process,passives,sample,seed,code,vo_mv\nampdet,tt,nominal,nominal,none,5,0.300\nampdet,tt,nominal,1,1,2,0.000\nampdet,tt,nominal,2,2,4,-0.500\n"
    set room [dict get [sartrim::mc::room_values $out $table tt 2 3] tt]
    list [dict get $room code] [lmap {sample value} [dict get $room before] {format %.3f $value}] \
        [dict get $room after] [dict get $room seeds]
} -result {5 {3.000 0.500} {1 0.000 2 -0.500} {1 2}}

test mc-7 {the zero bench's Vo, code and seed of each sample run} -body {
    set out [zero_out zero_good {1 "vo_mv = 0.25\ncode = 4\n" 2 "vo_mv = -1.5\ncode = 5\n"}]
    run_folder $out zero tt [dict create command.log "vo_mv = 0.7\ncode = 5\n" header.spice ".param MC_MM_SWITCH=0\n"]
    sartrim::mc::zero_values $out tt 2
} -result {tt {1 {vo_mv 0.25 code 4 seed 1} 2 {vo_mv -1.5 code 5 seed 2}}}

test mc-8 {a run without vo_mv, a 'nan' Vo or a code that is no whole number fails} -body {
    list [error_of {sartrim::mc::zero_values [zero_out zero_none {1 "code = 4\n" 2 "vo_mv = 0.1\ncode = 4\n"}] tt 2}] \
        [error_of {sartrim::mc::zero_values [zero_out zero_nan {1 "vo_mv = 0.1\ncode = 4\n" 2 "vo_mv = nan\ncode = 4\n"}] tt 2}] \
        [error_of {sartrim::mc::zero_values [zero_out zero_code {1 "vo_mv = 0.1\ncode = 4.5\n" 2 "vo_mv = 0.1\ncode = 4\n"}] tt 2}]
} -match glob -result {{SARTRIM: */tt_sample_1/command.log: ngspice printed 0 values of vo_mv, expected 1} {SARTRIM: */tt_sample_2/command.log: vo_mv is 'nan', not a number} {SARTRIM: */tt_sample_1/command.log: code '4.5' is not a whole number}}

test mc-9 {fewer sample runs than asked for, or a sample past the count, fails} -body {
    set out [zero_out zero_short {1 "vo_mv = 0.1\ncode = 4\n" 3 "vo_mv = 0.1\ncode = 4\n"}]
    list [error_of {sartrim::mc::zero_values $out tt 3}] [error_of {sartrim::mc::zero_values $out tt 2}] \
        [error_of {sartrim::mc::zero_values [zero_out zero_tt {1 "vo_mv = 0.1\ncode = 4\n"}] {tt ss_cold} 1}]
} -match glob -result {{SARTRIM: */spec/zero: corner tt has 2 sample runs of 3 (missing 2)} {SARTRIM: */tt_sample_3: sample 3, past the 2 asked for} {SARTRIM: */spec/zero: corner ss_cold has 0 sample runs of 1 (missing 1)}}

test mc-10 {a trim.out without one code's line, or a code past the bank, fails} -body {
    set full [file join [temporaryDirectory] full trim.out]
    set short [file join [temporaryDirectory] short trim.out]
    sartrim::write_text $full [trim_output 2.0]
    sartrim::write_text $short [trim_output 2.0 5]
    list [format %.3f [sartrim::mc::untrimmed_mv $full 4 3]] [error_of {sartrim::mc::untrimmed_mv $short 4 3}] \
        [error_of {sartrim::mc::untrimmed_mv $full 8 3}]
} -match glob -result {2.000 {SARTRIM: */short/trim.out: ngspice printed 0 values of vo5, expected 1} {SARTRIM: */full/trim.out: code 8 does not fit the 3-bit bank}}

test mc-11 {an empty list, a single value or a 'nan' stops the figures} -body {
    list [error_of {sartrim::mc::held_figures {} $low $high "corner tt"}] \
        [error_of {sartrim::mc::spread {0.5} "corner tt"}] \
        [error_of {sartrim::mc::worst {} "corner tt"}] \
        [error_of {sartrim::mc::spread {0.5 nan} "corner tt"}] \
        [error_of {sartrim::mc::histogram {0.5 nan} 0.25}]
} -result {{SARTRIM: corner tt: 0 values, a sigma needs two or more} {SARTRIM: corner tt: 1 values, a sigma needs two or more} {SARTRIM: corner tt: no sample and value pairs} {SARTRIM: corner tt: 'nan' is not a number} {SARTRIM: histogram: 'nan' is not a number}}

test mc-12 {a sample count under two is refused before any run} -body {
    lmap count {1 0 x} {error_of {sartrim::mc::run signoff/rxfe.toml $count [file join [temporaryDirectory] mc]}}
} -match glob -result {{SARTRIM: mc: a sample count must be 2 or more*not '1'} {SARTRIM: mc: *not '0'} {SARTRIM: mc: *not 'x'}}

cleanupTests
