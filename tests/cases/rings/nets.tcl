# Second reading of the ring nets: Magic's node name under each probe point
# that the guard-ring check wrote, one line a point.
gds read $env(RINGS_GDS)
load $env(RINGS_CELL)
set handle [open $env(RINGS_POINTS)]
set points [split [string trim [read $handle]] \n]
close $handle
foreach point $points {
    lassign $point diode kind net x y
    box values [expr {$x - 0.01}]um [expr {$y - 0.01}]um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
    select clear
    select area nsubdiff,nsubdiffcont,psubdiff,psubdiffcont
    if {[catch {getnode} node]} {
        set node "none"
    }
    puts "MAGIC NODE $diode $kind [expr {$node eq {} ? {none} : $node}]"
}
quit -noprompt
