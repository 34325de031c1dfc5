package ifneeded deltazeros::figures 0.1 [list source [file join $dir figures.tcl]]
