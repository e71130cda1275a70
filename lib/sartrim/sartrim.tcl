package require Tcl 8.6
package provide sartrim 0.1

namespace eval sartrim {
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]
}

# The error code SARTRIM lets callers and tests tell sartrim's errors apart.
proc sartrim::fail {where message} {
    return -code error -errorcode {SARTRIM} "$where: $message"
}

proc sartrim::read_text {path} {
    if {![file readable $path]} {
        fail $path "cannot read file"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc sartrim::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Read as data, never evaluated, so that a command in the file stays text.
proc sartrim::read_dict {path} {
    set text [read_text $path]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} {
            continue
        }
        lappend lines $line
    }
    set body [join $lines \n]
    if {[catch {dict size $body} size]} {
        fail $path "not a Tcl dict ($size)"
    }
    if {$size == 0} {
        fail $path "empty dict"
    }
    return $body
}

# nan and inf are refused: Tcl takes them as doubles, and ngspice prints
# them when a simulation goes wrong.
proc sartrim::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Printed values, exactly one each
proc sartrim::printed {output names where} {
    set result {}
    foreach name $names {
        set pattern "^\\s*[string map {( \\( ) \\) . \\. \[ \\\[ \] \\\]} $name]\\s*=\\s*(\\S+)\\s*$"
        set values [regexp -all -inline -line -nocase $pattern $output]
        if {[llength $values] != 2} {
            fail $where "ngspice printed [expr {[llength $values] / 2}] values of $name, expected 1"
        }
        set value [lindex $values 1]
        if {![finite $value]} {
            fail $where "$name is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

proc sartrim::need {where data key {test {}}} {
    if {![dict exists $data $key]} {
        fail $where "missing key '$key'"
    }
    set value [dict get $data $key]
    switch -- $test {
        double {
            if {![string is double -strict $value]} {
                fail $where "'$key' must be a number, not '$value'"
            }
        }
        positive {
            if {![string is double -strict $value] || $value <= 0} {
                fail $where "'$key' must be a positive number, not '$value'"
            }
        }
        integer {
            if {![string is integer -strict $value]} {
                fail $where "'$key' must be an integer, not '$value'"
            }
        }
        dict {
            if {[catch {dict size $value}]} {
                fail $where "'$key' must be a dict"
            }
        }
    }
    return $value
}

foreach part {toml spec topology engine harness cells xschem layout rings diodes transient trim mc check} {
    source [file join $sartrim::libdir $part.tcl]
}
foreach part [lsort [glob -nocomplain -directory [file join $sartrim::libdir cells] *.tcl]] {
    source $part
}
unset part

# ngspice in batch, one thread
proc sartrim::ngspice {deck} {
    return [ngspice_finish $deck [ngspice_start $deck]]
}

# Run start, for decks in parallel
proc sartrim::ngspice_start {deck} {
    if {[auto_execok ngspice] eq ""} {
        fail ngspice "not found on PATH"
    }
    set folder [file dirname [file normalize $deck]]
    set spinit [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined spinit]

    # An equal .spiceinit is kept and a new one is renamed into place whole.
    # Decks in one folder start together, and a run that reads the file
    # mid-copy starts without the kit's settings (its mismatch draw then
    # differed).
    set target [file join $folder .spiceinit]
    if {![file exists $target] || [read_text $target] ne [read_text $spinit]} {
        set partial $target.[pid]
        file copy -force $spinit $partial
        file rename -force $partial $target
    }
    return [open |[list env --chdir=$folder OMP_NUM_THREADS=1 ngspice -b [file tail $deck] 2>@1] r]
}

# Run end, output beside the deck
proc sartrim::ngspice_finish {deck channel} {
    set output [read $channel]
    set status [catch {close $channel}]
    set output [string trimright $output \n]
    write_text [file rootname $deck].out $output
    if {$status != 0} {
        fail $deck "ngspice failed: [string range $output end-400 end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line]} {
            fail $deck "ngspice: $line"
        }
    }
    return $output
}
