source [file join [file dirname [file normalize [info script]]] common.tcl]

test toml-1 {the limits file reads whole} -body {
    set data [sartrim::toml::read $limits]
    list [dict get $data kind] [llength [dict get $data corner]] [llength [dict get $data spec]] \
        [dict get [lindex [dict get $data spec] 1] at]
} -result {analog 3 13 {vp {0.05 0.079 0.126 0.2 0.316 0.5}}}

test toml-2 {a line that is not key = value fails} -body {
    set path [file join [temporaryDirectory] garbled.toml]
    sartrim::write_text $path "kind = \"analog\"\n\[\[spec\]\]\nname \"droop\"\n"
    error_of {sartrim::toml::read $path}
} -match glob -result {SARTRIM: *garbled.toml:3: cannot read line 'name "droop"'}

test toml-3 {an unbalanced array fails} -body {
    set path [file join [temporaryDirectory] unbalanced.toml]
    sartrim::write_text $path "corners = \[\"tt\", \[\"ss\"\]\n"
    error_of {sartrim::toml::read $path}
} -match glob -result {SARTRIM: *unbalanced.toml:1: cannot read value of 'corners'*}

test toml-4 {a comment mark inside a string is text} -body {
    set path [file join [temporaryDirectory] hash.toml]
    sartrim::write_text $path "about = \"row # one\" # comment\n"
    dict get [sartrim::toml::read $path] about
} -result {row # one}

test toml-5 {a plain table reads as a dict under its name, after arrays of tables} -body {
    set path [file join [temporaryDirectory] table.toml]
    sartrim::write_text $path "name = \"x\"\n\[\[bench\]\]\nname = \"zero\"\n\[spice\]\noptions = \"abstol=1e-4\"\n"
    set data [sartrim::toml::read $path]
    list [dict get $data spice] [dict get $data bench] [dict get $data name]
} -result {{options abstol=1e-4} {{name zero}} x}

test toml-6 {a plain table given twice fails} -body {
    set path [file join [temporaryDirectory] twice.toml]
    sartrim::write_text $path "\[spice\]\noptions = \"a\"\n\[spice\]\noptions = \"b\"\n"
    error_of {sartrim::toml::read $path}
} -match glob -result {SARTRIM: *twice.toml:3: table 'spice' given twice}

cleanupTests
