package ifneeded deltazeros::figures 0.1 [list source [file join $dir figures.tcl]]
package ifneeded deltazeros::session 0.1 [list source [file join $dir session.tcl]]
package ifneeded deltazeros::block 0.1 [list source [file join $dir block.tcl]]
