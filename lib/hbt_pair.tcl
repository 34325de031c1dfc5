# Common-centroid npn13G2 pair

namespace eval dz {
    variable hbt_pair_defaults [dict create \
        nx 1 pattern ABBA dummies 1 width 0.6 x 0 y 0 \
        c_track 0.6 b_track 0.6 e_track 0.6 e_strap 1.85 \
        c1 C1 b1 B1 e1 E1 c2 C2 b2 B2 e2 E2 vss VSS \
        devices [file join [file dirname $library_dir] build devices]]

    # Routing tracks: space between the tracks of a terminal, and gap to the device row
    variable hbt_space 0.4
    variable hbt_gap 0.4

    # Space between the C and E groups and gap from the outer tracks to the ring.
    # The Metal3 crossover plates of C (A's) and E (B's) face each other across the
    # first, and the Metal1 plate of B's base crossover faces the ring across the
    # second, so both are wider than the space between tracks to keep A and B
    # within about 3% of each other in wiring capacitance.
    variable hbt_group_space 1.0
    variable hbt_ring_gap 1.0

    # Widths of the bus tracks and of the emitter strap, in um
    variable hbt_track_range {0.4 4.0}
    variable hbt_strap_least 0.4

    # Crossover of the buses: half its span, which keeps about 0.4 um to the plates
    # of the middle units, and the width of its via arrays, four cuts a row
    variable hbt_cross_half 2.0
    variable hbt_cross_jog 1.8
}

# Device file for a size, as written by devices/npn13g2.py
proc dz::npn13g2_file {folder nx} {
    return [file join $folder npn13g2_nx$nx.gds]
}

# Metal of one npn13G2 PCell in its own coordinates, origin at the first emitter.
# The numbers follow the kit's npn13G2_code.py (emitter pitch 1.85 um), and
# devices/npn13g2.py stops if the cell frame or the Metal2 plate that joins the
# emitters, which it writes, no longer match them.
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
        emitter_plate [list -0.925 -0.785 [expr {$stretch + 0.925}] 0.77] \
        collector $collector \
        base [list -0.975 -1.26 [expr {$stretch + 0.975}] -1.02] \
        emitters $emitters]
}

# Width of the Metal2 plate that joins a unit's emitters, which the emitter strap may cover
proc dz::hbt_plate_width {nx} {
    format %.2f [expr {1.85 * $nx}]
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
    variable hbt_track_range
    variable hbt_strap_least
    set procname dz::hbt_pair
    dict with options {}
    dz::require_integer $procname nx $nx 1 10
    dz::require_centroid $procname $pattern
    dz::require_integer $procname dummies $dummies 0 2
    dz::require_range $procname width $width 0.36 5.0
    dz::require_range $procname x $x -1000 1000
    dz::require_range $procname y $y -1000 1000

    # Bus tracks, and the emitter strap, which is no wider than the PCell's emitter plate
    foreach name {c_track b_track e_track} {
        dz::require_range $procname $name [set $name] {*}$hbt_track_range
        dz::require_grid $procname $name [set $name]
    }
    dz::require_range $procname e_strap $e_strap $hbt_strap_least [dz::hbt_plate_width $nx]
    dz::require_grid $procname e_strap $e_strap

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


# Crossover of two tracks of one layer at x0. The first net comes in on the
# inner track left of x0 and leaves on the outer track right of it, the second
# the reverse. Each jogs over one plate that covers the crossover and both
# tracks: the first on the layer above the tracks, the second on the layer
# below, so both pass two via arrays of one size and a plate of one size. The
# plate, not a track-wide run, carries the bus's whole current, since the layer
# below the C and B tracks is Metal1 at half the current density of Metal2.
# The result holds, for each net, the shapes to paint (layer, box and axis),
# its path as elements (wire LAYER LENGTH WIDTH, via LAYER BOX) and the x of
# its two vias, and where the track pieces stop and start.
proc dz::hbt_crossover {x0 inner outer layers} {
    variable hbt_cross_half
    variable hbt_cross_jog
    lassign $layers below via_below - via_above above
    lassign $inner - i1 - i2
    lassign $outer - o1 - o2
    set y1 [expr {min($i1, $o1)}]
    set y2 [expr {max($i2, $o2)}]
    set left [expr {$x0 - $hbt_cross_half}]
    set right [expr {$x0 + $hbt_cross_half}]
    set jog $hbt_cross_jog
    set run [expr {$right - $left - $jog}]
    set rise [expr {abs(($o1 + $o2) - ($i1 + $i2)) / 2.0}]

    # Record the plate along its longer side, so its width is the narrower extent
    set plate [list $left $y1 $right $y2]
    set plate_width [expr {$right - $left}]
    set plate_height [expr {$y2 - $y1}]
    set axis [expr {$plate_width >= $plate_height ? "x" : "y"}]

    # The first net rises at the right end, the second at the left
    set result [dict create stop [expr {$left + $jog}] start [expr {$right - $jog}]]
    foreach role {first second} layer [list $above $below] via [list $via_above $via_below] \
            start_box [list [list $left $i1 [expr {$left + $jog}] $i2] [list $left $o1 [expr {$left + $jog}] $o2]] \
            end_box [list [list [expr {$right - $jog}] $o1 $right $o2] [list [expr {$right - $jog}] $i1 $right $i2]] {
        set start_via [dz::via_box $start_box $start_box]
        set end_via [dz::via_box $end_box $end_box]
        set shapes [list \
            [list $layer {*}$plate $axis] \
            [list $via {*}$start_via -] \
            [list $via {*}$end_via -]]
        set along [list wire $layer $run $plate_height]
        set across [list wire $layer $rise $plate_width]
        if {$role eq "first"} {
            set path [list [list via $via {*}$start_via] $along $across [list via $via {*}$end_via]]
        } else {
            set path [list [list via $via {*}$start_via] $across $along [list via $via {*}$end_via]]
        }
        dict set result $role [dict create shapes $shapes path $path \
            joins [list [expr {$left + $jog / 2.0}] [expr {$right - $jog / 2.0}]]]
    }
    return $result
}

# Distance in y from the middle of a span to the middle of a track's box
proc dz::hbt_between {y1 y2 box} {
    lassign $box - b1 - b2
    expr {abs(($y1 + $y2) - ($b1 + $b2)) / 2.0}
}

# Record a unit's tap on a net: its side of the crossover, its x and its path to the track
proc dz::hbt_add_tap {wiring_name net side x path} {
    upvar 1 $wiring_name wiring
    set taps [dict get $wiring $net taps]
    lappend taps [list $side [dz::on_grid $x] $path]
    dict set wiring $net taps $taps
}

# Where everything of a pair goes, without drawing: device origins, painted
# shapes, labels, and each net's wiring as elements for checks/hbt_wiring.tcl.
# A shape of a DC branch carries its net, divisor and axis after its box.
proc dz::hbt_pair_plan {options} {
    variable hbt_space
    variable hbt_gap
    variable hbt_group_space
    variable hbt_ring_gap
    dict with options {}

    # Lay out the row: dummies, pattern, dummies
    set units [string cat [string repeat D $dummies] $pattern [string repeat D $dummies]]
    set geometry [dz::npn13g2_geometry $nx]
    lassign [dict get $geometry bbox] dx1 dy1 dx2 dy2
    set pitch [expr {$dx2 - $dx1}]
    set count [string length $units]
    lassign [dict get $geometry base] base_left - base_right

    # Tracks: collectors then emitters above the row, bases below, each an inner and an outer one
    set widths [dict create C $c_track B $b_track E $e_track]
    set tracks {}
    set level [expr {$dy2 + $hbt_gap}]
    foreach name {C.in C.out E.in E.out} space [list $hbt_space $hbt_group_space $hbt_space $hbt_ring_gap] {
        set track [dict get $widths [string index $name 0]]
        dict set tracks $name [list $level [expr {$level + $track}]]
        set level [expr {$level + $track + $space}]
    }
    set top $level
    set level [expr {$dy1 - $hbt_gap}]
    foreach name {B.in B.out} space [list $hbt_space $hbt_ring_gap] {
        set track [dict get $widths B]
        dict set tracks $name [list [expr {$level - $track}] $level]
        set level [expr {$level - $track - $space}]
    }
    set bottom $level
    set inner [list [expr {$dx1 - $hbt_gap}] $bottom [expr {($count - 1) * $pitch + $dx2 + $hbt_gap}] $top]

    # Keep the whole pair inside the range that the ring accepts
    dz::require_ring_fit dz::hbt_pair $inner $x $y $width

    # Shift everything so the outer ring corner lands on x y
    lassign [dz::ring_shift $inner $x $y $width] shift_x shift_y
    set inner [dz::grid_box [dz::shift_box $inner $shift_x $shift_y]]
    lassign $inner ix1 iy1 ix2 iy2

    # The buses span the active units and cross over between the middle two,
    # so that A and B each take the inner track on one half and the outer on the other
    set stretch [lindex [dict get $geometry emitters] end]
    set middle [expr {$dummies + [string length $pattern] / 2 - 1}]
    set x0 [dz::on_grid [expr {$middle * $pitch + ($stretch + $pitch) / 2.0 + $shift_x}]]
    set bus_x1 [expr {$dummies * $pitch + $base_left + $shift_x}]
    set bus_x2 [expr {($dummies + [string length $pattern] - 1) * $pitch + $base_right + $shift_x}]
    set layers {C {metal1 via1 metal2 via2 metal3} B {metal1 via1 metal2 via2 metal3} E {metal3 via3 metal4 via4 metal5}}

    # Port nets of the plan's nets, and the units of each device that share its current
    set nets [dict create CA $c1 BA $b1 EA $e1 CB $c2 BB $b2 EB $e2]
    set shares [expr {[string length $pattern] / 2}]
    set shapes {}
    set wiring {}
    foreach terminal {C B E} {
        set track_layer [lindex [dict get $layers $terminal] 2]
        set in [dict get $tracks $terminal.in]
        set out [dict get $tracks $terminal.out]
        set in [dz::grid_box [list 0 [expr {[lindex $in 0] + $shift_y}] 0 [expr {[lindex $in 1] + $shift_y}]]]
        set out [dz::grid_box [list 0 [expr {[lindex $out 0] + $shift_y}] 0 [expr {[lindex $out 1] + $shift_y}]]]
        set cross [dz::hbt_crossover $x0 $in $out [dict get $layers $terminal]]
        set stop [dict get $cross stop]
        set start [dict get $cross start]

        # A: inner on the left, outer on the right; B: the reverse
        foreach letter {A B} role {first second} left_track [list $in $out] right_track [list $out $in] {
            lassign $left_track - l1 - l2
            lassign $right_track - r1 - r2
            set left_piece [dz::grid_box [list $bus_x1 $l1 $stop $l2]]
            set right_piece [dz::grid_box [list $start $r1 $bus_x2 $r2]]
            set crossing [dict get $cross $role]
            set net [dict get $nets $terminal$letter]
            dict set wiring $terminal$letter [dict create layer $track_layer width [dict get $widths $terminal] \
                pieces [list $left_piece $right_piece] joins [dict get $crossing joins] \
                cross [dict get $crossing path] taps {}]
            lappend shapes [list $track_layer {*}$left_piece $net 1 x] [list $track_layer {*}$right_piece $net 1 x]
            foreach shape [dict get $crossing shapes] {
                lassign $shape layer x1 y1 x2 y2 axis
                lappend shapes [list $layer {*}[dz::grid_box [list $x1 $y1 $x2 $y2]] $net 1 $axis]
            }
        }
    }

    # Devices, dummy ties and taps
    set origins {}
    for {set k 0} {$k < $count} {incr k} {
        set unit [string index $units $k]
        set ox [expr {$k * $pitch + $shift_x}]
        set oy $shift_y
        lappend origins [list $ox $oy]

        # Tie a dummy to the ring through every emitter column
        if {$unit eq "D"} {
            foreach emitter [dict get $geometry emitters] {
                lappend shapes [list metal1 [expr {$ox + $emitter - 0.35}] [expr {$iy1 - 0.1}] \
                    [expr {$ox + $emitter + 0.35}] [expr {$iy2 + 0.1}]]
            }
            continue
        }

        # Each unit taps the piece of its own net on its side of the crossover
        set side [expr {$ox < $x0 ? 0 : 1}]
        foreach terminal {C B E} {
            dict set bus $terminal [lindex [dict get $wiring $terminal$unit pieces] $side]
        }

        # Run the collector up and the base down to their tracks on Metal1 plates
        foreach terminal {C B} contact {collector base} {
            set track [dict get $bus $terminal]
            lassign [dz::shift_box [dict get $geometry $contact] $ox $oy] px1 py1 px2 py2
            set plate [list $px1 [expr {min($py1, [lindex $track 1])}] $px2 [expr {max($py2, [lindex $track 3])}]]
            set via [dz::via_box $plate $track]
            set net [dict get $nets $terminal$unit]
            lappend shapes [list metal1 {*}$plate $net $shares y] [list via1 {*}$via $net $shares -]
            dz::hbt_add_tap wiring $terminal$unit $side [expr {($px1 + $px2) / 2.0}] [list \
                [list wire metal1 [dz::hbt_between $py1 $py2 $track] [expr {$px2 - $px1}]] \
                [list via via1 {*}$via]]
        }

        # Take the emitters up from the PCell's Metal2 plate through one via array and one strap
        # centred on the plate, since single cuts would add about 9 ohm each
        set emitter_bus [dict get $bus E]
        set emitter_plate [dz::shift_box [dict get $geometry emitter_plate] $ox $oy]
        lassign $emitter_plate ex1 ey1 ex2 ey2
        set middle_x [expr {($ex1 + $ex2) / 2.0}]
        set strap [dz::grid_box [list [expr {$middle_x - $e_strap / 2.0}] $ey1 \
            [expr {$middle_x + $e_strap / 2.0}] [lindex $emitter_bus 3]]]
        set landing [dz::via_box $emitter_plate $strap]
        set via [dz::via_box $strap $emitter_bus]
        set net [dict get $nets E$unit]
        lappend shapes [list metal3 {*}$strap $net $shares y] [list via2 {*}$landing $net $shares -] \
            [list via3 {*}$via $net $shares -]
        dz::hbt_add_tap wiring E$unit $side $middle_x [list \
            [list via via2 {*}$landing] \
            [list wire metal3 [dz::hbt_between $ey1 $ey2 $emitter_bus] $e_strap] \
            [list via via3 {*}$via]]
    }

    # Ports in the order of the netlist, each labelled on the left piece of its bus
    set labels {}
    foreach {key net} {c1 CA b1 BA e1 EA c2 CB b2 BB e2 EB} {
        lappend labels [list [dict get $options $key] [dict get $wiring $net layer] [lindex [dict get $wiring $net pieces] 0]]
    }
    return [dict create units $units inner $inner x0 $x0 origins $origins \
        shapes $shapes labels $labels wiring $wiring]
}

# Draw two npn13G2 devices A and B as a common centroid row inside a guard ring
proc dz::hbt_pair {args} {
    variable hbt_pair_defaults
    set options [dz::options dz::hbt_pair $hbt_pair_defaults $args]
    dz::hbt_pair_check $options
    set plan [dz::hbt_pair_plan $options]

    set cell [dz::read_npn13g2 [dict get $options devices] [dict get $options nx]]
    foreach origin [dict get $plan origins] {
        lassign $origin ox oy
        getcell $cell child 0 0 parent [dz::um $ox] [dz::um $oy]
    }

    # Paint the shapes, recording those of DC branches with their nets
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2 net divisor axis
        if {[llength $shape] == 8} {
            dz::conduct $layer [list $x1 $y1 $x2 $y2] $net $divisor $axis
        } else {
            dz::paint_box $layer $x1 $y1 $x2 $y2
        }
    }

    # Label the buses
    set ports {}
    foreach label [dict get $plan labels] {
        lassign $label net layer box
        dz::label_port $net $layer {*}$box
        dict set ports $net $box
    }

    # Close the ring around the row and the buses
    set result [dz::close_ring [dict get $plan inner] [dict get $options width] [dict get $options vss] $ports]
    return [dict merge $result [dict create units [dict get $plan units]]]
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
    variable hbt_track_range
    variable hbt_strap_least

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

    # Draw the tracks over their range and the strap up to the width of the emitter plate
    set nx [dz::random_integer 1 10]
    return [dict create \
        nx $nx \
        pattern $pattern \
        dummies [dz::random_integer 0 2] \
        width [dz::random_step 0.36 5.0] \
        c_track [dz::random_step {*}$hbt_track_range] \
        b_track [dz::random_step {*}$hbt_track_range] \
        e_track [dz::random_step {*}$hbt_track_range] \
        e_strap [dz::random_step $hbt_strap_least [dz::hbt_plate_width $nx]] \
        x [dz::random_step -50 50] \
        y [dz::random_step -50 50]]
}
