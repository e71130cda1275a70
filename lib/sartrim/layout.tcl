namespace eval sartrim::layout {}

# Draws a cell in Magic from its sizes dict, and writes GDS, the .mag views
# and LEF under build/. Magic runs without a display, one process a cell.
proc sartrim::layout::run {cell sizesPath buildDir} {
    set script [file join $sartrim::root layout build.tcl]
    set drawing [file join $sartrim::root layout $cell.tcl]
    foreach path [list $script $drawing $sizesPath] {
        if {![file readable $path]} {
            sartrim::fail $path "missing"
        }
    }
    if {[auto_execok magic] eq ""} {
        sartrim::fail magic "not found on PATH"
    }
    set rcfile [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    set workdir [file join $buildDir mag]
    file mkdir $workdir [file join $buildDir gds] [file join $buildDir lef]
    set log [file join $workdir $cell.magic.log]
    set status [catch {
        exec env SARTRIM_CELL=$cell SARTRIM_SIZES=[file normalize $sizesPath] \
            SARTRIM_BUILD=[file normalize $buildDir] SARTRIM_ROOT=$sartrim::root \
            magic -dnull -noconsole -rcfile $rcfile $script </dev/null >$log 2>@1
    } message]
    set text [sartrim::read_text $log]
    if {![regexp -line {^SARTRIM LAYOUT DONE} $text]} {
        sartrim::fail $log "Magic did not finish the layout of $cell: $message"
    }
    foreach view [list [file join $buildDir gds $cell.gds] [file join $buildDir lef $cell.lef]] {
        if {![file exists $view]} {
            sartrim::fail $view "Magic wrote no such view"
        }
    }
    puts "layout: [file join $buildDir gds $cell.gds]"
}
