package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sartrim
set cases [file join $root tests cases]
set limits [file join $root signoff rxfe.limits.toml]
# named after the test file, so that two files never share or empty one folder
set scratch [file join $root build tests [file rootname [file tail $::argv0]]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

# A temporary copy of a case with one line changed.
proc edited {name pattern replacement} {
    set source [expr {[file pathtype $name] eq "absolute" ? $name : [case $name]}]
    set text [sartrim::read_text $source]
    set count [regsub -line -- $pattern $text $replacement text]
    if {$count == 0} {
        error "pattern '$pattern' not found in $name"
    }
    set path [file join [temporaryDirectory] edited_[incr ::editCount]_[file tail $name]]
    sartrim::write_text $path $text
    return $path
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return "[dict get $options -errorcode]: $message"
    }
    return "no error"
}

# A limit of a row of the locked specification.
proc limit {row key} {
    foreach spec [dict get [sartrim::toml::read $::limits] spec] {
        if {[dict get $spec name] eq $row} {
            return [dict get $spec $key]
        }
    }
    error "no row $row"
}
