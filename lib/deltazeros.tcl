# deltazeros primitives for Magic

namespace eval dz {
    variable library_dir [file dirname [file normalize [info script]]]
    variable grid 0.005
}

# Stop on a value outside its range
proc dz::require_range {procname name value low high {unit um}} {
    if {![string is double -strict $value]} {
        error "$procname: $name is '$value', which is not a number (allowed $low to $high $unit)"
    }
    if {$value < $low || $value > $high} {
        error "$procname: $name is $value, outside the allowed range $low to $high $unit"
    }
}

proc dz::require_integer {procname name value low high} {
    if {![string is integer -strict $value]} {
        error "$procname: $name is '$value', which is not an integer (allowed $low to $high)"
    }
    if {$value < $low || $value > $high} {
        error "$procname: $name is $value, outside the allowed range $low to $high"
    }
}

proc dz::require_choice {procname name value choices} {
    if {$value ni $choices} {
        error "$procname: $name is '$value', allowed values are [join $choices {, }]"
    }
}

# Merge options over defaults, refusing unknown names
proc dz::options {procname defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$procname: options must come in name value pairs, got '$arguments'"
    }
    set result $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![dict exists $defaults $name]} {
            error "$procname: unknown parameter '$name', known parameters are [join [dict keys $defaults] {, }]"
        }
        dict set result $name $value
    }
    return $result
}

proc dz::on_grid {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# Set the cursor box in microns
proc dz::set_box {x1 y1 x2 y2} {
    box values [dz::um $x1] [dz::um $y1] [dz::um $x2] [dz::um $y2]
}

proc dz::um {value} {
    return "[format %.3f [dz::on_grid $value]]um"
}

proc dz::paint_box {layer x1 y1 x2 y2} {
    dz::set_box $x1 $y1 $x2 $y2
    paint $layer
}

# Label a port on metal in the current cell
proc dz::label_port {name layer x1 y1 x2 y2} {
    dz::set_box $x1 $y1 $x2 $y2
    label $name c $layer
    select clear
    select area label
    port make
    select clear
}

source [file join $dz::library_dir devices.tcl]
source [file join $dz::library_dir guard_ring.tcl]
source [file join $dz::library_dir hbt_pair.tcl]

package provide deltazeros 0.1
