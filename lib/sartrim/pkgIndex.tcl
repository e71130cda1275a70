package ifneeded sartrim 0.1 [list source [file join $dir sartrim.tcl]]
