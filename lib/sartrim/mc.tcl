namespace eval sartrim::mc {
    variable bin_mv 0.25                 ;# histogram bin width
    variable reported {}                 ;# run folders already printed
}

# FIGURES

# Count, mean, sigma (n - 1) and range
proc sartrim::mc::spread {values where} {
    if {[llength $values] < 2} {
        sartrim::fail $where "[llength $values] values, a sigma needs two or more"
    }
    foreach value $values {
        if {![sartrim::finite $value]} {
            sartrim::fail $where "'$value' is not a number"
        }
    }
    set count [llength $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sorted [lsort -real $values]
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        min [lindex $sorted 0] max [lindex $sorted end]]
}

# Sample of greatest |Vo|, the first one on a tie
proc sartrim::mc::worst {pairs where} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        sartrim::fail $where "no sample and value pairs"
    }
    set best {}
    foreach {sample value} $pairs {
        if {![sartrim::finite $value]} {
            sartrim::fail $where "sample $sample: '$value' is not a number"
        }
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best [list $sample $value]
        }
    }
    return $best
}

proc sartrim::mc::outside {values low high} {
    set count 0
    foreach value $values {
        if {$value < $low || $value > $high} {
            incr count
        }
    }
    return $count
}

# Held Vo of one corner in mV
proc sartrim::mc::held_figures {pairs low high where} {
    set values [dict values $pairs]
    set figures [spread $values $where]
    lassign [worst $pairs $where] sample value
    dict set figures worst_sample $sample
    dict set figures worst_mv $value
    dict set figures outside [outside $values $low $high]
    return $figures
}

# Counts by bin n, from n width up to but not including (n + 1) width
proc sartrim::mc::histogram {values width} {
    if {![sartrim::finite $width] || $width <= 0} {
        sartrim::fail histogram "bin width '$width' is not a positive number"
    }
    foreach value $values {
        if {![sartrim::finite $value]} {
            sartrim::fail histogram "'$value' is not a number"
        }
    }
    set bins {}
    foreach value [lsort -real $values] {
        dict incr bins [expr {int(floor($value / $width))}]
    }
    return $bins
}

# RUN FOLDERS

# Corner and sample from signoff's folder name
proc sartrim::mc::run_key {path corners} {
    set name [file tail $path]
    if {$name in $corners} {
        return [list $name nominal]
    }
    if {[regexp {^(.+)_sample_([1-9][0-9]*)$} $name -> corner sample] && $corner in $corners} {
        return [list $corner $sample]
    }
    sartrim::fail $path "a run folder of no corner asked for ([join $corners {, }])"
}

# Run folders of one bench by corner and sample
proc sartrim::mc::run_folders {folder corners count} {
    set runs {}
    foreach path [lsort [glob -nocomplain -directory $folder -types d *]] {
        lassign [run_key $path $corners] corner sample
        if {$sample ne "nominal" && $sample > $count} {
            sartrim::fail $path "sample $sample, past the $count asked for"
        }
        dict set runs $corner $sample $path
    }
    foreach corner $corners {
        set missing {}
        for {set sample 1} {$sample <= $count} {incr sample} {
            if {![dict exists $runs $corner $sample]} {
                lappend missing $sample
            }
        }
        if {[llength $missing]} {
            sartrim::fail $folder "corner $corner has [expr {$count - [llength $missing]}] sample runs of $count\
                (missing [join [lrange $missing 0 9] {, }][expr {[llength $missing] > 10 ? ", ..." : ""}])"
        }
    }
    return $runs
}

# Seed of a sample run
proc sartrim::mc::sample_seed {path} {
    set header [file join $path header.spice]
    set seed [sartrim::harness::header_seed $header]
    if {$seed eq "none"} {
        sartrim::fail $header "a sample run with mismatch off"
    }
    return $seed
}

proc sartrim::mc::zero_result {path} {
    set log [file join $path command.log]
    set values [sartrim::printed [sartrim::read_text $log] {vo_mv code} $log]
    if {![string is integer -strict [dict get $values code]]} {
        sartrim::fail $log "code '[dict get $values code]' is not a whole number"
    }
    return $values
}

# Held Vo, code and seed by corner and sample
proc sartrim::mc::zero_values {folder corners count} {
    set runs [run_folders [file join $folder spec zero] $corners $count]
    set result {}
    foreach corner $corners {
        for {set sample 1} {$sample <= $count} {incr sample} {
            set path [dict get $runs $corner $sample]
            set values [zero_result $path]
            dict set values seed [sample_seed $path]
            dict set result $corner $sample $values
        }
    }
    return $result
}

# Untrimmed Vo in mV
proc sartrim::mc::untrimmed_mv {path code bits} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        sartrim::fail $path "code $code does not fit the $bits-bit bank"
    }
    return [dict get [sartrim::ampdet::code_outputs [sartrim::read_text $path] $bits $path] $code]
}

# Vo at 27 C, before and after trim
proc sartrim::mc::room_values {folder table corners count bits} {
    set spec [sartrim::harness::project_spec]
    set rows [sartrim::trim::read_codes $table]
    set runs [run_folders [file join $folder spec trim] $corners $count]
    set result {}
    foreach corner $corners {
        set values [sartrim::need "specification corners" [dict get $spec corners] $corner dict]
        set process [dict get $values process]
        set passives [sartrim::harness::passives [dict get $values res] [dict get $values cap]]
        set key [list ampdet $process $passives nominal]
        if {![dict exists $rows $key]} {
            sartrim::fail $table "no nominal row for process $process, passives $passives"
        }
        set code [dict get $rows $key code]
        set before {}
        set after {}
        set seeds {}
        for {set sample 1} {$sample <= $count} {incr sample} {
            set key [list ampdet $process $passives $sample]
            if {![dict exists $rows $key]} {
                sartrim::fail $table "no row for process $process, passives $passives, sample $sample"
            }
            set path [dict get $runs $corner $sample]
            set seed [sample_seed $path]
            if {$seed ne [dict get $rows $key seed]} {
                sartrim::fail $path "seed $seed, and the table's row of sample $sample names seed [dict get $rows $key seed]"
            }
            lappend before $sample [untrimmed_mv [file join $path trim.out] $code $bits]
            lappend after $sample [dict get $rows $key vo_mv]
            lappend seeds $seed
        }
        dict set result $corner [dict create process $process passives $passives code $code \
            before $before after $after seeds $seeds]
    }
    return $result
}

# PROGRESS

proc sartrim::mc::start_stage {} {
    variable reported
    set reported {}
}

# A file still being written is left for a later poll, and the full
# checks come once signoff has ended.
proc sartrim::mc::new_runs {folder bench file} {
    variable reported
    set found {}
    foreach path [lsort [glob -nocomplain -directory [file join $folder spec $bench] -types d *]] {
        set output [file join $path $file]
        if {[dict exists $reported $path] || ![file exists $output]} {
            continue
        }
        if {[catch {sartrim::read_text $output} text] || ![string match *\n $text]} {
            continue
        }
        lappend found $path $text
    }
    return $found
}

proc sartrim::mc::trim_progress {total folder} {
    variable reported
    foreach {path text} [new_runs $folder trim trim_row.csv] {
        dict set reported $path 1
        puts "trim [string trim $text] ([dict size $reported] of $total)"
    }
    flush stdout
}

proc sartrim::mc::zero_progress {corners total folder} {
    variable reported
    foreach {path text} [new_runs $folder zero command.log] {
        if {[catch {sartrim::printed $text {vo_mv code} $path} values]} {
            continue
        }
        dict set reported $path 1
        lassign [run_key $path $corners] corner sample
        puts [format "%s %s: code %s, Vo %.3f mV (%d of %d)" $corner \
            [expr {$sample eq "nominal" ? "nominal" : "sample $sample"}] [dict get $values code] \
            [dict get $values vo_mv] [dict size $reported] $total]
    }
    flush stdout
}

# SUMMARY

proc sartrim::mc::seed_range {seeds} {
    set sorted [lsort -integer -unique $seeds]
    return "[lindex $sorted 0] to [lindex $sorted end] ([llength $sorted] distinct)"
}

proc sartrim::mc::summary_text {count corners held room low high paths} {
    set seeds {}
    dict for {corner samples} $held {
        dict for {sample values} $samples {
            lappend seeds [dict get $values seed]
        }
    }
    set trimSeeds {}
    dict for {corner values} $room {
        lappend trimSeeds {*}[dict get $values seeds]
    }

    set text "Zero-input Vo of ampdet, $count mismatch samples, trim code found at 27 C and held\n"
    append text "trim table: [dict get $paths table]\n"
    append text "runs: [dict get $paths trim] (trim), [dict get $paths zero] (zero bench)\n"
    append text "seeds: [seed_range $trimSeeds] in the trim runs' headers, [seed_range $seeds] in the zero runs' headers\n"
    append text "limits: $low to $high mV\n"

    append text "\nHELD VO AT EACH CORNER (mV)\n"
    append text [format "%-8s %6s %9s %9s %9s %7s %8s\n" corner count mean sigma worst sample outside]
    foreach corner $corners {
        set pairs {}
        dict for {sample values} [dict get $held $corner] {
            lappend pairs $sample [dict get $values vo_mv]
        }
        set figures [held_figures $pairs $low $high "corner $corner"]
        append text [format "%-8s %6d %9.3f %9.3f %9.3f %7s %8d\n" $corner [dict get $figures count] \
            [dict get $figures mean] [dict get $figures sigma] [dict get $figures worst_mv] [dict get $figures worst_sample] \
            [dict get $figures outside]]
    }

    append text "\nVO AT 27 C BY PROCESS (mV)\n"
    append text "before: each sample at the code of its process's nominal row, from its trim.out\n"
    append text "after: each sample at its own code, from the table\n"
    append text [format "%-8s %-8s %-15s %6s %9s %9s %9s %9s\n" process passives trim count mean sigma min max]
    foreach corner $corners {
        set values [dict get $room $corner]
        foreach {stage label} [list before "before, code [dict get $values code]" after after] {
            set figures [spread [dict values [dict get $values $stage]] "corner $corner, $stage trim"]
            append text [format "%-8s %-8s %-15s %6d %9.3f %9.3f %9.3f %9.3f\n" [dict get $values process] \
                [dict get $values passives] $label [dict get $figures count] [dict get $figures mean] [dict get $figures sigma] \
                [dict get $figures min] [dict get $figures max]]
        }
    }
    return $text
}

# HISTOGRAM

# One panel a corner, shared axis and count scale
proc sartrim::mc::histogram_svg {series low high width} {
    set left 56
    set plotWidth 520
    set plotHeight 110
    set top 30
    set pitch 170

    # bins and axis
    set bins {}
    set lowest [expr {int(floor($low / $width))}]
    set highest [expr {int(floor($high / $width))}]
    set tallest 1
    foreach {corner values} $series {
        set counts [histogram $values $width]
        dict set bins $corner $counts
        dict for {bin count} $counts {
            set lowest [expr {min($lowest, $bin)}]
            set highest [expr {max($highest, $bin)}]
            set tallest [expr {max($tallest, $count)}]
        }
    }
    set from [expr {($lowest - 1) * $width}]
    set to [expr {($highest + 2) * $width}]
    set scale [expr {$plotWidth / ($to - $from)}]
    set step 1
    foreach candidate {1 2 5 10 20 50} {
        set step $candidate
        if {($to - $from) / $step <= 12} {
            break
        }
    }

    # panels
    set totalWidth [expr {$left + $plotWidth + 20}]
    set totalHeight [expr {$top + $pitch * [dict size $bins]}]
    set svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$totalWidth\" height=\"$totalHeight\"\
        font-family=\"sans-serif\" font-size=\"11\">\n"
    append svg "<rect width=\"$totalWidth\" height=\"$totalHeight\" fill=\"white\"/>\n"
    append svg "<text x=\"$left\" y=\"16\" font-size=\"12\">Held zero-input Vo, bins of $width mV,\
        limits $low and $high mV dashed</text>\n"
    set index 0
    dict for {corner counts} $bins {
        set base [expr {$top + $index * $pitch + $plotHeight + 14}]
        set values [dict get $series $corner]
        set figures [spread $values "histogram of $corner"]
        append svg [format "<text x=\"%d\" y=\"%d\">%s: %d samples, mean %.3f mV, sigma %.3f mV</text>\n" \
            $left [expr {$base - $plotHeight - 4}] $corner [dict get $figures count] [dict get $figures mean] [dict get $figures sigma]]
        dict for {bin count} $counts {
            set x [expr {$left + ($bin * $width - $from) * $scale}]
            set height [expr {$plotHeight * double($count) / $tallest}]
            append svg [format "<rect x=\"%.2f\" y=\"%.2f\" width=\"%.2f\" height=\"%.2f\" fill=\"#6a8caf\" stroke=\"white\" stroke-width=\"0.5\"/>\n" \
                $x [expr {$base - $height}] [expr {$width * $scale}] $height]
        }
        append svg "<line x1=\"$left\" y1=\"$base\" x2=\"[expr {$left + $plotWidth}]\" y2=\"$base\" stroke=\"black\"/>\n"
        append svg "<line x1=\"$left\" y1=\"$base\" x2=\"$left\" y2=\"[expr {$base - $plotHeight}]\" stroke=\"black\"/>\n"
        append svg "<text x=\"[expr {$left - 4}]\" y=\"[expr {$base - $plotHeight + 4}]\" text-anchor=\"end\">$tallest</text>\n"
        append svg "<text x=\"[expr {$left - 4}]\" y=\"[expr {$base + 4}]\" text-anchor=\"end\">0</text>\n"
        for {set tick [expr {int(ceil($from / $step)) * $step}]} {$tick <= $to} {incr tick $step} {
            set x [format %.2f [expr {$left + ($tick - $from) * $scale}]]
            append svg "<line x1=\"$x\" y1=\"$base\" x2=\"$x\" y2=\"[expr {$base + 4}]\" stroke=\"black\"/>\n"
            append svg "<text x=\"$x\" y=\"[expr {$base + 16}]\" text-anchor=\"middle\">$tick</text>\n"
        }
        foreach limit [list $low $high] {
            set x [format %.2f [expr {$left + ($limit - $from) * $scale}]]
            append svg "<line x1=\"$x\" y1=\"$base\" x2=\"$x\" y2=\"[expr {$base - $plotHeight}]\"\
                stroke=\"#c0392b\" stroke-dasharray=\"4 3\"/>\n"
        }
        append svg "<text x=\"[expr {$left + $plotWidth}]\" y=\"[expr {$base + 30}]\" text-anchor=\"end\">Vo (mV)</text>\n"
        incr index
    }
    append svg "</svg>\n"
    return $svg
}

# RUN

proc sartrim::mc::run {config count folder} {
    variable bin_mv
    if {![string is integer -strict $count] || $count < 2} {
        sartrim::fail mc "a sample count must be 2 or more (signoff draws at least two), not '$count'"
    }
    lassign [sartrim::trim::sample_row] corners
    set spec [sartrim::harness::project_spec]
    set row [sartrim::need "specification rows" [dict get $spec rows] zero_input dict]
    set low [sartrim::need "row zero_input" $row min double]
    set high [sartrim::need "row zero_input" $row max double]
    set bits [dict get [sartrim::ampdet::facts] bits]
    set total [expr {[llength $corners] * ($count + 1)}]
    set folder [file normalize $folder]
    set paths [dict create table [file join $folder rxfe_codes.csv] trim [file join $folder trim] \
        zero [file join $folder zero]]
    file delete -force $folder

    # trim at 27 C
    puts "trim: $count samples and the nominal run at [join $corners {, }], 27 C"
    start_stage
    sartrim::trim::collect $config [dict get $paths table] [dict get $paths trim] $count \
        [list sartrim::mc::trim_progress $total]

    # zero bench with the codes held
    puts "zero bench: $count samples and the nominal run at [join $corners {, }], codes held"
    start_stage
    sartrim::trim::signoff [list sim $config zero -D codes=[dict get $paths table] --corner [join $corners ,] \
        --samples $count --out [dict get $paths zero]] [list sartrim::mc::zero_progress $corners $total [dict get $paths zero]]

    # summary and histogram
    set held [zero_values [dict get $paths zero] $corners $count]
    set room [room_values [file join [dict get $paths trim] samples] [dict get $paths table] $corners $count $bits]
    set text [summary_text $count $corners $held $room $low $high $paths]
    sartrim::write_text [file join $folder summary.txt] $text
    set series {}
    foreach corner $corners {
        dict set series $corner [lmap {sample values} [dict get $held $corner] {dict get $values vo_mv}]
    }
    sartrim::write_text [file join $folder zero_hist.svg] [histogram_svg $series $low $high $bin_mv]
    return $text
}
