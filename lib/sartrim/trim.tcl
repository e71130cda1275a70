namespace eval sartrim::trim {
    variable codes_header "cell,process,passives,sample,seed,code,vo_mv"
    variable codes_default [file join trim rxfe_codes.csv]
}

# TABLE

proc sartrim::trim::read_codes {path} {
    return [read_codes_text [sartrim::read_text $path] $path]
}

proc sartrim::trim::read_codes_text {text path} {
    variable codes_header
    set rows {}
    set number 0
    set seen 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string match "#*" $line]} {
            continue
        }
        if {!$seen} {
            if {$line ne $codes_header} {
                sartrim::fail "$path line $number" "the first row must be '$codes_header'"
            }
            set seen 1
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 7} {
            sartrim::fail "$path line $number" "expected 7 fields, not [llength $fields]"
        }
        lassign $fields cell process passives sample seed code vo
        if {![regexp {^[a-z][a-z0-9_]*$} $cell] || ![regexp {^[a-z]{2}$} $process] || $passives ni {nominal high low}
                || ($sample ne "nominal" && ![regexp {^[1-9][0-9]*$} $sample])
                || ($seed ne "none" && ![regexp {^[1-9][0-9]*$} $seed])
                || ($sample eq "nominal") != ($seed eq "none")
                || ![regexp {^[0-9]+$} $code]
                || ![sartrim::finite $vo]} {
            sartrim::fail "$path line $number" "garbled row '$line'"
        }
        set key [list $cell $process $passives $sample]
        if {[dict exists $rows $key]} {
            sartrim::fail "$path line $number" "a second row for $cell, $process, $passives, $sample"
        }
        dict set rows $key [dict create seed $seed code [scan $code %d] vo_mv $vo]
    }
    if {!$seen} {
        sartrim::fail $path "no header row"
    }
    return $rows
}

# Held code, found under the run's draw
proc sartrim::trim::held_code {path cell process passives sample seed bits} {
    set rows [read_codes $path]
    set key [list $cell $process $passives $sample]
    if {![dict exists $rows $key]} {
        sartrim::fail $path "no trim code of $cell for process $process, passives $passives, sample $sample: run make trim,\
            or for another draw './sartrim trim CONFIG --seed N --table TABLE' and -D codes=TABLE"
    }
    set row [dict get $rows $key]
    if {[dict get $row seed] ne $seed} {
        sartrim::fail $path "the code of $cell for process $process, passives $passives, sample $sample was found under\
            seed [dict get $row seed], and this run draws seed $seed: run make trim with the same draw"
    }
    set code [dict get $row code]
    if {$code >= (1 << $bits)} {
        sartrim::fail $path "code $code does not fit the $bits-bit bank"
    }
    return $code
}

proc sartrim::trim::code_row {cell process passives sample seed code voMv} {
    return "$cell,$process,$passives,$sample,$seed,$code,[format %.3f $voMv]"
}

# SEARCH THROUGH SIGNOFF

# Samples that a cell's search takes: the run's count, or none where its
# cell file sets trim_samples 0 for nominal rows only
proc sartrim::trim::cell_samples {cell count} {
    set name ::sartrim::${cell}::trim_samples
    if {![info exists $name]} {
        return $count
    }
    if {[set $name] ne "0"} {
        sartrim::fail $cell "trim_samples is '[set $name]': set it to 0 for nominal rows only, or leave it out for the zero_input row's samples"
    }
    return 0
}

# Corners and samples of zero_input
proc sartrim::trim::sample_row {} {
    set spec [sartrim::harness::project_spec]
    set row [sartrim::need "specification rows" [dict get $spec rows] zero_input dict]
    set samples [sartrim::need "row zero_input" $row samples integer]
    return [list [dict keys [dict get $spec corners]] $samples]
}

# Signoff from the project's root, where its commands start
proc sartrim::trim::signoff {words {progress ""}} {
    set pollMs 3000
    if {[auto_execok signoff] eq ""} {
        sartrim::fail signoff "not found on PATH"
    }
    set here [pwd]
    cd $sartrim::root
    set status [catch {open |[list signoff {*}$words 2>@1] r} channel]
    cd $here
    if {$status} {
        sartrim::fail "signoff [join $words]" "failed to start: $channel"
    }

    # A failed progress command is reported once signoff ends, because
    # stopping signoff alone would leave its simulations running.
    fconfigure $channel -blocking 0
    set output ""
    set failure ""
    set next [expr {[clock milliseconds] + $pollMs}]
    while {1} {
        append output [read $channel]
        if {[eof $channel]} {
            break
        }
        if {$progress ne "" && $failure eq "" && [clock milliseconds] >= $next} {
            if {[catch {{*}$progress} message options]} {
                set failure [list $message $options]
            }
            set next [expr {[clock milliseconds] + $pollMs}]
        }
        after 200
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set output [regsub {\n$} $output ""]
    if {$status} {
        sartrim::fail "signoff [join $words]" "failed: [string range $output end-800 end]"
    }
    if {$failure ne ""} {
        return -options [lindex $failure 1] [lindex $failure 0]
    }
    if {$progress ne ""} {
        {*}$progress
    }
    return $output
}

# Trim rows under a run folder
proc sartrim::trim::gather {folder} {
    set rows {}
    set pending [list $folder]
    while {[llength $pending]} {
        set pending [lassign $pending here]
        foreach path [lsort [glob -nocomplain -directory $here -types d *]] {
            lappend pending $path
        }
        set path [file join $here trim_row.csv]
        if {[file exists $path]} {
            set text [string trimright [sartrim::read_text $path] \n]
            if {[llength [split $text \n]] != 1} {
                sartrim::fail $path "expected one row"
            }
            lappend rows $text
        }
    }
    return $rows
}

# Table text, nominal row first, then samples by number. The cells in
# nominal have nominal rows only.
proc sartrim::trim::table_text {rows cells corners count generator {nominal {}}} {
    variable codes_header
    set path "trim rows"
    set byKey {}
    foreach row $rows {
        set table [read_codes_text "$codes_header\n$row\n" $path]
        dict for {key value} $table {
            if {[dict exists $byKey $key]} {
                sartrim::fail $path "two runs wrote a row for [join $key {, }]"
            }
            dict set byKey $key $row
        }
    }
    set text "# Generated by sartrim ($generator). Do not edit: run make trim.\n$codes_header\n"
    set spec [sartrim::harness::project_spec]
    set samples {}
    foreach cell $cells {
        foreach corner $corners {
            set values [dict get $spec corners $corner]
            set process [dict get $values process]
            set passives [sartrim::harness::passives [dict get $values res] [dict get $values cap]]

            # samples of the first corner of a cell with samples
            if {$cell in $nominal} {
                set wanted nominal
            } else {
                if {$samples eq ""} {
                    set drawn [lsort -integer [lmap key [dict keys $byKey] {
                        if {[lrange $key 0 2] ne [list $cell $process $passives] || [lindex $key 3] eq "nominal"} continue
                        lindex $key 3
                    }]]
                    if {[llength $drawn] != $count} {
                        sartrim::fail $path "$cell at corner $corner has [llength $drawn] samples, not $count"
                    }
                    set samples [list nominal {*}$drawn]
                }
                set wanted $samples
            }
            foreach sample $wanted {
                set key [list $cell $process $passives $sample]
                if {![dict exists $byKey $key]} {
                    sartrim::fail $path "no row of $cell for corner $corner, sample $sample"
                }
                append text "[dict get $byKey $key]\n"
                dict unset byKey $key
            }
        }
    }
    if {[dict size $byKey]} {
        sartrim::fail $path "rows that no cell, corner or sample asked for: [join [dict keys $byKey] {; }]"
    }
    return $text
}

# Trim benches at every zero_input corner
proc sartrim::trim::collect {config output runs {count ""} {progress ""} {seed 0}} {
    lassign [sample_row] corners samples
    if {$count eq ""} {
        set count $samples
    }
    if {![string is integer -strict $count] || $count < 0 || $count == 1} {
        sartrim::fail trim "a sample count must be 0, or 2 or more (signoff draws at least two), not '$count'"
    }
    if {![string is integer -strict $seed] || $seed < 0} {
        sartrim::fail trim "a draw must be 0 or a positive whole number, not '$seed'"
    }
    set draw [expr {$seed ? [list --seed $seed] : {}}]
    set cells {}
    set benches {}
    set nominalOnly {}
    set sampled {}
    foreach {cell bench} [sartrim::cells::trim_benches] {
        lappend cells $cell
        lappend benches $bench
        if {[cell_samples $cell $count] == 0} {
            lappend nominalOnly $cell
        } else {
            lappend sampled $bench
        }
    }

    # One run of signoff for each folder, which it empties first
    file delete -force $runs
    set nominal [file join $runs nominal]
    set drawn [file join $runs samples]
    set rows {}
    signoff [list sim $config {*}$benches --samples 0 --corner [join $corners ,] --out $nominal] \
        [expr {$progress eq "" ? "" : [list {*}$progress $nominal]}]
    foreach bench $benches {
        lappend rows {*}[gather [file join $nominal spec $bench]]
    }
    if {[llength $sampled]} {
        signoff [list sim $config {*}$sampled --samples $count --corner [join $corners ,] {*}$draw --out $drawn] \
            [expr {$progress eq "" ? "" : [list {*}$progress $drawn]}]
        foreach bench $sampled {
            lappend rows {*}[gather [file join $drawn spec $bench]]
        }
    }
    set generator "sartrim trim $config[expr {$count eq $samples ? "" : " --samples $count"}][expr {$seed ? " --seed $seed" : ""}]"
    set text [table_text $rows $cells $corners $count $generator $nominalOnly]
    sartrim::write_text $output $text
    read_codes $output
    return $output
}
