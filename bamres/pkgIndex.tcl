package ifneeded bamres 0.1 [list source [file join $dir bamres.tcl]]
