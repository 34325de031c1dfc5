# Guard ring

namespace eval dz {
    variable guard_ring_defaults {width 0.6 net VSS}
}

# Draw a closed p+ substrate ring whose inner edge is the given box
proc dz::guard_ring {x1 y1 x2 y2 args} {
    variable guard_ring_defaults
    set options [dz::options dz::guard_ring $guard_ring_defaults $args]
    set width [dict get $options width]
    set net [dict get $options net]

    # Check parameters before drawing
    foreach {name value} [list x1 $x1 y1 $y1 x2 $x2 y2 $y2] {
        dz::require_range dz::guard_ring $name $value -1000 1000
    }
    dz::require_range dz::guard_ring width $width 0.36 5.0
    if {$x2 - $x1 < 0.5 || $y2 - $y1 < 0.5} {
        error "dz::guard_ring: inner box $x1 $y1 $x2 $y2 is smaller than the allowed 0.5 um by 0.5 um"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        error "dz::guard_ring: net '$net' is not a plain net name (a letter, then letters, digits or underscores)"
    }

    # Outer edge and contact inset
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    lassign $outer ox1 oy1 ox2 oy2
    set inset 0.07
    set strips [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] \
        [list $x2 $y1 $ox2 $y2]]

    # Paint diffusion and metal
    foreach strip $strips {
        dz::paint_box psubdiff {*}$strip
        dz::paint_box metal1 {*}$strip
    }

    # Paint contacts, inset from the diffusion edge
    set cx1 [expr {$ox1 + $inset}]
    set cy1 [expr {$oy1 + $inset}]
    set cx2 [expr {$ox2 - $inset}]
    set cy2 [expr {$oy2 - $inset}]
    set ix1 [expr {$x1 - $inset}]
    set iy1 [expr {$y1 - $inset}]
    set ix2 [expr {$x2 + $inset}]
    set iy2 [expr {$y2 + $inset}]
    foreach strip [list \
        [list $cx1 $cy1 $cx2 $iy1] \
        [list $cx1 $iy2 $cx2 $cy2] \
        [list $cx1 $iy1 $ix1 $iy2] \
        [list $ix2 $iy1 $cx2 $iy2]] {
        dz::paint_box psubdiffcont {*}$strip
    }

    # Label the ring on metal
    set port_box [list $ox1 $oy1 $ox2 $y1]
    dz::label_port $net metal1 {*}$port_box

    return [dict create bbox $outer ports [dict create $net $port_box] width $width net $net]
}
