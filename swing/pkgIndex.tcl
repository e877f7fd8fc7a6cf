package ifneeded swing 0.1 [list source [file join $dir swing.tcl]]
