# Mirror arrays of the block

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require deltazeros

set arrays {hp_tails lp_tails tune_tails}

# Read the parameters that a layout script hands to dz::mirror, without drawing
proc array_parameters {cell} {
    rename dz::mirror dz::mirror_drawn
    proc dz::mirror {args} {
        set ::handed $args
    }
    set ::handed {}
    set failed [catch {uplevel #0 [list source [file join $::root cells $cell layout.tcl]]} message]
    rename dz::mirror {}
    rename dz::mirror_drawn dz::mirror
    if {$failed} {
        error $message
    }
    return $::handed
}

# Device and subcircuit lines of a netlist, in order
proc netlist_lines {text} {
    lsearch -all -inline -regexp [split $text \n] {^(X|\.subckt|\.ends)}
}

test array-parameters-read {each layout script hands dz::mirror a parameter set that it accepts} -body {
    lmap cell $arrays {
        dz::mirror_check [dict merge $dz::mirror_defaults [array_parameters $cell]]
        dict get [array_parameters $cell] pattern
    }
} -result {ABBABAABBAABABBXAABABBAABBABAAB ABABBCXDAABAB AAAAAAAAAAAAA}

test array-parameters-sizes {the layouts take one finger of the block's units, two fingers each} -body {
    lmap cell $arrays {
        set parameters [array_parameters $cell]
        lmap key {width length fingers} {dict get $parameters $key}
    }
} -result {{2.25 0.25 2} {2.25 0.25 2} {1.0 0.5 2}}

# Schematic netlists against the library's
foreach cell $arrays {
    puts "building the $cell schematic netlist"
    test array-netlist-$cell "xschem writes for $cell the device lines that dz::mirror_netlist gives for its layout" -body {
        build_netlist $cell
        set handle [open [file join $root build netlist $cell.spice]]
        set written [netlist_lines [read $handle]]
        close $handle
        set expected [netlist_lines [dz::mirror_netlist $cell [array_parameters $cell]]]
        expr {$written eq $expected ? "equal" : "written: $written"}
    } -result equal
}

# A netlist that differs by one unit must read as different
test array-netlist-catches-count {a pattern one unit short of the schematic's count reads as different} -body {
    set handle [open [file join $root build netlist tune_tails.spice]]
    set written [netlist_lines [read $handle]]
    close $handle
    set parameters [array_parameters tune_tails]
    dict set parameters pattern [string range [dict get $parameters pattern] 1 end]
    set expected [netlist_lines [dz::mirror_netlist tune_tails $parameters]]
    expr {$written eq $expected ? "equal" : "different"}
} -result different

test array-layout-missing {a missing layout script stops the reading} -body {
    array_parameters no_such_array
} -returnCodes error -match glob -result {couldn't read file "*no_such_array/layout.tcl"*}

cleanupTests
