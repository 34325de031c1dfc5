# Resistor array

namespace eval dz {
    variable resistor_array_defaults [dict create \
        w 1.0 l 4.0 units 2 pattern ABBA dummies 1 \
        switched {} switch_w 5.0 switch_l 0.13 \
        track 0.6 strap 0.6 \
        width 0.6 x 0 y 0 vss VSS nets {}]

    # Widths of the terminal tracks and of the units' straps, in um
    variable resistor_track_range {0.4 4.0}
    variable resistor_strap_range {0.4 5.0}

    # Gate tracks and straps, which carry no DC, gaps and the horizontal clearances around a unit, in um
    variable resistor_gate_track 0.6
    variable resistor_gate_strap 0.6
    variable resistor_space 0.4
    variable resistor_unit_space 0.9
    variable resistor_switch_gap 0.8

    # Space from the gate strap to the switch's source strap: both are wider than
    # 0.3 um and run side by side for more than 1 um (the kit's M1.e)
    variable resistor_wide_space 0.22

    # Every part of a switch's active must lie within 20 um of the ring's tie (the
    # kit's LU.b). The active runs from 0.37 um above the switch's bottom edge for switch_w.
    variable resistor_tie_reach 20.0
    variable resistor_active_offset 0.37
    variable resistor_row_limit 32
}

# Letters of a pattern in order of first use
proc dz::resistor_array_letters {pattern} {
    set letters {}
    foreach letter [split $pattern {}] {
        if {$letter ni $letters} {
            lappend letters $letter
        }
    }
    return $letters
}

# Port names before renaming: X1 and X2 for each resistor, GX for each switched one
proc dz::resistor_array_ports {options} {
    set ports {}
    foreach letter [lsort [dz::resistor_array_letters [dict get $options pattern]]] {
        lappend ports ${letter}1 ${letter}2
    }
    foreach letter [lsort [split [dict get $options switched] {}]] {
        lappend ports G$letter
    }
    return $ports
}

# Net of a port after renaming
proc dz::resistor_array_net {options port} {
    if {$port eq "VSS"} {
        return [dict get $options vss]
    }
    set nets [dict get $options nets]
    if {[dict exists $nets $port]} {
        return [dict get $nets $port]
    }
    return $port
}

# Refuse a pattern whose letters are not A, B, C... used equally often
proc dz::resistor_array_require_pattern {procname pattern} {
    if {![regexp {^[A-F]+$} $pattern]} {
        error "$procname: pattern is '$pattern', which is not a string of the letters A to F"
    }
    set length [string length $pattern]
    if {$length > 16} {
        error "$procname: pattern '$pattern' has $length units, outside the allowed range 1 to 16"
    }
    set letters [lsort [dz::resistor_array_letters $pattern]]
    set expected [lrange {A B C D E F} 0 [expr {[llength $letters] - 1}]]
    if {$letters ne $expected} {
        error "$procname: pattern '$pattern' uses the letters [join $letters {}], it must use [join $expected {}] with none left out"
    }
    foreach letter $letters {
        set count [regexp -all $letter $pattern]
        dict set counts $letter $count
    }
    set least [tcl::mathfunc::min {*}[dict values $counts]]
    set most [tcl::mathfunc::max {*}[dict values $counts]]
    if {$least != $most} {
        set text [join [lmap {letter count} $counts {format "%d %s" $count $letter}] {, }]
        error "$procname: pattern '$pattern' has $text units, every letter must occur equally often"
    }
}

# Check every parameter of the array before anything is drawn
proc dz::resistor_array_check {options} {
    variable resistor_row_limit
    variable resistor_tie_reach
    variable resistor_active_offset
    variable resistor_track_range
    variable resistor_strap_range
    set procname dz::resistor_array
    dict with options {}

    dz::require_range $procname w $w 0.5 10.0
    dz::require_grid $procname w $w
    dz::require_range $procname l $l 0.5 50.0
    dz::require_grid $procname l $l
    dz::resistor_array_require_pattern $procname $pattern

    # Units come in whole repeats of the pattern
    set letters [dz::resistor_array_letters $pattern]
    set per_repeat [expr {[string length $pattern] / [llength $letters]}]
    dz::require_integer $procname units $units 1 16
    if {$units % $per_repeat} {
        error "$procname: units is $units, which is not a multiple of $per_repeat, the units of each letter in pattern '$pattern'"
    }
    dz::require_integer $procname dummies $dummies 0 2
    set row [expr {$units * [llength $letters] + 2 * $dummies}]
    if {$row > $resistor_row_limit} {
        error "$procname: units $units of [llength $letters] resistors and $dummies dummies at each end make a row of $row units, more than the allowed $resistor_row_limit"
    }

    # Switched resistors must be in the pattern, each named once
    if {![regexp {^[A-F]*$} $switched]} {
        error "$procname: switched is '$switched', which is not a string of the letters A to F"
    }
    foreach letter [split $switched {}] {
        if {$letter ni $letters} {
            error "$procname: switched names $letter, which is not in pattern '$pattern'"
        }
        if {[regexp -all $letter $switched] > 1} {
            error "$procname: switched names $letter more than once"
        }
    }
    dz::require_range $procname switch_w $switch_w 0.5 10.0
    dz::require_grid $procname switch_w $switch_w
    dz::require_range $procname switch_l $switch_l 0.13 1.0
    dz::require_grid $procname switch_l $switch_l

    dz::require_range $procname track $track {*}$resistor_track_range
    dz::require_grid $procname track $track
    dz::require_range $procname strap $strap {*}$resistor_strap_range
    dz::require_grid $procname strap $strap

    dz::require_range $procname width $width 0.36 5.0
    dz::require_range $procname x $x -1000 1000
    dz::require_range $procname y $y -1000 1000

    # Renamed ports must exist, and every net must be plain and distinct, as SPICE ignores case
    set ports [dz::resistor_array_ports $options]
    if {[catch {llength $nets} count] || $count % 2} {
        error "$procname: nets is '$nets', which is not a list of port and net pairs"
    }
    foreach port [dict keys $nets] {
        if {$port ni $ports} {
            error "$procname: nets renames '$port', which is not a port of this array (ports are [join $ports {, }])"
        }
    }
    set seen {}
    foreach port [concat $ports VSS] {
        set net [dz::resistor_array_net $options $port]
        set key [expr {$port eq "VSS" ? "vss" : "the net of $port"}]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$procname: $key is '$net', which is not a plain net name (a letter, then letters, digits or underscores)"
        }
        if {[regexp {^[Ss][Ww][0-9]+$} $net]} {
            error "$procname: $key is '$net', a name kept for the nodes between units and switches"
        }
        if {[dict exists $seen [string toupper $net]]} {
            error "$procname: $key is '$net', which is already [dict get $seen [string toupper $net]]"
        }
        dict set seen [string toupper $net] $key
    }

    # Keep the whole array inside the range that the ring accepts
    set geometry [dz::resistor_array_geometry $options]
    dz::require_ring_fit $procname [dict get $geometry inner] $x $y $width

    # Keep the whole active of every switch within reach of the ring's tie under the tracks
    if {$switched ne ""} {
        set active_top [expr {[dict get $geometry switch_y] + $resistor_active_offset + $switch_w}]
        if {$active_top > $resistor_tie_reach + 1e-6} {
            error "$procname: track $track with [llength $letters] resistors and [string length $switched] switched and switch_w $switch_w puts the top of the switches' active [format %.2f $active_top] um above the ring, more than the $resistor_tie_reach um of LU.b"
        }
    }
}

# Place every column, track and device, with the ring's inner box at 0 0
proc dz::resistor_array_geometry {options} {
    variable resistor_gate_track
    variable resistor_gate_strap
    variable resistor_space
    variable resistor_unit_space
    variable resistor_switch_gap
    variable resistor_wide_space
    dict with options {}

    set letters [dz::resistor_array_letters $pattern]
    set repeats [expr {$units * [llength $letters] / [string length $pattern]}]
    set row [string cat [string repeat D $dummies] [string repeat $pattern $repeats] [string repeat D $dummies]]
    set count [string length $row]

    # Width of the switch cell and the pitch that fits either device and its straps.
    # A switch's source strap stands right of the switch, 0.1 um clear of it and at
    # least the wide space from the gate strap. source_offset runs from the switch's
    # middle to the strap's left edge. The strap must clear the next column's switch
    # and its strap, and the ring.
    set switch_body [expr {$switch_l + 0.68}]
    set source_offset [expr {max($switch_body / 2 + 0.1, $resistor_gate_strap / 2.0 + $resistor_wide_space)}]
    set pitch [expr {max($w + $resistor_unit_space, $strap + 0.3)}]
    set margin [expr {max($w / 2.0 + 1.0, $strap / 2.0 + 0.6)}]
    if {$switched ne ""} {
        set pitch [expr {max($pitch, $switch_body / 2 + $source_offset + $strap + 0.25, $source_offset + 1.5 * $strap + 0.27)}]
        set margin [expr {max($margin, $source_offset + $strap + 0.35)}]
    }
    set pitch [dz::on_grid $pitch]
    set margin [dz::on_grid $margin]
    set centers {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centers [dz::on_grid [expr {$margin + $k * $pitch}]]
    }
    set inner_x [dz::on_grid [expr {2 * $margin + ($count - 1) * $pitch}]]

    # Stack from the bottom: gate tracks, lower tracks, switches, units, upper tracks
    set level $resistor_space
    set tracks {}
    foreach letter [lsort [split $switched {}]] {
        dict set tracks G$letter [list $level [expr {$level + $resistor_gate_track}]]
        set level [expr {$level + $resistor_gate_track + $resistor_space}]
    }
    foreach letter [lsort $letters] {
        dict set tracks ${letter}2 [list $level [expr {$level + $track}]]
        set level [expr {$level + $track + $resistor_space}]
    }
    set switch_y {}
    if {$switched ne ""} {
        set switch_y $level
        set level [expr {$level + $switch_w + 0.55 + $resistor_switch_gap}]
    }
    set unit_y $level
    set unit_top [expr {$level + $l + 0.86}]
    set level [expr {$unit_top + $resistor_space}]
    foreach letter [lsort $letters] {
        dict set tracks ${letter}1 [list $level [expr {$level + $track}]]
        set level [expr {$level + $track + $resistor_space}]
    }
    set inner_y [dz::on_grid $level]

    # Buses run over the active columns only
    set first [lindex $centers $dummies]
    set last [lindex $centers end-$dummies]
    set half [expr {$strap / 2.0}]
    set right [expr {$switched eq "" ? $half : $source_offset + $strap}]
    set buses {}
    dict for {name span} $tracks {
        lassign $span t1 t2
        dict set buses $name [dz::grid_box [list [expr {$first - $half}] $t1 [expr {$last + $right}] $t2]]
    }

    return [dict create row $row centers $centers pitch $pitch \
        inner [list 0 0 $inner_x $inner_y] \
        buses $buses unit_y [dz::on_grid $unit_y] unit_top [dz::on_grid $unit_top] \
        switch_y $switch_y switch_body $switch_body source_offset $source_offset]
}

# SPICE subcircuit of the array as the kit's xschem symbols write it
proc dz::resistor_array_netlist {name options} {
    variable resistor_array_defaults
    set options [dz::options dz::resistor_array_netlist $resistor_array_defaults $options]
    dz::resistor_array_check $options
    dict with options {}

    set geometry [dz::resistor_array_geometry $options]
    set vss_net [dz::resistor_array_net $options VSS]
    set ports [lmap port [concat [dz::resistor_array_ports $options] VSS] {
        dz::resistor_array_net $options $port
    }]
    set lines [list ".subckt $name [join $ports]"]
    set resistor_size "w=[format %g $w]e-6 l=[format %g $l]e-6 m=1 b=0"
    set k 0
    foreach letter [split [dict get $geometry row] {}] {
        incr k
        if {$letter eq "D"} {
            lappend lines "XR$k $vss_net $vss_net $vss_net rppd $resistor_size"
            continue
        }
        set top [dz::resistor_array_net $options ${letter}1]
        set bottom [dz::resistor_array_net $options ${letter}2]
        if {[string first $letter $switched] < 0} {
            lappend lines "XR$k $top $bottom $vss_net rppd $resistor_size"
            continue
        }
        set gate [dz::resistor_array_net $options G$letter]
        lappend lines "XR$k $top sw$k $vss_net rppd $resistor_size"
        lappend lines "XM$k sw$k $gate $bottom $vss_net sg13_lv_nmos w=[format %g $switch_w]u l=[format %g $switch_l]u ng=1 m=1"
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# Draw a random valid parameter set over the allowed ranges, for the sweep
proc dz::resistor_array_random {} {
    variable resistor_track_range
    variable resistor_strap_range
    variable resistor_tie_reach
    variable resistor_active_offset
    variable resistor_space
    variable resistor_gate_track
    set patterns {
        1 {A AA}
        2 {AB ABBA BAAB ABBAABBA ABABBABA}
        3 {ABC ABCCBA ACBBCA}
        4 {ABCD ABCDDCBA}
    }
    set letter_count [dz::random_integer 1 4]
    set choices [dict get $patterns $letter_count]
    set pattern [lindex $choices [dz::random_integer 0 [expr {[llength $choices] - 1}]]]

    # Repeat the pattern as often as the row of 32 units and 16 units a resistor allow
    set dummies [dz::random_integer 0 2]
    set per_repeat [expr {[string length $pattern] / $letter_count}]
    set most [expr {min((32 - 2 * $dummies) / [string length $pattern], 16 / $per_repeat)}]
    set units [expr {$per_repeat * [dz::random_integer 1 $most]}]
    set letters [dz::resistor_array_letters $pattern]

    set switched {}
    foreach letter [lsort $letters] {
        if {rand() < 0.4} {
            append switched $letter
        }
    }

    set w [dz::random_step 0.5 10.0]
    set l [dz::random_step 0.5 50.0]
    set switch_w [dz::random_step 0.5 10.0]
    set switch_l [dz::random_step 0.13 1.0]

    # Draw the tracks no wider than keeps the switches' active within reach of the ring's
    # tie. Four switched resistors with switches of 10 um leave tracks of up to 0.9 um.
    lassign $resistor_track_range least most
    if {$switched ne ""} {
        set room [expr {$resistor_tie_reach - $resistor_active_offset - $switch_w - $resistor_space \
            - [string length $switched] * ($resistor_gate_track + $resistor_space)}]
        set most [expr {min($most, floor(($room / $letter_count - $resistor_space) * 100 + 1e-6) / 100.0)}]
    }

    return [dict create \
        w $w l $l \
        units $units pattern $pattern dummies $dummies \
        switched $switched switch_w $switch_w switch_l $switch_l \
        track [dz::random_step $least $most] strap [dz::random_step {*}$resistor_strap_range] \
        width [dz::random_step 0.36 5.0] x [dz::random_step -50 50] y [dz::random_step -50 50] \
        vss VSS nets {}]
}

# Draw rppd units in one row, interleaved by the pattern, with dummies and switches, inside a guard ring
proc dz::resistor_array {args} {
    variable resistor_array_defaults
    variable resistor_gate_strap
    set options [dz::options dz::resistor_array $resistor_array_defaults $args]
    dz::resistor_array_check $options
    dict with options {}

    # Shift everything so the outer ring corner lands on x y
    set geometry [dz::resistor_array_geometry $options]
    lassign [dz::ring_shift [dict get $geometry inner] $x $y $width] shift_x shift_y
    set inner [dz::grid_box [dz::shift_box [dict get $geometry inner] $shift_x $shift_y]]
    lassign $inner ix1 iy1 ix2 iy2
    set buses {}
    dict for {bus box} [dict get $geometry buses] {
        dict set buses $bus [dz::grid_box [dz::shift_box $box $shift_x $shift_y]]
    }
    set unit_y [expr {[dict get $geometry unit_y] + $shift_y}]
    set unit_top [expr {[dict get $geometry unit_top] + $shift_y}]
    set body [dict get $geometry switch_body]
    set half [expr {$strap / 2.0}]

    set resistor [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0 guard 0 vias 0]]
    set switch [list w $switch_w l $switch_l nf 1 m 1 botc 1 topc 0 viasrc 0 viadrn 0 viagate 0]

    # Each unit carries its share of its resistor's current, on the net of each end
    set shares $units

    set row [dict get $geometry row]
    for {set k 0} {$k < [string length $row]} {incr k} {
        set letter [string index $row $k]
        set center [expr {[lindex [dict get $geometry centers] $k] + $shift_x}]

        # Place the unit
        set left [dz::on_grid [expr {$center - $w / 2.0}]]
        set right [expr {$left + $w}]
        dz::place_device sg13g2::rppd $left $unit_y $resistor

        # Cover both contact heads with metal. The offsets here and at the switch
        # follow what the kit's Magic generators draw, so a new kit needs the sweep again.
        set top_pad [list [expr {$left + 0.02}] [expr {$unit_top - 0.335}] [expr {$right - 0.02}] [expr {$unit_top - 0.045}]]
        set bottom_pad [list [expr {$left + 0.02}] [expr {$unit_y + 0.045}] [expr {$right - 0.02}] [expr {$unit_y + 0.335}]]
        set strap_x1 [expr {$center - $half}]
        set strap_x2 [expr {$center + $half}]

        # Tie a dummy to the ring at both ends
        if {$letter eq "D"} {
            dz::paint_box metal1 {*}$top_pad
            dz::paint_box metal1 {*}$bottom_pad
            dz::paint_box metal1 $strap_x1 [expr {$unit_top - 0.335}] $strap_x2 [expr {$iy2 + 0.1}]
            dz::paint_box metal1 $strap_x1 [expr {$iy1 - 0.1}] $strap_x2 [expr {$unit_y + 0.335}]
            continue
        }
        set top_net [dz::resistor_array_net $options ${letter}1]
        set bottom_net [dz::resistor_array_net $options ${letter}2]
        dz::conduct metal1 $top_pad $top_net $shares y
        dz::conduct metal1 $bottom_pad $bottom_net $shares y

        # Run the top end up to its bus
        set bus [dict get $buses ${letter}1]
        set box [list $strap_x1 [expr {$unit_top - 0.335}] $strap_x2 [lindex $bus 3]]
        dz::conduct metal1 $box $top_net $shares y
        dz::conduct via1 [dz::via_box $box $bus] $top_net $shares

        # Run the bottom end down to its bus, directly or through the switch
        set bus [dict get $buses ${letter}2]
        if {[string first $letter $switched] < 0} {
            set box [list $strap_x1 [lindex $bus 1] $strap_x2 [expr {$unit_y + 0.335}]]
            dz::conduct metal1 $box $bottom_net $shares y
            dz::conduct via1 [dz::via_box $box $bus] $bottom_net $shares
            continue
        }
        set switch_y [expr {[dict get $geometry switch_y] + $shift_y}]
        set switch_x [dz::on_grid [expr {$center - $body / 2}]]
        set switch_right [expr {$switch_x + $body}]
        dz::place_device sg13g2::sg13_lv_nmos $switch_x $switch_y $switch

        # Join the drain stripe to the bottom head over the gate's end cap. The
        # stripe is as narrow as the switch's own (0.26 um), whatever the strap.
        set stripe_top [expr {$switch_y + $switch_w + 0.30}]
        dz::conduct metal1 [list [expr {$switch_x + 0.02}] [expr {$switch_y + 0.44}] [expr {$switch_x + 0.28}] [expr {$stripe_top + 0.2}]] \
            $bottom_net $shares y
        dz::conduct metal1 [list [expr {min($switch_x + 0.02, $left + 0.02)}] [expr {$stripe_top + 0.2}] \
            [expr {max($switch_x + 0.28, $right - 0.02)}] [expr {$unit_y + 0.335}]] $bottom_net $shares x

        # Step the source out sideways past the gate contact, then down to its bus
        set source_x1 [expr {$switch_x + $body / 2 + [dict get $geometry source_offset]}]
        set source_x2 [expr {$source_x1 + $strap}]
        set jog [list [expr {$switch_right - 0.28}] [expr {$switch_y + 0.44}] $source_x2 [expr {$switch_y + 0.80}]]
        dz::conduct metal1 $jog $bottom_net $shares x
        set box [list $source_x1 [lindex $bus 1] $source_x2 [expr {$switch_y + 0.80}]]
        dz::conduct metal1 $box $bottom_net $shares y
        dz::conduct via1 [dz::via_box $box $bus] $bottom_net $shares

        # Run the gate down to its bus
        set bus [dict get $buses G$letter]
        set gate_x [expr {$switch_x + $body / 2}]
        set box [list [expr {$gate_x - $resistor_gate_strap / 2.0}] [lindex $bus 1] \
            [expr {$gate_x + $resistor_gate_strap / 2.0}] [expr {$switch_y + 0.23}]]
        dz::paint_box metal1 {*}$box
        dz::paint_via via1 $box $bus
    }

    # Paint and label the buses
    set ports {}
    foreach port [dz::resistor_array_ports $options] {
        set box [dict get $buses $port]
        set net [dz::resistor_array_net $options $port]
        if {[string index $port 0] eq "G"} {
            dz::paint_box metal2 {*}$box
        } else {
            dz::conduct metal2 $box $net 1 x
        }
        dz::label_port $net metal2 {*}$box
        dict set ports $net $box
    }

    # Close the ring around the row and the buses
    set result [dz::close_ring $inner $width $vss $ports]
    return [dict merge $result [dict create row $row]]
}
