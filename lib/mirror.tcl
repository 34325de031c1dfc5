# Current mirror

namespace eval dz {
    variable mirror_defaults [dict create \
        width 2.0 length 0.5 fingers 2 ratio 4 pattern APAPRPAPA \
        replica 1 dummies 1 ring 0.6 x 0 y 0 \
        g G ref REF out OUT rep REP vss VSS]

    # Routing tracks: width, space between tracks, gap between units and clearance to the ring.
    # Output tracks keep a wider space, since their coupling adds to the tail's drain capacitance.
    variable mirror_track 0.5
    variable mirror_space 0.3
    variable mirror_output_space 1.2
    variable mirror_gap 0.3
    variable mirror_clearance 0.5
    variable mirror_outputs {A B C D}
}

# Outline of one sg13_lv_nmos unit from Magic's generator (conn_gates 1, topc 1,
# botc 0), lower left corner at the origin. The numbers were read from cells that
# the kit's generator drew, and dz::mirror stops if a generated cell has another size.
proc dz::nmos_geometry {width length fingers} {
    set pitch [expr {$length + 0.38}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {0.15 + $k * $pitch}]
    }
    set right [expr {0.3 + $fingers * $pitch}]
    return [dict create \
        bbox [list 0 0 $right [expr {$width + 0.55}]] \
        strips $strips \
        contacts [list 0.25 [expr {$width + 0.11}]] \
        gate [list 0.15 [expr {$width + 0.32}] [expr {$right - 0.15}] [expr {$width + 0.48}]]]
}

# Stop unless the generator's first two strips and its gate line sit where the outline says.
# Magic names them D and S for one finger, D0 and S1 for more.
proc dz::require_unit_labels {labels expected} {
    lassign $expected strip0 - strip1 gate_y
    set found {}
    foreach {names axis want} [list {D D0} x $strip0 {S S1} x $strip1 G y $gate_y] {
        set name [lsearch -inline -exact [dict keys $labels] [lindex $names 0]]
        if {$name eq ""} {
            set name [lsearch -inline -exact [dict keys $labels] [lindex $names end]]
        }
        if {$name eq ""} {
            error "dz::mirror: the generator's unit has no label [join $names { or }]"
        }
        lassign [dict get $labels $name] x1 y1 x2 y2
        set centre [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
        if {abs($centre - $want) > 0.01} {
            error "dz::mirror: the generator put $name at $axis [format %.3f $centre], where dz::nmos_geometry expects [format %.3f $want]"
        }
    }
}

# Output letters of a pattern, in order
proc dz::mirror_letters {pattern} {
    variable mirror_outputs
    set letters {}
    foreach letter $mirror_outputs {
        if {[string first $letter $pattern] >= 0} {
            lappend letters $letter
        }
    }
    return $letters
}

# Refuse a pattern whose counts miss the ratio or whose devices do not share one centroid
proc dz::require_mirror_pattern {procname pattern ratio replica} {
    variable mirror_outputs
    if {![regexp {^[RPA-D]+$} $pattern]} {
        error "$procname: pattern is '$pattern', which is not a string of R, P and A to D"
    }
    set length [string length $pattern]
    if {$length < 3 || $length > 48} {
        error "$procname: pattern '$pattern' has $length units, outside the allowed range 3 to 48"
    }

    # Count units and sum their positions
    foreach letter [concat R P $mirror_outputs] {
        set count($letter) 0
        set sum($letter) 0
    }
    for {set i 0} {$i < $length} {incr i} {
        set letter [string index $pattern $i]
        incr count($letter)
        incr sum($letter) $i
    }

    if {$count(R) == 0} {
        error "$procname: pattern '$pattern' has no reference unit R"
    }
    if {$count(A) == 0} {
        error "$procname: pattern '$pattern' has no output unit A"
    }
    set previous A
    foreach letter [lrange $mirror_outputs 1 end] {
        if {$count($letter) > 0 && $count($previous) == 0} {
            error "$procname: pattern '$pattern' has output $letter without output $previous"
        }
        set previous $letter
    }

    # Every output, and the replica if any, carries ratio times the reference units
    set needed [expr {$ratio * $count(R)}]
    foreach letter [dz::mirror_letters $pattern] {
        if {$count($letter) != $needed} {
            error "$procname: pattern '$pattern' has $count($letter) $letter and $count(R) R units, ratio $ratio needs $needed $letter units"
        }
    }
    if {$replica && $count(P) != $needed} {
        error "$procname: pattern '$pattern' has $count(P) P and $count(R) R units, replica 1 with ratio $ratio needs $needed P units"
    }
    if {!$replica && $count(P) > 0} {
        error "$procname: pattern '$pattern' has replica units P, but replica is 0"
    }

    # Each device's centroid must lie at the middle of the row
    foreach letter [concat R P $mirror_outputs] {
        if {$count($letter) > 0 && 2 * $sum($letter) != $count($letter) * ($length - 1)} {
            error "$procname: pattern '$pattern' is not common-centroid: the units of $letter are centred at [format %g [expr {double($sum($letter)) / $count($letter)}]], the row at [format %g [expr {($length - 1) / 2.0}]]"
        }
    }
}

# Check every parameter of the mirror before anything is drawn
proc dz::mirror_check {options} {
    set procname dz::mirror
    dict with options {}
    dz::require_range $procname width $width 0.5 10.0
    dz::require_grid $procname width $width
    dz::require_range $procname length $length 0.13 5.0
    dz::require_grid $procname length $length
    dz::require_integer $procname fingers $fingers 1 8
    dz::require_integer $procname ratio $ratio 1 8
    dz::require_integer $procname replica $replica 0 1
    dz::require_integer $procname dummies $dummies 0 2
    dz::require_range $procname ring $ring 0.36 5.0
    dz::require_range $procname x $x -1000 1000
    dz::require_range $procname y $y -1000 1000
    dz::require_mirror_pattern $procname $pattern $ratio $replica

    # One output net for each output letter
    set letters [dz::mirror_letters $pattern]
    if {[llength $out] != [llength $letters]} {
        error "$procname: out names [llength $out] nets ([join $out {, }]), the pattern has [llength $letters] outputs ([join $letters {, }])"
    }

    # Nets must be plain and distinct, as SPICE ignores case
    set nets [list g $g ref $ref]
    foreach net $out letter $letters {
        lappend nets "out $letter" $net
    }
    if {$replica} {
        lappend nets rep $rep
    }
    lappend nets vss $vss
    set seen {}
    foreach {key net} $nets {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$procname: $key is '$net', which is not a plain net name (a letter, then letters, digits or underscores)"
        }
        if {[dict exists $seen [string toupper $net]]} {
            error "$procname: $key is '$net', which is already the net of [dict get $seen [string toupper $net]]"
        }
        dict set seen [string toupper $net] $key
    }
}

# Net of each device letter
proc dz::mirror_nets {options} {
    dict with options {}
    set nets [dict create R $ref P $rep X $vss]
    foreach letter [dz::mirror_letters $pattern] net $out {
        dict set nets $letter $net
    }
    return $nets
}

# SPICE text of the mirror as the xschem schematic writes it, dummies included
proc dz::mirror_netlist {name options} {
    variable mirror_defaults
    set options [dz::options dz::mirror_netlist $mirror_defaults $options]
    dz::mirror_check $options
    dict with options {}
    set nets [dz::mirror_nets $options]
    set letters [dz::mirror_letters $pattern]

    set ports [list $g $ref {*}$out]
    if {$replica} {
        lappend ports $rep
    }
    lappend ports $vss
    set lines [list ".subckt $name [join $ports]"]

    set size "w=[format %g [expr {$width * $fingers}]]u l=[format %g $length]u ng=$fingers"
    set order [concat R $letters]
    if {$replica} {
        lappend order P
    }
    foreach letter $order {
        set count [regexp -all $letter $pattern]
        lappend lines "XM$letter [dict get $nets $letter] $g $vss $vss sg13_lv_nmos $size m=$count"
    }
    if {$dummies > 0} {
        lappend lines "XMDUM $vss $vss $vss $vss sg13_lv_nmos $size m=[expr {2 * $dummies}]"
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# Common-centroid pattern for a ratio, as a palindrome of reference, outputs and replica
proc dz::mirror_pattern {ratio outputs replica references} {
    variable mirror_outputs
    set letters [lrange $mirror_outputs 0 [expr {$outputs - 1}]]
    if {$replica} {
        lappend letters P
    }

    # Put half of every device's units in a shuffled half row
    set half {}
    foreach letter $letters {
        append half [string repeat $letter [expr {$ratio * $references / 2}]]
    }
    append half [string repeat R [expr {$references / 2}]]
    set units [split $half {}]
    for {set i [llength $units]} {$i > 1} {incr i -1} {
        set j [dz::random_integer 0 [expr {$i - 1}]]
        set swap [lindex $units $j]
        lset units $j [lindex $units [expr {$i - 1}]]
        lset units [expr {$i - 1}] $swap
    }
    set half [join $units {}]

    # Put the odd unit, at most one device's, in the middle
    set middle {}
    if {$references % 2} {
        set middle R
    }
    return "$half$middle[string reverse $half]"
}

# Draw a random valid parameter set over the allowed ranges, for the sweep
proc dz::mirror_random {} {
    set ratio [dz::random_integer 1 8]
    set replica [dz::random_integer 0 1]

    # An odd count of reference units needs an even ratio, so that only R sits in the middle
    set references [dz::random_integer 1 2]
    if {$ratio % 2} {
        set references 2
    }

    # Take as many outputs as the row of 48 units holds, up to four
    set most [expr {min(4, (48 / $references - 1) / $ratio - $replica)}]
    set outputs [dz::random_integer 1 $most]

    set out {}
    foreach letter [lrange {A B C D} 0 [expr {$outputs - 1}]] {
        lappend out OUT$letter
    }
    set options [dict create \
        width [dz::random_step 0.5 10.0] \
        length [dz::random_step 0.13 5.0] \
        fingers [dz::random_integer 1 8] \
        ratio $ratio \
        pattern [dz::mirror_pattern $ratio $outputs $replica $references] \
        replica $replica \
        dummies [dz::random_integer 0 2] \
        ring [dz::random_step 0.36 5.0] \
        x 0 y 0 \
        g G ref REF out $out rep REP vss VSS]

    # Place the corner so that even a row near 1 mm long stays inside the allowed range
    lassign [dict get [dz::mirror_plan $options] inner] x1 y1 x2 y2
    set ring [dict get $options ring]
    set room_x [expr {floor(1000 - ($x2 - $x1) - 2 * $ring - 0.01)}]
    set room_y [expr {floor(1000 - ($y2 - $y1) - 2 * $ring - 0.01)}]
    foreach axis {x y} room [list $room_x $room_y] {
        set high [expr {min(20, $room)}]
        dict set options $axis [dz::random_step [expr {min(-20, $high)}] $high]
    }
    return $options
}

# Lay out the row, straps and tracks in cell coordinates, before the shift to x y
proc dz::mirror_plan {options} {
    variable mirror_track
    variable mirror_space
    variable mirror_output_space
    variable mirror_gap
    variable mirror_clearance
    dict with options {}

    set units [string cat [string repeat X $dummies] $pattern [string repeat X $dummies]]
    set count [string length $units]
    set geometry [dz::nmos_geometry $width $length $fingers]
    lassign [dict get $geometry bbox] - - unit_width unit_height
    set pitch [expr {$unit_width + $mirror_gap}]
    set first $dummies
    set last [expr {$count - $dummies - 1}]

    # Stack the tracks above the row: outputs nearest, then replica, reference and gate
    set order [dz::mirror_letters $pattern]
    if {$replica} {
        lappend order P
    }
    lappend order R G
    set span_x1 [expr {$first * $pitch}]
    set span_x2 [expr {$last * $pitch + $unit_width}]
    set level [expr {$unit_height + 0.4}]
    set tracks {}
    foreach letter $order {
        dict set tracks $letter [list $span_x1 $level $span_x2 [expr {$level + $mirror_track}]]
        set space [expr {$letter in {P R G} ? $mirror_space : $mirror_output_space}]
        set level [expr {$level + $mirror_track + $space}]
    }
    set top [expr {$level - $mirror_space + 0.4}]
    set inner [list [expr {-$mirror_clearance}] [expr {-$mirror_clearance}] \
        [expr {($count - 1) * $pitch + $unit_width + $mirror_clearance}] $top]

    # Join the gate lines of the active units in one bus
    lassign [dict get $geometry gate] gx1 gy1 gx2 gy2
    set gate_bus [list [expr {$span_x1 + $gx1}] $gy1 [expr {$last * $pitch + $gx2}] [expr {$gy2 + 0.24}]]

    # Take the gate up on a source strip, which carries no metal2, of a unit near the middle
    set middle [expr {$first + max(1, ($last - $first + 1) / 2)}]
    set gate_strap_x [expr {$middle * $pitch + [lindex [dict get $geometry strips] 0]}]

    return [dict create units $units pitch $pitch geometry $geometry tracks $tracks \
        inner $inner gate_bus $gate_bus gate_strap_x $gate_strap_x]
}

# Draw sg13_lv_nmos units interdigitated to a ratio inside a guard ring
proc dz::mirror {args} {
    variable mirror_defaults
    set options [dz::options dz::mirror $mirror_defaults $args]
    dz::mirror_check $options
    set plan [dz::mirror_plan $options]
    dict with options {}
    set nets [dz::mirror_nets $options]
    dict with plan {}

    # Keep the whole mirror inside the range that the ring accepts
    dz::require_ring_fit dz::mirror $inner $x $y $ring

    # Shift everything so the outer ring corner lands on x y
    lassign [dz::ring_shift $inner $x $y $ring] shift_x shift_y
    set inner [dz::grid_box [dz::shift_box $inner $shift_x $shift_y]]
    lassign $inner ix1 iy1 ix2 iy2

    # Make the unit once, and stop if the generator drew another outline
    set device [dz::place_device sg13g2::sg13_lv_nmos $shift_x $shift_y \
        [list w $width l $length nf $fingers conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]]
    set expected [dz::grid_box [dz::shift_box [dict get $geometry bbox] $shift_x $shift_y]]
    if {[dz::grid_box [dict get $device bbox]] ne $expected} {
        error "dz::mirror: the generator drew a unit of [dz::grid_box [dict get $device bbox]], where dz::nmos_geometry expects $expected"
    }
    dz::require_unit_labels [dict get $device labels] [dz::shift_box \
        [list [lindex [dict get $geometry strips] 0] 0 [lindex [dict get $geometry strips] 1] \
        [expr {([lindex [dict get $geometry gate] 1] + [lindex [dict get $geometry gate] 3]) / 2.0}]] \
        $shift_x $shift_y]
    set cell [dict get $device cell]

    lassign [dict get $geometry contacts] cy1 cy2
    lassign [dict get $geometry gate] - - - gate_top
    set strips [dict get $geometry strips]
    for {set k 0} {$k < [string length $units]} {incr k} {
        set unit [string index $units $k]
        set ox [expr {$k * $pitch + $shift_x}]
        set oy $shift_y
        if {$k > 0} {
            dz::set_box $ox $oy $ox $oy
            getcell $cell
        }

        # Tie every strip of a dummy, and its gate line, to the ring
        if {$unit eq "X"} {
            foreach strip $strips {
                dz::paint_box metal1 [expr {$ox + $strip - 0.13}] [expr {$iy1 - 0.1}] \
                    [expr {$ox + $strip + 0.13}] [expr {$oy + $gate_top}]
            }
            continue
        }

        # Run sources down to the ring, drains up to their track
        set track [dict get $tracks $unit]
        for {set s 0} {$s < [llength $strips]} {incr s} {
            set center [expr {$ox + [lindex $strips $s]}]
            if {$s % 2 == 0} {
                dz::paint_box metal1 [expr {$center - 0.13}] [expr {$iy1 - 0.1}] \
                    [expr {$center + 0.13}] [expr {$oy + $cy1 + 0.15}]
                continue
            }
            dz::paint_box via1 [expr {$center - 0.1}] [expr {$oy + $cy1 + 0.06}] \
                [expr {$center + 0.1}] [expr {$oy + $cy2 - 0.06}]
            set strap [list [expr {$center - 0.13}] [expr {$oy + $cy1}] \
                [expr {$center + 0.13}] [expr {[lindex $track 3] + $shift_y}]]
            dz::paint_box metal2 {*}$strap
            set middle_y [expr {([lindex $track 1] + [lindex $track 3]) / 2.0 + $shift_y}]
            dz::paint_box via2 [expr {$center - 0.1}] [expr {$middle_y - 0.1}] \
                [expr {$center + 0.1}] [expr {$middle_y + 0.1}]
        }
    }

    # Paint the gate bus and take it up to its track
    set bus [dz::shift_box $gate_bus $shift_x $shift_y]
    dz::paint_box metal1 {*}$bus
    set track [dz::shift_box [dict get $tracks G] $shift_x $shift_y]
    set center [expr {$gate_strap_x + $shift_x}]
    set bus_middle [expr {([lindex $bus 1] + [lindex $bus 3]) / 2.0}]
    set track_middle [expr {([lindex $track 1] + [lindex $track 3]) / 2.0}]
    dz::paint_box via1 [expr {$center - 0.1}] [expr {$bus_middle - 0.1}] \
        [expr {$center + 0.1}] [expr {$bus_middle + 0.1}]
    dz::paint_box metal2 [expr {$center - 0.13}] [lindex $bus 1] [expr {$center + 0.13}] [lindex $track 3]
    dz::paint_box via2 [expr {$center - 0.1}] [expr {$track_middle - 0.1}] \
        [expr {$center + 0.1}] [expr {$track_middle + 0.1}]

    # Paint and label the tracks
    set ports {}
    dict set nets G $g
    dict for {letter box} $tracks {
        set box [dz::grid_box [dz::shift_box $box $shift_x $shift_y]]
        set net [dict get $nets $letter]
        dz::paint_box metal3 {*}$box
        dz::label_port $net metal3 {*}$box
        dict set ports $net $box
    }

    # Close the ring around the row and the tracks
    set result [dz::close_ring $inner $ring $vss $ports]
    return [dict merge $result [dict create units $units]]
}
