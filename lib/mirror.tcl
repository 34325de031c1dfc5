# Current mirror

namespace eval dz {
    variable mirror_defaults [dict create \
        width 2.0 length 0.5 fingers 2 ratio 4 pattern APAPRPAPA \
        replica 1 dummies 1 ring 0.6 x 0 y 0 \
        output_track 0.5 reference_track 0.5 replica_track 0.5 source_track 1.0 \
        drain_cuts 1 source_cuts 1 \
        g G ref REF out OUT rep REP vss VSS]

    # Gate track width, space between tracks, gap between units and clearance to the ring.
    # Output tracks keep a wider space, since their coupling adds to the tail's drain capacitance.
    variable mirror_gate_track 0.5
    variable mirror_space 0.3
    variable mirror_output_space 1.2
    variable mirror_gap 0.3
    variable mirror_clearance 0.5

    # Room left of the row for the one via that joins the source bus to the ring
    variable mirror_joint 0.3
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

# Height of a column of via cuts for Magic's GDS output (0.19 um cuts, 0.22 um apart, 5 nm
# border), with 0.05 um to spare so that a box snapped to the 5 nm grid keeps every cut
proc dz::cut_column {cuts} {
    expr {0.41 * $cuts - 0.16}
}

# Cuts that Magic writes in a column of this height
proc dz::column_cuts {height} {
    expr {max(0, int(floor(($height - 0.01 + 0.22) / 0.41 + 1e-9)))}
}

# Least track or bus width that holds a column of cuts with 0.06 um of metal above and below
proc dz::cut_track {cuts} {
    expr {[dz::cut_column $cuts] + 0.12}
}

# Cuts that a track of this width holds
proc dz::track_cuts {width} {
    expr {int(floor(($width + 0.04) / 0.41 + 1e-9))}
}

# Via1 cuts in a drain strip, which spans the contacts of a finger
proc dz::drain_strip_cuts {width} {
    dz::column_cuts [expr {$width - 0.26}]
}

# Refuse a pattern whose counts miss the ratio or whose devices do not share one centroid.
# Without R the pattern is an array of outputs whose reference sits in another cell.
proc dz::require_mirror_pattern {procname pattern ratio replica} {
    variable mirror_outputs
    if {![regexp {^[RPXA-D]+$} $pattern]} {
        error "$procname: pattern is '$pattern', which is not a string of R, P, X and A to D"
    }
    set length [string length $pattern]
    if {$length < 3 || $length > 48} {
        error "$procname: pattern '$pattern' has $length units, outside the allowed range 3 to 48"
    }

    # Count units and sum their positions
    foreach letter [concat R P X $mirror_outputs] {
        set count($letter) 0
        set sum($letter) 0
    }
    for {set i 0} {$i < $length} {incr i} {
        set letter [string index $pattern $i]
        incr count($letter)
        incr sum($letter) $i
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

    if {$count(R) > 0} {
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
    } elseif {$count(P) > 0} {
        error "$procname: pattern '$pattern' has replica units P but no reference unit R, and an array of outputs without its reference takes no replica"
    } elseif {$replica} {
        error "$procname: pattern '$pattern' has no reference unit R, so it is an array of outputs without its reference, and replica must be 0"
    }

    # Each device's centroid must lie at the middle of the row. In an array without R,
    # a single-unit output may instead sit at the mirror image of another one.
    set middle [expr {($length - 1) / 2.0}]
    foreach letter [concat R P $mirror_outputs] {
        if {$count($letter) == 0 || 2 * $sum($letter) == $count($letter) * ($length - 1)} {
            continue
        }
        if {$count($letter) == 1 && $count(R) == 0} {
            set image [expr {$length - 1 - $sum($letter)}]
            set partner [string index $pattern $image]
            if {$partner in $mirror_outputs && $count($partner) == 1} {
                continue
            }
            error "$procname: pattern '$pattern' is not common-centroid: output $letter has its one unit at $sum($letter), off the row's middle at [format %g $middle], and no other single-unit output sits at its mirror image $image; a single-unit output must sit in the middle or opposite another one"
        }
        set message "$procname: pattern '$pattern' is not common-centroid: the units of $letter are centred at [format %g [expr {double($sum($letter)) / $count($letter)}]], the row at [format %g $middle]"
        if {$count($letter) % 2 && $length % 2 == 0} {
            append message "; an odd count of units can only be centred in a row of odd length, with a dummy X or another device in the middle"
        }
        error $message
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
    dz::require_integer $procname ratio $ratio 1 16
    dz::require_integer $procname replica $replica 0 1
    dz::require_integer $procname dummies $dummies 0 2
    dz::require_range $procname ring $ring 0.36 5.0
    dz::require_range $procname x $x -1000 1000
    dz::require_range $procname y $y -1000 1000
    foreach name {output_track reference_track replica_track source_track} {
        dz::require_range $procname $name [dict get $options $name] 0.5 10.0
        dz::require_grid $procname $name [dict get $options $name]
    }
    dz::require_integer $procname drain_cuts $drain_cuts 1 8
    dz::require_integer $procname source_cuts $source_cuts 1 8
    dz::require_mirror_pattern $procname $pattern $ratio $replica
    set reference [expr {[string first R $pattern] >= 0}]

    # Each drain strip takes its cuts in the finger's contacts and in its track
    set strip_cuts [dz::drain_strip_cuts $width]
    if {$strip_cuts < $drain_cuts} {
        error "$procname: width $width holds $strip_cuts via1 cuts in a drain strip, drain_cuts $drain_cuts needs a finger of at least [format %.2f [expr {0.41 * $drain_cuts + 0.05}]] um"
    }
    set tracks [list output_track via2 drain_cuts $drain_cuts]
    if {$replica} {
        lappend tracks replica_track via2 drain_cuts $drain_cuts
    }
    if {$reference} {
        lappend tracks reference_track via2 drain_cuts $drain_cuts
    }
    lappend tracks source_track via1 source_cuts $source_cuts
    foreach {name layer cuts_name cuts} $tracks {
        set track_width [dict get $options $name]
        if {$track_width < [dz::cut_track $cuts] - 1e-9} {
            error "$procname: $name $track_width holds [dz::track_cuts $track_width] $layer cuts of a strip, $cuts_name $cuts needs at least [format %.2f [dz::cut_track $cuts]] um"
        }
    }

    # One output net for each output letter
    set letters [dz::mirror_letters $pattern]
    if {[llength $out] != [llength $letters]} {
        error "$procname: out names [llength $out] nets ([join $out {, }]), the pattern has [llength $letters] outputs ([join $letters {, }])"
    }

    # Nets must be plain and distinct, as SPICE ignores case
    set nets [list g $g]
    if {$reference} {
        lappend nets ref $ref
    }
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
    set nets [dict create P $rep X $vss]
    if {[string first R $pattern] >= 0} {
        dict set nets R $ref
    }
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
    set reference [expr {[string first R $pattern] >= 0}]

    set order {}
    if {$reference} {
        lappend order R
    }
    lappend order {*}$letters
    if {$replica} {
        lappend order P
    }
    set ports [list $g]
    foreach letter $order {
        lappend ports [dict get $nets $letter]
    }
    lappend ports $vss
    set lines [list ".subckt $name [join $ports]"]

    set size "w=[format %g [expr {$width * $fingers}]]u l=[format %g $length]u ng=$fingers"
    foreach letter $order {
        set count [regexp -all $letter $pattern]
        lappend lines "XM$letter [dict get $nets $letter] $g $vss $vss sg13_lv_nmos $size m=$count"
    }
    set spare [expr {2 * $dummies + [regexp -all X $pattern]}]
    if {$spare > 0} {
        lappend lines "XMDUM $vss $vss $vss $vss sg13_lv_nmos $size m=$spare"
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
    set half [join [dz::shuffle [split $half {}]] {}]

    # Put the odd unit, at most one device's, in the middle
    set middle {}
    if {$references % 2} {
        set middle R
    }
    return "$half$middle[string reverse $half]"
}

# Random order of a list
proc dz::shuffle {items} {
    for {set i [llength $items]} {$i > 1} {incr i -1} {
        set j [dz::random_integer 0 [expr {$i - 1}]]
        set swap [lindex $items $j]
        lset items $j [lindex $items [expr {$i - 1}]]
        lset items [expr {$i - 1}] $swap
    }
    return $items
}

# Distances a b a+b for each triple, all different and within 1 to most, or nothing
proc dz::mirror_triples {triples most {used {}}} {
    if {$triples == 0} {
        return [list {}]
    }
    for {set a 1} {$a <= $most} {incr a} {
        for {set b [expr {$a + 1}]} {$a + $b <= $most} {incr b} {
            set c [expr {$a + $b}]
            if {$a in $used || $b in $used || $c in $used} {
                continue
            }
            set rest [dz::mirror_triples [expr {$triples - 1}] $most [concat $used $a $b $c]]
            if {[llength $rest]} {
                return [list [concat [list [list $a $b $c]] [lindex $rest 0]]]
            }
        }
    }
    return {}
}

# Common-centroid array of outputs without a reference, for a unit count of each output.
# Even counts take mirrored pairs. An odd count takes the middle, or else a triple a, b
# and -(a + b) whose mirror image another odd count (or dummies X) takes, since the
# middle holds one unit. Single-unit outputs pair up as mirror images.
proc dz::mirror_array {counts} {
    variable mirror_outputs
    set letters [lrange $mirror_outputs 0 [expr {[llength $counts] - 1}]]
    set singles {}
    set odd {}
    foreach letter $letters count $counts {
        set left($letter) $count
        if {$count == 1} {
            lappend singles $letter
        } elseif {$count % 2} {
            lappend odd $letter
        }
    }
    set singles [dz::shuffle $singles]
    set odd [dz::shuffle $odd]

    # Give the middle to a single unit, an odd count or a dummy
    set middle {}
    if {[llength $singles] % 2} {
        set middle [lindex $singles 0]
        set singles [lrange $singles 1 end]
        incr left($middle) -1
    } elseif {[llength $odd] % 2} {
        set middle [lindex $odd 0]
        set odd [lrange $odd 1 end]
        incr left($middle) -1
    }
    if {[llength $odd] % 2} {
        lappend odd X
        set left(X) 3
    }
    if {[llength $odd] && $middle eq ""} {
        set middle X
    }

    # Collect mirrored pairs, each a letter for either side of the middle
    set pairs {}
    foreach {first second} $singles {
        lappend pairs [list $first $second]
        set left($first) 0
        set left($second) 0
    }
    foreach letter $odd {
        incr left($letter) -3
    }
    foreach letter [concat $letters X] {
        if {![info exists left($letter)]} {
            continue
        }
        for {set k 0} {$k < $left($letter) / 2} {incr k} {
            lappend pairs [list $letter $letter]
        }
    }

    # Find distances for the triples, padding the row with dummy pairs until they fit
    set triples [expr {[llength $odd] / 2}]
    set most [expr {[llength $pairs] + 3 * $triples}]
    while {[llength [set found [dz::mirror_triples $triples $most]]] == 0} {
        lappend pairs {X X}
        incr most
    }
    set found [lindex $found 0]
    while {2 * $most + ($middle ne "") < 3} {
        lappend pairs {X X}
        incr most
    }

    # Place the triples, then the shuffled pairs on the distances left
    set offset [expr {$middle ne "" ? 0 : 1}]
    set size [expr {2 * $most + ($middle ne "")}]
    set row [lrepeat $size {}]
    set centre [expr {$most - $offset}]
    if {$middle ne ""} {
        lset row $centre $middle
    }
    set used {}
    foreach triple $found {first second} $odd {
        lassign $triple a b c
        foreach distance [list $a $b] {
            lset row [expr {$centre + $distance}] $first
            lset row [expr {$centre - $distance}] $second
        }
        lset row [expr {$centre - $c}] $first
        lset row [expr {$centre + $c}] $second
        lappend used $a $b $c
    }
    set pairs [dz::shuffle $pairs]
    for {set distance 1} {$distance <= $most} {incr distance} {
        if {$distance in $used} {
            continue
        }
        set pairs [lassign $pairs pair]
        lassign $pair first second
        if {[dz::random_integer 0 1]} {
            lassign [list $second $first] first second
        }
        lset row [expr {$centre - $distance + $offset}] $first
        lset row [expr {$centre + $distance}] $second
    }
    return [join $row {}]
}

# Draw a random valid parameter set over the allowed ranges, for the sweep
proc dz::mirror_random {} {
    # Draw again until the ring fits inside the range of x and y
    while 1 {
        set options [dz::mirror_random_set]
        lassign [dict get [dz::mirror_frame $options] inner] x1 y1 x2 y2
        set ring [dict get $options ring]
        set room_x [expr {floor(1000 - ($x2 - $x1) - 2 * $ring - 0.01)}]
        set room_y [expr {floor(1000 - ($y2 - $y1) - 2 * $ring - 0.01)}]
        if {$room_x >= -990 && $room_y >= -990} {
            break
        }
    }

    # Place the corner so that even a row near 1 mm long stays inside the allowed range
    foreach axis {x y} room [list $room_x $room_y] {
        set high [expr {min(20, $room)}]
        dict set options $axis [dz::random_step [expr {min(-20, $high)}] $high]
    }
    return $options
}

# One random set, a mirror with its reference or an array of outputs without one
proc dz::mirror_random_set {} {
    variable mirror_outputs
    set width [dz::random_step 0.5 10.0]
    set drain_cuts [dz::random_integer 1 [expr {min(8, [dz::drain_strip_cuts $width])}]]
    set source_cuts [dz::random_integer 1 8]
    set options [dict create \
        width $width \
        length [dz::random_step 0.13 5.0] \
        fingers [dz::random_integer 1 8] \
        dummies [dz::random_integer 0 2] \
        ring [dz::random_step 0.36 5.0] \
        drain_cuts $drain_cuts \
        source_cuts $source_cuts \
        x 0 y 0 \
        g G ref REF rep REP vss VSS]

    # Take every track from the width that its cuts need up to 10 um
    set least [expr {max(0.5, ceil([dz::cut_track $drain_cuts] * 100 - 1e-6) / 100.0)}]
    foreach name {output_track reference_track replica_track} {
        dict set options $name [dz::random_step $least 10.0]
    }
    set least [expr {max(0.5, ceil([dz::cut_track $source_cuts] * 100 - 1e-6) / 100.0)}]
    dict set options source_track [dz::random_step $least 10.0]

    if {[dz::random_integer 0 1]} {
        set ratio [dz::random_integer 1 16]
        set replica [dz::random_integer 0 1]

        # An odd count of reference units needs an even ratio, so that only R sits in the middle
        set references [dz::random_integer 1 2]
        if {$ratio % 2} {
            set references 2
        }

        # Take as many outputs as the row of 48 units holds, up to four
        set most [expr {(48 / $references - 1) / $ratio}]
        if {$most - $replica < 1} {
            set replica 0
        }
        set outputs [dz::random_integer 1 [expr {min(4, $most - $replica)}]]
        set pattern [dz::mirror_pattern $ratio $outputs $replica $references]
    } else {
        # Draw unit counts until their array fits in the row. The ratio is drawn
        # too, since the check still holds it to its range.
        set ratio [dz::random_integer 1 16]
        set replica 0
        set outputs [dz::random_integer 1 4]
        while 1 {
            set counts {}
            for {set k 0} {$k < $outputs} {incr k} {
                lappend counts [dz::random_integer 1 [expr {40 / $outputs}]]
            }
            set pattern [dz::mirror_array $counts]
            if {[string length $pattern] <= 48} {
                break
            }
        }
    }
    set out {}
    foreach letter [lrange $mirror_outputs 0 [expr {$outputs - 1}]] {
        lappend out OUT$letter
    }
    return [dict merge $options [dict create ratio $ratio replica $replica pattern $pattern out $out]]
}

# Units, tracks, source bus and inner edge of the ring in the row's own coordinates
proc dz::mirror_frame {options} {
    variable mirror_gate_track
    variable mirror_space
    variable mirror_output_space
    variable mirror_gap
    variable mirror_clearance
    variable mirror_joint
    dict with options {}

    set units [string cat [string repeat X $dummies] $pattern [string repeat X $dummies]]
    set count [string length $units]
    set geometry [dz::nmos_geometry $width $length $fingers]
    lassign [dict get $geometry bbox] - - unit_width unit_height
    set pitch [expr {$unit_width + $mirror_gap}]
    set first [lsearch -not -exact [split $units {}] X]
    set last [expr {$count - 1 - [lsearch -not -exact [lreverse [split $units {}]] X]}]

    # Stack the tracks above the row: outputs nearest, then replica, reference and gate
    set order {}
    foreach letter [dz::mirror_letters $pattern] {
        lappend order $letter $output_track
    }
    if {$replica} {
        lappend order P $replica_track
    }
    if {[string first R $pattern] >= 0} {
        lappend order R $reference_track
    }
    lappend order G $mirror_gate_track
    set span_x1 [expr {$first * $pitch}]
    set span_x2 [expr {$last * $pitch + $unit_width}]
    set level [expr {$unit_height + 0.4}]
    set tracks {}
    foreach {letter track_width} $order {
        dict set tracks $letter [list $span_x1 $level $span_x2 [expr {$level + $track_width}]]
        set space [expr {$letter in {P R G} ? $mirror_space : $mirror_output_space}]
        set level [expr {$level + $track_width + $space}]
    }
    set top [expr {$level - $mirror_space + 0.4}]

    # Run the source bus below the row, from the joint at the ring to the last active unit
    set left [expr {-$mirror_clearance - $mirror_joint}]
    set bus_top [expr {-$mirror_gap}]
    set bus_bottom [expr {$bus_top - $source_track}]
    set bus [list [expr {$left + 0.14}] $bus_bottom $span_x2 $bus_top]
    set inner [list $left [expr {$bus_bottom - $mirror_clearance}] \
        [expr {($count - 1) * $pitch + $unit_width + $mirror_clearance}] $top]

    return [dict create units $units count $count geometry $geometry pitch $pitch \
        first $first last $last tracks $tracks bus $bus inner $inner]
}

# Where everything of a mirror goes, without drawing: unit origins, painted shapes,
# conductors of the DC branches with their nets and divisors, and port labels
proc dz::mirror_plan {options} {
    set frame [dz::mirror_frame $options]
    set nets [dz::mirror_nets $options]
    dict with options {}
    dict with frame {}

    # Keep the whole mirror inside the range that the ring accepts
    dz::require_ring_fit dz::mirror $inner $x $y $ring

    # Shift everything so the outer ring corner lands on x y
    lassign [dz::ring_shift $inner $x $y $ring] shift_x shift_y
    set inner [dz::grid_box [dz::shift_box $inner $shift_x $shift_y]]
    lassign $inner ix1 iy1 ix2 iy2
    set bus [dz::grid_box [dz::shift_box $bus $shift_x $shift_y]]
    lassign $bus - bus_y1 - bus_y2
    set bus_middle [expr {($bus_y1 + $bus_y2) / 2.0}]
    dict for {letter box} $tracks {
        dict set tracks $letter [dz::grid_box [dz::shift_box $box $shift_x $shift_y]]
    }

    # The source bus carries the return current of every device
    set conductors [list [list metal2 $bus $vss 1 x]]
    set shapes {}

    # Join the bus to the ring through one cut, so that the ring carries no current
    set joint [list [expr {$ix1 + 0.2}] [expr {$bus_middle - 0.1}] [expr {$ix1 + 0.4}] [expr {$bus_middle + 0.1}]]
    lassign $joint jx1 jy1 jx2 jy2
    lappend shapes [list metal1 [expr {$ix1 - 0.1}] [expr {$jy1 - 0.06}] [expr {$jx2 + 0.06}] [expr {$jy2 + 0.06}]] \
        [list via1 {*}$joint]

    # Count the fingers of each device, which share its current
    foreach letter [split $units {}] {
        if {![info exists fingers_of($letter)]} {
            set fingers_of($letter) 0
        }
        incr fingers_of($letter) $fingers
    }

    lassign [dict get $geometry contacts] cy1 cy2
    lassign [dict get $geometry gate] gx1 gy1 gx2 gy2
    set strips [dict get $geometry strips]
    set drain_column [dz::cut_column $drain_cuts]
    set source_column [dz::cut_column $source_cuts]
    set origins {}
    for {set k 0} {$k < $count} {incr k} {
        set unit [string index $units $k]
        set ox [expr {$k * $pitch + $shift_x}]
        set oy $shift_y
        lappend origins [list $ox $oy]

        # Tie every strip of a dummy, and its gate line, to the ring
        if {$unit eq "X"} {
            foreach strip $strips {
                lappend shapes [list metal1 [expr {$ox + $strip - 0.13}] [expr {$iy1 - 0.1}] \
                    [expr {$ox + $strip + 0.13}] [expr {$oy + $gy2}]]
            }
            continue
        }

        # Run drains up to their track and sources down to the bus. A strip carries the
        # fingers on either side of it, so its divisor is the device's fingers over those.
        set net [dict get $nets $unit]
        set track [dict get $tracks $unit]
        lassign $track - track_y1 - track_y2
        set track_middle [expr {($track_y1 + $track_y2) / 2.0}]
        for {set s 0} {$s < [llength $strips]} {incr s} {
            set center [expr {$ox + [lindex $strips $s]}]
            set carried [expr {($s > 0) + ($s < $fingers)}]
            set divisor [expr {$fingers_of($unit) / $carried}]
            if {$s % 2 == 0} {
                set via [list [expr {$center - 0.1}] [expr {$bus_middle - $source_column / 2.0}] \
                    [expr {$center + 0.1}] [expr {$bus_middle + $source_column / 2.0}]]
                lappend conductors \
                    [list metal1 [list [expr {$center - 0.13}] [expr {[lindex $via 1] - 0.06}] \
                        [expr {$center + 0.13}] [expr {$oy + $cy1 + 0.15}]] $net $divisor y] \
                    [list via1 $via $net $divisor -]
                continue
            }
            lappend conductors \
                [list via1 [list [expr {$center - 0.1}] [expr {$oy + $cy1 + 0.06}] \
                    [expr {$center + 0.1}] [expr {$oy + $cy2 - 0.06}]] $net $divisor -] \
                [list metal2 [list [expr {$center - 0.13}] [expr {$oy + $cy1}] \
                    [expr {$center + 0.13}] $track_y2] $net $divisor y] \
                [list via2 [list [expr {$center - 0.1}] [expr {$track_middle - $drain_column / 2.0}] \
                    [expr {$center + 0.1}] [expr {$track_middle + $drain_column / 2.0}]] $net $divisor -]
        }
    }

    # Join the gate lines of each run of active units in one bus, since a dummy's gate
    # line lies on the ring, and take each bus up to the gate track on a source strip
    # of a unit near the run's middle, where the strip carries no metal2
    set gate_track [dict get $tracks G]
    set gate_middle [expr {([lindex $gate_track 1] + [lindex $gate_track 3]) / 2.0}]
    foreach run [regexp -all -inline -indices {[^X]+} $units] {
        lassign $run a b
        set gate_bus [list [expr {$a * $pitch + $gx1 + $shift_x}] [expr {$gy1 + $shift_y}] \
            [expr {$b * $pitch + $gx2 + $shift_x}] [expr {$gy2 + 0.24 + $shift_y}]]
        set strap_unit [expr {$a + ($b - $a + 1) / 2}]
        set center [expr {$strap_unit * $pitch + [lindex $strips 0] + $shift_x}]
        set gate_bus_middle [expr {([lindex $gate_bus 1] + [lindex $gate_bus 3]) / 2.0}]
        lappend shapes [list metal1 {*}$gate_bus] \
            [list via1 [expr {$center - 0.1}] [expr {$gate_bus_middle - 0.1}] \
                [expr {$center + 0.1}] [expr {$gate_bus_middle + 0.1}]] \
            [list metal2 [expr {$center - 0.13}] [lindex $gate_bus 1] [expr {$center + 0.13}] [lindex $gate_track 3]] \
            [list via2 [expr {$center - 0.1}] [expr {$gate_middle - 0.1}] \
                [expr {$center + 0.1}] [expr {$gate_middle + 0.1}]]
    }

    # Label the tracks, and VSS on the bus where the level above joins it
    set labels {}
    dict set nets G $g
    dict for {letter box} $tracks {
        if {$letter ne "G"} {
            lappend conductors [list metal3 $box [dict get $nets $letter] 1 x]
        } else {
            lappend shapes [list metal3 {*}$box]
        }
        lappend labels [list [dict get $nets $letter] metal3 $box]
    }
    lappend labels [list $vss metal2 $bus]

    return [dict create units $units pitch $pitch geometry $geometry origins $origins \
        inner $inner bus $bus tracks $tracks shapes $shapes conductors $conductors labels $labels]
}

# Draw sg13_lv_nmos units interdigitated to a ratio inside a guard ring
proc dz::mirror {args} {
    variable mirror_defaults
    set options [dz::options dz::mirror $mirror_defaults $args]
    dz::mirror_check $options
    set plan [dz::mirror_plan $options]
    dict with options {}
    set geometry [dict get $plan geometry]
    lassign [lindex [dict get $plan origins] 0] shift_x shift_y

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

    # Place the other units
    foreach origin [lrange [dict get $plan origins] 1 end] {
        lassign $origin ox oy
        dz::set_box $ox $oy $ox $oy
        getcell $cell
    }

    # Paint the shapes, then the conductors of the DC branches with their records
    foreach shape [dict get $plan shapes] {
        dz::paint_box {*}$shape
    }
    foreach conductor [dict get $plan conductors] {
        dz::conduct {*}$conductor
    }

    # Label the tracks and the bus
    set ports {}
    foreach label [dict get $plan labels] {
        lassign $label net layer box
        dz::label_port $net $layer {*}$box
        dict set ports $net $box
    }

    # Close the ring around the row and the tracks; the level above joins VSS on the bus
    set result [dz::close_ring [dict get $plan inner] $ring $vss $ports]
    dict set result ports $vss [dict get $plan bus]
    return [dict merge $result [dict create units [dict get $plan units]]]
}
