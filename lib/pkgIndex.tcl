package ifneeded deltazeros 0.1 [list source [file join $dir deltazeros.tcl]]
