source [file join [file dirname [file normalize [info script]]] common.tcl]
set good [file join $root spec rxfe.tcl]

test spec-1 {the specification table agrees with the limits} -body {
    set spec [sartrim::spec::read [file join $root spec rxfe.tcl] $limits]
    list [dict keys [dict get $spec rows]] [dict get $spec rows droop max] [dict keys [dict get $spec corners]]
} -result {{supply_current transfer_error zero_input zero_input_nominal attack droop slicer_delay detect} 5 {tt ss_cold ff_hot}}

test spec-2 {a garbled dict is refused} -body {
    error_of {sartrim::spec::read [case spec_garbled.tcl] $limits}
} -match glob -result {SARTRIM: *spec_garbled.tcl: not a Tcl dict*}

test spec-3 {a missing row is refused} -body {
    error_of {sartrim::spec::read [edited $good {^    droop .*$} ""] $limits}
} -match glob -result {SARTRIM: *row 'droop' of * is missing from 'rows'}

test spec-4 {a limit just past the locked one is refused} -body {
    set path [edited $good {^    droop .*$} "    droop {figure hold.droop_pct max 5.001 unit % cell ampdet}"]
    error_of {sartrim::spec::read $path $limits}
} -match glob -result {SARTRIM: *row 'droop' has a max that differs from *}

test spec-5 {the same row with the locked limit is taken} -body {
    set path [edited $good {^    droop .*$} "    droop {figure hold.droop_pct max 5 unit % cell ampdet}"]
    dict get [sartrim::spec::read $path $limits] rows droop max
} -result 5

test spec-6 {a row that the limits lack is refused} -body {
    set path [edited $good {^(    droop .*)$} "\\1\n    gain {figure ac.gain_db min 20}"]
    error_of {sartrim::spec::read $path $limits}
} -match glob -result {SARTRIM: *row 'gain' is not in *}

test spec-7 {a corner that differs from the limits is refused} -body {
    set path [edited $good {ff_hot  \{process ff vdd 1.89} "ff_hot  \{process ff vdd 1.90"]
    error_of {sartrim::spec::read $path $limits}
} -match glob -result {SARTRIM: *corner 'ff_hot' has vdd 1.90, the limits say 1.89}

test spec-8 {an unknown process is refused} -body {
    set path [edited $good {process ss vdd} "process nokit vdd"]
    error_of {sartrim::spec::read $path $limits}
} -match glob -result {SARTRIM: *corner ss_cold: unknown process 'nokit'}

test spec-9 {a row without a limit is refused} -body {
    set path [edited $good {max 100 unit ns cell ampdet} "unit ns cell ampdet"]
    error_of {sartrim::spec::read $path $limits}
} -match glob -result {SARTRIM: *row attack: a row needs a min or a max}

test spec-10 {a missing file is refused} -body {
    error_of {sartrim::spec::read [case no_such_spec.tcl] $limits}
} -match glob -result {SARTRIM: *no_such_spec.tcl: cannot read file}

test spec-11 {a text limit is refused} -body {
    set path [edited $good {max 100 unit ns cell ampdet} "max hundred unit ns cell ampdet"]
    error_of {sartrim::spec::read $path $limits}
} -match glob -result {SARTRIM: *'max' must be a number, not 'hundred'}

test spec-12 {the file is read as data, so a command in it does not run} -body {
    set marker [file join [temporaryDirectory] ran_marker]
    file delete $marker
    set path [edited $good {^name rxfe$} "name \[close \[open $marker w\]\]"]
    catch {sartrim::spec::read $path $limits}
    file exists $marker
} -result 0

cleanupTests
