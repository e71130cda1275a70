namespace eval sartrim::toml {}

# Only the TOML that signoff's configuration uses: top-level keys, [[spec]]
# arrays of tables, [spice] plain tables, strings, numbers, booleans, and
# arrays or inline tables on one line.
proc sartrim::toml::read {path} {
    set result [dict create]
    set current {}
    set section {}
    set table {}
    set number 0
    foreach line [split [sartrim::read_text $path] \n] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z_][A-Za-z0-9_]*)\]\]$} $line -> name]} {
            flush_table result $section $current
            set section $name
            set table {}
            set current [dict create]
            continue
        }
        if {[regexp {^\[([A-Za-z_][A-Za-z0-9_]*)\]$} $line -> name]} {
            flush_table result $section $current
            set section {}
            if {[dict exists $result $name]} {
                sartrim::fail "$path:$number" "table '$name' given twice"
            }
            set table $name
            dict set result $name [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key raw]} {
            sartrim::fail "$path:$number" "cannot read line '$line'"
        }
        if {[catch {value $raw} parsed]} {
            sartrim::fail "$path:$number" "cannot read value of '$key': $parsed"
        }
        if {$table ne ""} {
            dict set result $table $key $parsed
        } elseif {$section eq ""} {
            dict set result $key $parsed
        } else {
            dict set current $key $parsed
        }
    }
    flush_table result $section $current
    return $result
}

proc sartrim::toml::flush_table {resultVar section table} {
    upvar 1 $resultVar result
    if {$section ne ""} {
        dict lappend result $section $table
    }
}

proc sartrim::toml::strip_comment {line} {
    set quoted 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

proc sartrim::toml::value {raw} {
    set raw [string trim $raw]
    if {[regexp {^"([^"]*)"$} $raw -> text]} {
        return $text
    }
    if {$raw in {true false}} {
        return [expr {$raw eq "true"}]
    }
    if {[string is double -strict $raw]} {
        return $raw
    }
    if {[regexp {^\[(.*)\]$} $raw -> inner]} {
        set items {}
        foreach item [split_top $inner] {
            lappend items [value $item]
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $raw -> inner]} {
        set table [dict create]
        foreach item [split_top $inner] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $item -> key rest]} {
                error "bad inline table entry '$item'"
            }
            dict set table $key [value $rest]
        }
        return $table
    }
    error "unsupported value '$raw'"
}

# Split on top-level commas
proc sartrim::toml::split_top {text} {
    set items {}
    set depth 0
    set quoted 0
    set start 0
    set index 0
    foreach char [split $text ""] {
        switch -- $char {
            "\"" { set quoted [expr {!$quoted}] }
            "\[" - "\{" { if {!$quoted} { incr depth } }
            "\]" - "\}" { if {!$quoted} { incr depth -1 } }
            "," {
                if {!$quoted && $depth == 0} {
                    lappend items [string range $text $start [expr {$index - 1}]]
                    set start [expr {$index + 1}]
                }
            }
        }
        incr index
    }
    set last [string trim [string range $text $start end]]
    if {$last ne ""} {
        lappend items $last
    }
    if {$depth != 0 || $quoted} {
        error "unbalanced brackets or quotes"
    }
    return $items
}
