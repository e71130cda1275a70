namespace eval sartrim::diodes {
    variable limit_pct 1.0
    variable bias_v 0.5
}

# Diode instances of a flat netlist
proc sartrim::diodes::parse {text model} {
    regsub -all {\n\+} $text { } text
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4 || ![string match -nocase X* [lindex $words 0]]} {
            continue
        }
        set index [lsearch -exact $words $model]
        if {$index != 3} {
            continue
        }
        lappend found [dict create name [lindex $words 0] anode [lindex $words 1] \
            cathode [lindex $words 2] params [lrange $words 4 end]]
    }
    return $found
}

# Forward currents, schematic against extraction
proc sartrim::diodes::compare {schematicPath extractedPath model folder} {
    variable bias_v
    variable limit_pct
    set schematic [parse [sartrim::read_text $schematicPath] $model]
    set extracted [parse [sartrim::read_text $extractedPath] $model]
    if {[llength $schematic] == 0} {
        sartrim::fail $schematicPath "no $model instance"
    }
    if {[llength $extracted] == 0} {
        sartrim::fail $extractedPath "no $model instance"
    }
    set pairs {}
    foreach diode $schematic {
        set match {}
        foreach candidate $extracted {
            if {[dict get $candidate anode] eq [dict get $diode anode]
                    && [dict get $candidate cathode] eq [dict get $diode cathode]} {
                lappend match $candidate
            }
        }
        if {[llength $match] != 1} {
            sartrim::fail $extractedPath "[llength $match] diodes from [dict get $diode anode] to [dict get $diode cathode], the schematic has [dict get $diode name]"
        }
        lappend pairs $diode [lindex $match 0]
    }

    # one deck, every diode alone on its own source
    set deck "diode forward current, schematic against extraction\n"
    append deck [sartrim::harness::model_header {process tt res nominal cap nominal}]
    append deck ".options temp=27\n"
    set probes {}
    set index 0
    foreach {diode twin} $pairs {
        foreach side {s e} instance [list $diode $twin] {
            set name x${side}$index
            append deck "V${side}$index a${side}$index 0 $bias_v\n"
            append deck "$name a${side}$index 0 $model [join [dict get $instance params]]\n"
            # read the device, since the source's branch current loses the nA range to the kit's rs
            lappend probes "@d.$name.d$model\[id\]"
        }
        incr index
    }
    append deck ".control\nset numdgt=8\nop\n"
    foreach probe $probes {
        append deck "print $probe\n"
    }
    append deck ".endc\n.end\n"
    file mkdir $folder
    set deckPath [file join $folder diodes.sp]
    sartrim::write_text $deckPath $deck
    set output [sartrim::ngspice $deckPath]

    # currents by probe
    set printed [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(@\S+)\s+=\s+(\S+)\s*$} $line -> key value]} {
            dict set printed [string tolower $key] $value
        }
    }
    set rows {}
    set index 0
    foreach {diode twin} $pairs {
        set currents {}
        foreach side {s e} {
            set probe [string tolower "@d.x${side}$index.d$model\[id\]"]
            if {![dict exists $printed $probe] || ![sartrim::finite [dict get $printed $probe]]} {
                sartrim::fail $deckPath "ngspice printed no current for $probe"
            }
            lappend currents [dict get $printed $probe]
        }
        lassign $currents schematicCurrent extractedCurrent
        if {$schematicCurrent <= 0} {
            sartrim::fail $deckPath "schematic diode [dict get $diode name] carries no forward current"
        }
        set error [expr {100.0 * ($extractedCurrent - $schematicCurrent) / $schematicCurrent}]
        lappend rows [dict create schematic [dict get $diode name] extracted [dict get $twin name] \
            anode [dict get $diode anode] cathode [dict get $diode cathode] \
            schematic_a $schematicCurrent extracted_a $extractedCurrent error_pct $error \
            pass [expr {abs($error) <= $limit_pct}]]
        incr index
    }
    return $rows
}
