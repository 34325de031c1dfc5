# Common-centroid npn13G2 pair

namespace eval dz {
    variable hbt_pair_defaults [dict create \
        nx 1 pattern ABBA dummies 1 width 0.6 x 0 y 0 \
        c1 C1 b1 B1 e1 E1 c2 C2 b2 B2 e2 E2 vss VSS \
        devices [file join [file dirname $library_dir] build devices]]

    # Routing tracks: width, space between tracks, and gap to the device row and ring
    variable hbt_track 0.6
    variable hbt_space 0.4
    variable hbt_gap 0.4
}

# Device file for a size, as written by devices/npn13g2.py
proc dz::npn13g2_file {folder nx} {
    return [file join $folder npn13g2_nx$nx.gds]
}

# Metal of one npn13G2 PCell in its own coordinates, origin at the first emitter.
# The numbers follow the kit's npn13G2_code.py (emitter pitch 1.85 um), and
# devices/npn13g2.py stops if the cell frame it writes no longer matches them.
proc dz::npn13g2_geometry {nx} {
    set stretch [expr {1.85 * ($nx - 1)}]
    if {$nx == 1} {
        set collector [list -0.925 1.01 0.925 1.25]
    } else {
        set collector [list -0.925 1.02 [expr {$stretch + 0.925}] 1.46]
    }
    set emitters {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend emitters [expr {1.85 * $i}]
    }
    return [dict create \
        bbox [list -3.35 -3.33 [expr {$stretch + 3.35}] 3.78] \
        collector $collector \
        base [list -0.975 -1.26 [expr {$stretch + 0.975}] -1.02] \
        emitters $emitters]
}

# Refuse a pattern whose A and B units do not share one centroid
proc dz::require_centroid {procname pattern} {
    if {![regexp {^[AB]+$} $pattern]} {
        error "$procname: pattern is '$pattern', which is not a string of A and B"
    }
    set length [string length $pattern]
    if {$length < 4 || $length > 16} {
        error "$procname: pattern '$pattern' has $length units, outside the allowed range 4 to 16"
    }
    set count(A) 0
    set count(B) 0
    set sum(A) 0
    set sum(B) 0
    for {set i 0} {$i < $length} {incr i} {
        set letter [string index $pattern $i]
        incr count($letter)
        incr sum($letter) $i
    }
    if {$count(A) != $count(B)} {
        error "$procname: pattern '$pattern' has $count(A) A and $count(B) B units, they must be equal"
    }
    if {$sum(A) != $sum(B)} {
        error "$procname: pattern '$pattern' is not centroid-symmetric (A and B centroids differ), use for example ABBA or ABBAABBA"
    }
}

# Check every parameter of the pair before anything is drawn
proc dz::hbt_pair_check {options} {
    set procname dz::hbt_pair
    dict with options {}
    dz::require_integer $procname nx $nx 1 10
    dz::require_centroid $procname $pattern
    dz::require_integer $procname dummies $dummies 0 2
    dz::require_range $procname width $width 0.36 5.0
    dz::require_range $procname x $x -1000 1000
    dz::require_range $procname y $y -1000 1000

    # Nets must be plain and distinct, as SPICE ignores case
    set seen {}
    foreach key {c1 b1 e1 c2 b2 e2 vss} {
        set net [dict get $options $key]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$procname: $key is '$net', which is not a plain net name (a letter, then letters, digits or underscores)"
        }
        if {[dict exists $seen [string toupper $net]]} {
            error "$procname: $key is '$net', which is already the net of [dict get $seen [string toupper $net]]"
        }
        dict set seen [string toupper $net] $key
    }

    set file [dz::npn13g2_file $devices $nx]
    if {![file readable $file]} {
        error "$procname: device file $file for nx $nx is missing, build it with 'make $file' (sizes in NPN_SIZES)"
    }
}

# Read a device cell from its GDS once per session
proc dz::read_npn13g2 {folder nx} {
    set cell npn13g2_nx$nx
    set known [cellname list exists $cell]
    if {$known in {0 {}}} {
        # Write the PCell layers back unchanged, since the kit deck refuses Magic's own npn layers
        set previous [gds readonly]
        gds readonly true
        gds read [dz::npn13g2_file $folder $nx]
        gds readonly $previous
    }
    return $cell
}


# Draw two npn13G2 devices A and B as a common centroid row inside a guard ring
proc dz::hbt_pair {args} {
    variable hbt_pair_defaults
    variable hbt_track
    variable hbt_space
    variable hbt_gap
    set options [dz::options dz::hbt_pair $hbt_pair_defaults $args]
    dz::hbt_pair_check $options
    dict with options {}

    # Lay out the row: dummies, pattern, dummies
    set units [string cat [string repeat D $dummies] $pattern [string repeat D $dummies]]
    set geometry [dz::npn13g2_geometry $nx]
    lassign [dict get $geometry bbox] dx1 dy1 dx2 dy2
    set pitch [expr {$dx2 - $dx1}]
    set count [string length $units]
    lassign [dict get $geometry base] base_left - base_right

    # Place tracks: collectors then emitters above the row, bases below
    set tracks {}
    set level [expr {$dy2 + $hbt_gap}]
    foreach name {CA CB EA EB} {
        dict set tracks $name [list $level [expr {$level + $hbt_track}]]
        set level [expr {$level + $hbt_track + $hbt_space}]
    }
    set top [expr {$level - $hbt_space + $hbt_gap}]
    set level [expr {$dy1 - $hbt_gap}]
    foreach name {BA BB} {
        dict set tracks $name [list [expr {$level - $hbt_track}] $level]
        set level [expr {$level - $hbt_track - $hbt_space}]
    }
    set bottom [expr {$level + $hbt_space - $hbt_gap}]
    set inner [list [expr {$dx1 - $hbt_gap}] $bottom [expr {($count - 1) * $pitch + $dx2 + $hbt_gap}] $top]

    # Keep the whole pair inside the range that the ring accepts
    dz::require_ring_fit dz::hbt_pair $inner $x $y $width

    # Shift everything so the outer ring corner lands on x y
    lassign [dz::ring_shift $inner $x $y $width] shift_x shift_y
    set inner [dz::grid_box [dz::shift_box $inner $shift_x $shift_y]]
    lassign $inner ix1 iy1 ix2 iy2

    # Span the buses over the active units only
    set bus_x1 [expr {$dummies * $pitch + $base_left + $shift_x}]
    set bus_x2 [expr {($dummies + [string length $pattern] - 1) * $pitch + $base_right + $shift_x}]
    set buses {}
    dict for {name span} $tracks {
        lassign $span t1 t2
        dict set buses $name [dz::grid_box [list $bus_x1 [expr {$t1 + $shift_y}] $bus_x2 [expr {$t2 + $shift_y}]]]
    }

    set cell [dz::read_npn13g2 $devices $nx]

    for {set k 0} {$k < $count} {incr k} {
        set unit [string index $units $k]
        set ox [expr {$k * $pitch + $shift_x}]
        set oy $shift_y
        getcell $cell child 0 0 parent [dz::um $ox] [dz::um $oy]

        # Tie a dummy to the ring through every emitter column
        if {$unit eq "D"} {
            foreach emitter [dict get $geometry emitters] {
                dz::paint_box metal1 [expr {$ox + $emitter - 0.35}] [expr {$iy1 - 0.1}] \
                    [expr {$ox + $emitter + 0.35}] [expr {$iy2 + 0.1}]
            }
            continue
        }

        # Run the collector up to its bus
        set collector_bus [dict get $buses C$unit]
        lassign [dz::shift_box [dict get $geometry collector] $ox $oy] cx1 cy1 cx2
        set plate [list $cx1 $cy1 $cx2 [lindex $collector_bus 3]]
        dz::paint_box metal1 {*}$plate
        dz::paint_via via1 $plate $collector_bus

        # Run the base down to its bus
        set base_bus [dict get $buses B$unit]
        lassign [dz::shift_box [dict get $geometry base] $ox $oy] bx1 - bx2 by2
        set plate [list $bx1 [lindex $base_bus 1] $bx2 $by2]
        dz::paint_box metal1 {*}$plate
        dz::paint_via via1 $plate $base_bus

        # Join every emitter to its bus on its own strap
        set emitter_bus [dict get $buses E$unit]
        foreach emitter [dict get $geometry emitters] {
            set center [expr {$ox + $emitter}]
            set strap [list [expr {$center - 0.3}] [expr {$oy - 0.36}] [expr {$center + 0.3}] [lindex $emitter_bus 3]]
            dz::paint_box metal3 {*}$strap
            dz::paint_box via2 [expr {$center - 0.24}] [expr {$oy - 0.3}] [expr {$center + 0.24}] [expr {$oy + 0.3}]
            dz::paint_via via3 $strap $emitter_bus
        }
    }

    # Paint and label the buses
    set ports {}
    foreach {key bus layer} {c1 CA metal2 b1 BA metal2 e1 EA metal4 c2 CB metal2 b2 BB metal2 e2 EB metal4} {
        set box [dict get $buses $bus]
        dz::paint_box $layer {*}$box
        dz::label_port [dict get $options $key] $layer {*}$box
        dict set ports [dict get $options $key] $box
    }

    # Close the ring around the row and the buses
    set result [dz::close_ring $inner $width $vss $ports]
    return [dict merge $result [dict create units $units]]
}

# LVS netlist of a pair, one npn13G2 for each unit, dummies tied to the ring net
proc dz::hbt_pair_netlist {name options} {
    variable hbt_pair_defaults
    set options [dz::options dz::hbt_pair_netlist $hbt_pair_defaults $options]
    dict with options {}
    set ports [list $c1 $b1 $e1 $c2 $b2 $e2 $vss]
    set lines [list ".subckt $name [join $ports]"]
    set units [string cat [string repeat D $dummies] $pattern [string repeat D $dummies]]
    set index 0
    foreach unit [split $units ""] {
        incr index
        switch $unit {
            A {set terminals [list $c1 $b1 $e1]}
            B {set terminals [list $c2 $b2 $e2]}
            D {set terminals [list $vss $vss $vss]}
        }
        lappend lines "XQ$index [join $terminals] $vss npn13G2 Nx=$nx"
    }
    lappend lines .ends
    return [join $lines \n]\n
}

# Draw a valid pair at random, for the parameter sweep
proc dz::hbt_pair_random {} {
    # Mirror a half of equal A and B counts, so the centroids meet
    set half [dz::random_integer 1 4]
    set letters [concat [lrepeat $half A] [lrepeat $half B]]
    set shuffled {}
    while {[llength $letters]} {
        set pick [dz::random_integer 0 [expr {[llength $letters] - 1}]]
        lappend shuffled [lindex $letters $pick]
        set letters [lreplace $letters $pick $pick]
    }
    set pattern [join [concat $shuffled [lreverse $shuffled]] ""]

    return [dict create \
        nx [dz::random_integer 1 10] \
        pattern $pattern \
        dummies [dz::random_integer 0 2] \
        width [dz::random_step 0.36 5.0] \
        x [dz::random_step -50 50] \
        y [dz::random_step -50 50]]
}
