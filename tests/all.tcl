# Runs every tests/*.test file in its own tclsh and prints one summary line.
# Failures named in tests/misses.txt are listed misses: printed, not counted.
set here [file dirname [file normalize [info script]]]
set misses [dict create]
set missFile [file join $here misses.txt]
if {[file exists $missFile]} {
    set channel [open $missFile]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([^#\s]\S*)\s+(.*)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

set passed 0
set failed 0
set missed {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $here $name}]
}
foreach file $files {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip tests skipped, counted as failures"
        incr failed $skip
    }
    incr passed $pass
    foreach name [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {[string match "====*" $name]} continue
        if {[dict exists $misses $name]} {
            lappend missed $name
        } else {
            incr failed
        }
    }
}
foreach name [dict keys $misses] {
    if {$name in $missed} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        puts "listed miss $name did not fail this run"
    }
}
puts "[llength $missed] listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
