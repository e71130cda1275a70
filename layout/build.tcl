set cell $env(SARTRIM_CELL)
set build $env(SARTRIM_BUILD)
source [file join $env(SARTRIM_ROOT) layout library.tcl]
source [file join $env(SARTRIM_ROOT) layout $cell.tcl]
set layout::ports $env(SARTRIM_PORTS)

# SIZES
set handle [open $env(SARTRIM_SIZES)]
set text [read $handle]
close $handle
set sizes [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]

# DRAWING
# A .mag left by an earlier run would be loaded instead of a fresh cell.
set magdir [file join $build mag]
file mkdir $magdir [file join $build gds] [file join $build lef]
file delete -force [file join $magdir $cell.mag]
cd $magdir

if {[catch {
    load $cell -silent
    ${cell}::draw $sizes
    select top cell
    lassign [box values] left bottom right top
    set scale [cif scale out]
    puts [format "SARTRIM SIZE %.2f x %.2f um" [expr {($right - $left) * $scale}] [expr {($top - $bottom) * $scale}]]

    save $cell
    gds write [file join $build gds $cell.gds]
    lef write [file join $build lef $cell.lef]
} message]} {
    puts "SARTRIM LAYOUT FAILED: $message"
    puts $::errorInfo
    quit -noprompt
}

puts "SARTRIM LAYOUT DONE"
quit -noprompt
