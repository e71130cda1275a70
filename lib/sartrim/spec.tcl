namespace eval sartrim::spec {
    variable processes {tt ss ff sf fs}
    variable passives {nominal low high}
}

# Held against signoff's limits file so that the two never drift apart.
proc sartrim::spec::read {path {limits ""}} {
    set spec [sartrim::read_dict $path]
    foreach key {name kit supply range corners rows} {
        sartrim::need $path $spec $key
    }
    sartrim::need "$path supply" [dict get $spec supply] vdd positive
    check_corners $path [dict get $spec corners]
    foreach section {rows stretch} {
        if {![dict exists $spec $section]} {
            continue
        }
        if {[catch {dict size [dict get $spec $section]}]} {
            sartrim::fail $path "'$section' must be a dict of rows"
        }
        dict for {row body} [dict get $spec $section] {
            check_row "$path row $row" $body
        }
    }
    if {$limits eq ""} {
        set limits [file join [file dirname [file dirname [file normalize $path]]] \
            signoff [dict get $spec name].limits.toml]
    }
    compare_limits $path $spec [sartrim::toml::read $limits] $limits
    return $spec
}

proc sartrim::spec::check_corners {path corners} {
    variable processes
    variable passives
    if {[catch {dict size $corners} count] || $count == 0} {
        sartrim::fail $path "'corners' must be a dict of corners"
    }
    dict for {name corner} $corners {
        set where "$path corner $name"
        if {[catch {dict size $corner}]} {
            sartrim::fail $where "not a dict"
        }
        set process [sartrim::need $where $corner process]
        if {$process ni $processes} {
            sartrim::fail $where "unknown process '$process'"
        }
        sartrim::need $where $corner vdd positive
        sartrim::need $where $corner temp double
        foreach key {res cap} {
            if {[sartrim::need $where $corner $key] ni $passives} {
                sartrim::fail $where "'$key' must be one of $passives"
            }
        }
    }
}

proc sartrim::spec::check_row {where body} {
    if {[catch {dict size $body}]} {
        sartrim::fail $where "not a dict"
    }
    set figure [sartrim::need $where $body figure]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*\.[A-Za-z_][A-Za-z0-9_]*$} $figure]} {
        sartrim::fail $where "figure '$figure' is not BENCH.NAME"
    }
    if {![dict exists $body min] && ![dict exists $body max]} {
        sartrim::fail $where "a row needs a min or a max"
    }
    foreach key {min max} {
        if {[dict exists $body $key]} {
            sartrim::need $where $body $key double
        }
    }
    if {[dict exists $body min] && [dict exists $body max]
            && [dict get $body min] > [dict get $body max]} {
        sartrim::fail $where "min is above max"
    }
}

proc sartrim::spec::compare_limits {path spec locked limits} {
    # rows
    set seen {}
    foreach entry [dict get $locked spec] {
        set name [dict get $entry name]
        set section [expr {[dict exists $entry stretch] && [dict get $entry stretch] ? "stretch" : "rows"}]
        lappend seen $name
        if {![dict exists $spec $section] || ![dict exists [dict get $spec $section] $name]} {
            sartrim::fail $path "row '$name' of $limits is missing from '$section'"
        }
        set row [dict get $spec $section $name]
        if {[dict get $row figure] ne [dict get $entry figure]} {
            sartrim::fail $path "row '$name' has figure '[dict get $row figure]', the limits say '[dict get $entry figure]'"
        }
        foreach key {min max} {
            set have [dict exists $row $key]
            set want [dict exists $entry $key]
            if {$have != $want || ($have && [dict get $row $key] != [dict get $entry $key])} {
                sartrim::fail $path "row '$name' has a $key that differs from $limits"
            }
        }
    }
    foreach section {rows stretch} {
        if {![dict exists $spec $section]} {
            continue
        }
        foreach name [dict keys [dict get $spec $section]] {
            if {$name ni $seen} {
                sartrim::fail $path "row '$name' is not in $limits"
            }
        }
    }

    # corners
    set corners [dict get $spec corners]
    set lockedNames {}
    foreach entry [dict get $locked corner] {
        set name [dict get $entry name]
        lappend lockedNames $name
        if {![dict exists $corners $name]} {
            sartrim::fail $path "corner '$name' of $limits is missing"
        }
        set corner [dict get $corners $name]
        foreach key {process vdd temp} {
            if {[dict get $corner $key] != [dict get $entry $key]} {
                sartrim::fail $path "corner '$name' has $key [dict get $corner $key], the limits say [dict get $entry $key]"
            }
        }
        foreach key {res cap} {
            set want [expr {[dict exists $entry $key] ? [dict get $entry $key] : "nominal"}]
            if {[dict get $corner $key] ne $want} {
                sartrim::fail $path "corner '$name' has $key [dict get $corner $key], the limits say $want"
            }
        }
    }
    foreach name [dict keys $corners] {
        if {$name ni $lockedNames} {
            sartrim::fail $path "corner '$name' is not in $limits"
        }
    }
}
