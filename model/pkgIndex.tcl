package ifneeded deltazeros::model 0.1 [list apply {{dir} {
    source [file join $dir equations.tcl]
    source [file join $dir fit.tcl]
    package provide deltazeros::model 0.1
}} $dir]
