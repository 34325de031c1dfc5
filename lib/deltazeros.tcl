# deltazeros primitives for Magic

namespace eval dz {
    variable library_dir [file dirname [file normalize [info script]]]
    variable grid 0.005

    # Conductors of DC branches painted so far, for make check-current
    variable conductors {}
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

# Stop on a length off the 0.01 um grid, since the kit's generators centre and halve their cells
proc dz::require_grid {procname name value} {
    set steps [expr {$value / 0.01}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$procname: $name is $value, which is not a multiple of 0.01 um"
    }
}

# Read a SPICE length, in metres or with the suffix u, as microns to the nanometre
proc dz::microns {value} {
    if {[regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(u?)$} $value -> number suffix]} {
        set scale [expr {$suffix eq "u" ? 1.0 : 1e6}]
        return [expr {round($number * $scale * 1000) / 1000.0}]
    }
    error "dz::microns: '$value' is not a length in metres or in microns with the suffix u"
}

# Draw a length on the 0.01 um grid, both ends included, for the parameter sweep
proc dz::random_step {low high} {
    set steps [expr {round(($high - $low) * 100)}]
    format %.2f [expr {$low + int(rand() * ($steps + 1)) / 100.0}]
}

# Draw a whole number, both ends included
proc dz::random_integer {low high} {
    expr {$low + int(rand() * ($high - $low + 1))}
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

# Paint a shape of a DC branch and record it for make check-current. The shape
# carries 1/divisor of the current of net, which is the net of the table of branch
# currents whose current runs through it (a source strip lies on VSS but carries
# a share of its unit's output). A wire's current runs along axis x or y, so its
# width is its extent across that axis; a via (layer via1 to via4 or via5) takes
# axis - and carries its current in the cuts that Magic writes for its box.
proc dz::conduct {layer box net divisor {axis -}} {
    dz::paint_box $layer {*}$box
    dz::record_conductor $layer $box $net $divisor $axis
}

proc dz::record_conductor {layer box net divisor axis} {
    variable conductors
    set via [regexp {^via[1-5]$} $layer]
    if {($via && $axis ne "-") || (!$via && $axis ni {x y})} {
        error "dz::conduct: $layer takes axis [expr {$via ? "-" : "x or y"}], not '$axis'"
    }
    if {![string is integer -strict $divisor] || $divisor < 1} {
        error "dz::conduct: divisor is '$divisor', which is not a whole number of at least 1"
    }
    lappend conductors [list $layer {*}[dz::grid_box $box] $net $divisor $axis]
}

# Write the recorded conductors, one a line
proc dz::write_plan {path cell} {
    variable conductors
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# Drawing plan of $cell for make check-current, written by lib/build_cell.tcl"
    puts $handle "# layer x1 y1 x2 y2 net divisor axis"
    foreach conductor $conductors {
        puts $handle [join $conductor " "]
    }
    close $handle
}

# Move a box
proc dz::shift_box {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Snap a box to the grid, written to the nanometre
proc dz::grid_box {box} {
    return [lmap value $box {format %.3f [dz::on_grid $value]}]
}

# The overlap of two boxes, inset to keep the metal enclosure of a via
proc dz::via_box {box1 box2 {inset 0.06}} {
    lassign $box1 ax1 ay1 ax2 ay2
    lassign $box2 bx1 by1 bx2 by2
    list [expr {max($ax1, $bx1) + $inset}] [expr {max($ay1, $by1) + $inset}] \
        [expr {min($ax2, $bx2) - $inset}] [expr {min($ay2, $by2) - $inset}]
}

# Paint a via over the overlap of two boxes
proc dz::paint_via {layer box1 box2 {inset 0.06}} {
    dz::paint_box $layer {*}[dz::via_box $box1 $box2 $inset]
}

# Stop unless a ring of this width around the inner box stays within -1000 to 1000 um at x y
proc dz::require_ring_fit {procname inner x y width} {
    lassign $inner ix1 iy1 ix2 iy2
    set size_x [dz::on_grid [expr {$ix2 - $ix1 + 2 * $width}]]
    set size_y [dz::on_grid [expr {$iy2 - $iy1 + 2 * $width}]]
    dz::require_range $procname x $x -1000 [format %.3f [expr {1000 - $size_x}]]
    dz::require_range $procname y $y -1000 [format %.3f [expr {1000 - $size_y}]]
}

# Shift that puts the ring's outer corner on x y
proc dz::ring_shift {inner x y width} {
    lassign $inner ix1 iy1
    list [dz::on_grid [expr {$x - $ix1 + $width}]] [dz::on_grid [expr {$y - $iy1 + $width}]]
}

# Close the guard ring around a primitive and return its bounding box and ports
proc dz::close_ring {inner width net ports} {
    set ring [dz::guard_ring {*}$inner width $width net $net]
    dict set ports $net [dz::grid_box [dict get $ring ports $net]]
    return [dict create bbox [dz::grid_box [dict get $ring bbox]] ports $ports]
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
source [file join $dz::library_dir resistor_array.tcl]
source [file join $dz::library_dir mim_bank.tcl]
source [file join $dz::library_dir mirror.tcl]

package provide deltazeros 0.1
