package ifneeded esktile 0.1 [list source [file join $dir esktile.tcl]]
