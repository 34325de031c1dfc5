# MiM capacitor bank

namespace eval dz {
    variable mim_bank_defaults [dict create \
        w 2.0 l 2.0 bits 4 switch_w 2.0 switch_nf 2 dummies 1 \
        width 0.6 x 0 y 0 top TOP gate P vss VSS]

    # Least MIM width and area of the kit's DRC deck (MIM.a, MIM.f). The deck
    # flags an area under 1.30 um2, so a square unit of 1.14 um (1.2996 um2)
    # fails and the least square unit on the 0.01 um grid is 1.15 um.
    variable mim_least 1.14
    variable mim_least_area 1.30

    # Metal5 margin of a unit around its MIM, as the kit generator draws it
    variable mim_plate_margin 0.6

    # Plate to plate gap, and the clearances from the ring to the array
    variable mim_gap 1.2
    variable mim_left_margin 2.0
    variable mim_margin 1.2

    # Finger pitch of a 0.13 um sg13_lv_nmos from the kit generator
    variable mim_finger_pitch 0.51
    variable mim_switch_space 0.8

    # Bit tracks on Metal3 below the array, wide enough for two rows of cuts
    variable mim_track 0.72
    variable mim_track_pitch 1.0
    variable mim_track_clearance 0.78

    # Half widths of the straps: TopMetal1 at its minimum width, Metal5 bridges,
    # Metal4 drops below row 0 and Metal4 lines in the gap left of column 0
    variable mim_top_half 0.82
    variable mim_bridge_half 0.5
    variable mim_drop_half 0.9
    variable mim_line_width 0.3
}

# Check every parameter of the bank before anything is drawn
proc dz::mim_bank_check {options} {
    variable mim_least
    variable mim_least_area
    set procname dz::mim_bank
    dict with options {}
    dz::require_range $procname w $w $mim_least 20.0
    dz::require_grid $procname w $w
    dz::require_range $procname l $l $mim_least 20.0
    dz::require_grid $procname l $l
    if {$w * $l < $mim_least_area - 1e-9} {
        error [format "%s: a unit of %s by %s um is %.4f um2, under the kit's least MIM area of %.2f um2 (MIM.f)" \
            $procname $w $l [expr {$w * $l}] $mim_least_area]
    }
    dz::require_integer $procname bits $bits 1 6
    dz::require_range $procname switch_w $switch_w 0.5 5.0
    dz::require_grid $procname switch_w $switch_w
    dz::require_integer $procname switch_nf $switch_nf 1 4
    dz::require_integer $procname dummies $dummies 0 2
    dz::require_range $procname width $width 0.36 5.0
    dz::require_range $procname x $x -1000 1000
    dz::require_range $procname y $y -1000 1000

    # Nets must be plain and distinct, as SPICE ignores case
    set seen {}
    foreach key {top vss gate} {
        set net [dict get $options $key]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$procname: $key is '$net', which is not a plain net name (a letter, then letters, digits or underscores)"
        }
    }
    set nets [list top $top vss $vss]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend nets "gate $bit" $gate$bit
    }
    foreach {key net} $nets {
        if {[dict exists $seen [string toupper $net]]} {
            error "$procname: $key is '$net', which is already the net of [dict get $seen [string toupper $net]]"
        }
        dict set seen [string toupper $net] $key
    }
}

# Rows, columns and the bits below which units share the first column
proc dz::mim_bank_shape {bits} {
    set low [expr {$bits / 2}]
    return [dict create low $low rows [expr {1 << $low}] columns [expr {1 << ($bits - $low)}]]
}

# Assign every grid position of the array to a bit, or to D for a dummy.
# Column 0 holds the bits below 'low' from the bottom up, largest first, and
# one dummy on top; each higher bit fills whole columns.
proc dz::mim_bank_assignment {bits} {
    set shape [dz::mim_bank_shape $bits]
    dict with shape {}
    set grid {}
    set row 0
    for {set bit [expr {$low - 1}]} {$bit >= 0} {incr bit -1} {
        for {set k 0} {$k < (1 << $bit)} {incr k} {
            dict set grid [list 0 $row] $bit
            incr row
        }
    }
    dict set grid [list 0 $row] D
    set column 1
    for {set bit $low} {$bit < $bits} {incr bit} {
        for {set k 0} {$k < (1 << ($bit - $low))} {incr k} {
            for {set row 0} {$row < $rows} {incr row} {
                dict set grid [list $column $row] $bit
            }
            incr column
        }
    }
    return $grid
}

# Number of drops from each bit's plates to its track: one for each group of a
# bit's units stacked in a column, which share the bit's current
proc dz::mim_bank_drops {bits} {
    set grid [dz::mim_bank_assignment $bits]
    set drops {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set drops $bit 0
    }
    dict for {position unit} $grid {
        if {$unit eq "D"} continue
        lassign $position column row
        set below [list $column [expr {$row - 1}]]
        if {[dict exists $grid $below] && [dict get $grid $below] eq $unit} continue
        dict incr drops $unit
    }
    return $drops
}

# Kit device sizes of one bit's switch
proc dz::mim_bank_switch_size {options bit} {
    set fingers [expr {[dict get $options switch_nf] << $bit}]
    return [dict create fingers $fingers width [expr {$fingers * [dict get $options switch_w]}]]
}

# Write a size without trailing zeros, as the schematic gives it
proc dz::mim_bank_number {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# Units on the dummy ring and the spare position of column 0
proc dz::mim_bank_dummy_count {options} {
    set shape [dz::mim_bank_shape [dict get $options bits]]
    set dummies [dict get $options dummies]
    set rows [expr {[dict get $shape rows] + 2 * $dummies}]
    set columns [expr {[dict get $shape columns] + 2 * $dummies}]
    return [expr {$rows * $columns - [dict get $shape rows] * [dict get $shape columns] + 1}]
}

# SPICE subcircuit that LVS compares the layout with, in xschem's device format
proc dz::mim_bank_netlist {name options} {
    variable mim_bank_defaults
    set options [dz::options dz::mim_bank $mim_bank_defaults $options]
    dz::mim_bank_check $options
    dict with options {}

    set ports [list $top]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend ports $gate$bit
    }
    lappend ports $vss
    set size "w=[dz::mim_bank_number $w]u l=[dz::mim_bank_number $l]u"

    set lines [list ".subckt $name [join $ports]"]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "XC$bit $top bottom$bit cap_cmim $size m=[expr {1 << $bit}]"
    }
    lappend lines "XCD $vss $vss cap_cmim $size m=[dz::mim_bank_dummy_count $options]"
    for {set bit 0} {$bit < $bits} {incr bit} {
        set switch [dz::mim_bank_switch_size $options $bit]
        lappend lines "XM$bit bottom$bit $gate$bit $vss $vss sg13_lv_nmos w=[dz::mim_bank_number [dict get $switch width]]u l=0.13u ng=[dict get $switch fingers] m=1"
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# Draw a random valid parameter set over the allowed ranges, for the sweep
proc dz::mim_bank_random {} {
    variable mim_least
    variable mim_least_area

    # Draw a quarter of each side below 2 um, so that a short sweep meets small units
    set w [dz::random_step $mim_least [expr {rand() < 0.25 ? 2.0 : 20.0}]]

    # Keep l above the least area that w leaves
    set least_l [expr {max($mim_least, ceil($mim_least_area / $w * 100 - 1e-6) / 100.0)}]
    set l [dz::random_step $least_l [expr {rand() < 0.25 ? 2.0 : 20.0}]]
    return [dict create \
        w $w \
        l $l \
        bits [dz::random_integer 1 6] \
        switch_w [dz::random_step 0.5 5.0] \
        switch_nf [dz::random_integer 1 4] \
        dummies [dz::random_integer 0 2] \
        width [dz::random_step 0.36 5.0] \
        x [dz::random_integer -100 100] \
        y [dz::random_integer -100 100] \
        top TOP gate P vss VSS]
}

# Make a kit device cell and check that its frame is the one the drawing assumes
proc dz::mim_bank_cell {generator parameters frame} {
    set parent [cellname list self]
    set name [magic::gencell_makecell $generator {*}$parameters]
    load $name
    select top cell
    set drawn [dz::grid_box [box values]]
    load $parent
    if {$drawn ne [dz::grid_box $frame]} {
        error "dz::mim_bank: $generator drew a frame of $drawn um, where $frame um was expected (kit generator changed?)"
    }
    return $name
}

# Draw the bank: binary-weighted cap_cmim units on one grid with a dummy
# ring, an sg13_lv_nmos switch for each bit below, all inside a guard ring
proc dz::mim_bank {args} {
    variable mim_bank_defaults
    variable mim_least
    variable mim_plate_margin
    variable mim_gap
    variable mim_left_margin
    variable mim_margin
    variable mim_finger_pitch
    variable mim_switch_space
    variable mim_track
    variable mim_track_pitch
    variable mim_top_half
    variable mim_bridge_half
    variable mim_drop_half
    variable mim_line_width
    variable mim_track_clearance
    set options [dz::options dz::mim_bank $mim_bank_defaults $args]
    dz::mim_bank_check $options
    dict with options {}

    set shape [dz::mim_bank_shape $bits]
    set low [dict get $shape low]
    set rows [dict get $shape rows]
    set columns [dict get $shape columns]
    set grid [dz::mim_bank_assignment $bits]
    set half_switch [expr {$switch_w / 2.0}]

    # Place the switch row at the bottom, its frame 0.6 um above the ring
    set switch_y [expr {0.6 + $half_switch + 0.275}]
    set switch_x 0.6
    set switches {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set fingers [dict get [dz::mim_bank_switch_size $options $bit] fingers]
        set half_frame [expr {$fingers * $mim_finger_pitch / 2.0 + 0.15}]
        dict set switches $bit [dict create fingers $fingers x [expr {$switch_x + $half_frame}] half_frame $half_frame]
        set switch_x [expr {$switch_x + 2 * $half_frame + $mim_switch_space}]
    }
    set switch_right [expr {$switch_x - $mim_switch_space}]

    # Stack the drain bars, then one track for each bit, then the array
    set drain_bottom [expr {$switch_y + $half_switch + 0.6}]
    set drain_top [expr {$drain_bottom + 0.4}]
    set tracks {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set bottom [expr {$drain_top + 0.6 + $bit * $mim_track_pitch}]
        dict set tracks $bit [list $bottom [expr {$bottom + $mim_track}]]
    }
    set array_bottom [expr {$drain_top + 0.6 + ($bits - 1) * $mim_track_pitch + $mim_track + $mim_track_clearance}]

    # Grid of unit plates, dummies included
    set plate_w [expr {$w + 2 * $mim_plate_margin}]
    set plate_l [expr {$l + 2 * $mim_plate_margin}]
    set pitch_x [expr {$plate_w + $mim_gap}]
    set pitch_y [expr {$plate_l + $mim_gap}]
    set first_column [expr {-$dummies}]
    set last_column [expr {$columns - 1 + $dummies}]
    set first_row [expr {-$dummies}]
    set last_row [expr {$rows - 1 + $dummies}]
    set center_x {{column} {
        upvar 1 mim_left_margin margin plate_w plate pitch_x pitch dummies dummies
        expr {$margin + ($column + $dummies) * $pitch + $plate / 2.0}
    }}
    set center_y {{row} {
        upvar 1 array_bottom bottom plate_l plate pitch_y pitch dummies dummies
        expr {$bottom + ($row + $dummies) * $pitch + $plate / 2.0}
    }}
    set units {}
    for {set column $first_column} {$column <= $last_column} {incr column} {
        for {set row $first_row} {$row <= $last_row} {incr row} {
            if {[dict exists $grid [list $column $row]]} {
                set unit [dict get $grid [list $column $row]]
            } else {
                set unit D
            }
            dict set units [list $column $row] [dict create unit $unit \
                x [apply $center_x $column] y [apply $center_y $row]]
        }
    }

    # Inner box of the ring, over the array and the switch row
    set array_right [expr {[apply $center_x $last_column] + $plate_w / 2.0 + $mim_margin}]
    set inner_right [expr {max($array_right, $switch_right + 0.6)}]
    set inner_top [expr {[apply $center_y $last_row] + $plate_l / 2.0 + $mim_margin}]

    # Keep the whole bank inside the range that the ring accepts
    set inner [list 0 0 $inner_right $inner_top]
    dz::require_ring_fit dz::mim_bank $inner $x $y $width
    lassign [dz::ring_shift $inner $x $y $width] shift_x shift_y

    # Paint and record every wire and via. No DC current flows in the bank, but
    # each shape names the net whose charge it carries and its share of it.
    set wire {{layer box net divisor axis} {
        upvar 1 shift_x dx shift_y dy
        dz::conduct $layer [dz::shift_box $box $dx $dy] $net $divisor $axis
    }}
    set via {{layer box1 box2 net divisor} {
        upvar 1 shift_x dx shift_y dy
        dz::conduct $layer [dz::via_box [dz::shift_box $box1 $dx $dy] [dz::shift_box $box2 $dx $dy] 0.05] \
            $net $divisor -
    }}
    set drops [dz::mim_bank_drops $bits]
    set plate_net {{unit} {
        upvar 1 vss vss
        expr {$unit eq "D" ? $vss : "bottom$unit"}
    }}

    # Make the device cells once
    set cap_options [list w $w l $l wmin $mim_least lmin $mim_least]

    # The generator keeps the TopVia1 area 0.2 um inside the MIM, and Magic sets
    # the cut 0.36 um inside that area, so a unit under 1.54 um would get no cut.
    # Give such a unit the whole MIM as its contact area; the cut then keeps
    # the 0.36 um of MIM.d.
    if {min($w, $l) < $mim_least + 0.4 - 1e-6} {
        lappend cap_options cap_surround 0
    }
    set cap_cell [dz::mim_bank_cell sg13g2::cap_cmim \
        [dict merge [sg13g2::cap_cmim_defaults] $cap_options] \
        [list [expr {-$plate_w / 2.0}] [expr {-$plate_l / 2.0}] [expr {$plate_w / 2.0}] [expr {$plate_l / 2.0}]]]

    # Place every unit
    dict for {position unit} $units {
        getcell $cap_cell child 0 0 parent \
            [dz::um [expr {[dict get $unit x] + $shift_x}]] [dz::um [expr {[dict get $unit y] + $shift_y}]]
    }

    # Join the bottom plates of like units up each column
    dict for {position unit} $units {
        lassign $position column row
        set above [list $column [expr {$row + 1}]]
        if {![dict exists $units $above]} continue
        set this [dict get $unit unit]
        set next [dict get $units $above unit]
        if {$this ne $next} continue
        set ux [dict get $unit x]
        set share [expr {$this eq "D" ? 1 : [dict get $drops $this]}]
        apply $wire metal5 [list [expr {$ux - $mim_bridge_half}] [expr {[dict get $unit y] + $plate_l / 2.0}] \
            [expr {$ux + $mim_bridge_half}] [expr {[dict get $units $above y] - $plate_l / 2.0}]] \
            [apply $plate_net $this] $share y
    }

    # Drop each bit group to its track: below row 0 in its own column,
    # or through the gap left of column 0 for the upper groups of that column.
    # Single Via3 and Via4 cuts cost 9 ohm each in the kit's extraction, so
    # each drop lands on its plate's Metal5 margin and the track with arrays.
    set track_x {}
    set near_line 0
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set unit [dict get $units [list $column $row]]
            set bit [dict get $unit unit]
            if {$bit eq "D"} continue
            if {$row > 0 && [dict get $units [list $column [expr {$row - 1}]] unit] eq $bit} continue
            set ux [dict get $unit x]
            set uy [dict get $unit y]
            set track [dict get $tracks $bit]
            set share [dict get $drops $bit]
            if {$row == 0} {
                set plate_bottom [expr {$uy - $plate_l / 2.0}]
                set tab [list [expr {$ux - $mim_drop_half}] [expr {$plate_bottom - 0.6}] [expr {$ux + $mim_drop_half}] $plate_bottom]
                set line [list [expr {$ux - $mim_drop_half}] [lindex $track 0] [expr {$ux + $mim_drop_half}] \
                    [expr {$plate_bottom + $mim_plate_margin - 0.1}]]
                set landing [list [lindex $tab 0] [lindex $tab 1] [lindex $tab 2] [lindex $line 3]]
                set tab_axis y
                apply $wire metal4 $line bottom$bit $share y
            } else {
                set edge [expr {$ux - $plate_w / 2.0}]
                set offset [expr {$near_line ? 0.95 : 0.44}]
                set tab [list [expr {$edge - $offset}] [expr {$uy - $mim_bridge_half}] $edge [expr {$uy + $mim_bridge_half}]]
                set line [list [expr {$edge - $offset}] [lindex $track 0] [expr {$edge - $offset + $mim_line_width}] [expr {$uy + $mim_bridge_half}]]
                set tab_axis x
                apply $wire metal4 $line bottom$bit $share y

                # Widen the near line under its own plate's margin; a far line would cross it
                if {$near_line} {
                    set landing [list [lindex $line 0] [lindex $tab 1] [lindex $line 2] [lindex $tab 3]]
                } else {
                    set landing [list [lindex $tab 0] [lindex $tab 1] [expr {$edge + $mim_plate_margin - 0.1}] [lindex $tab 3]]
                    apply $wire metal4 $landing bottom$bit $share x
                }
                set near_line 1
            }
            apply $wire metal5 $tab bottom$bit $share $tab_axis
            apply $via via4 $landing $landing bottom$bit $share
            apply $via via3 $line [list [lindex $line 0] [lindex $track 0] [lindex $line 2] [lindex $track 1]] bottom$bit $share
            dict lappend track_x $bit [lindex $line 0] [lindex $line 2]
        }
    }

    # Join the top plates of the active units by rows and by columns 1 and up
    for {set row 0} {$row < $rows} {incr row} {
        set first [expr {$row == $rows - 1 ? 1 : 0}]
        set left [dict get $units [list $first $row]]
        set right [dict get $units [list [expr {$columns - 1}] $row]]
        apply $wire metal6 [list [expr {[dict get $left x] - $mim_top_half}] [expr {[dict get $left y] - $mim_top_half}] \
            [expr {[dict get $right x] + $mim_top_half}] [expr {[dict get $right y] + $mim_top_half}]] $top 1 x
    }
    for {set column 1} {$column < $columns} {incr column} {
        set bottom [dict get $units [list $column 0]]
        set top_unit [dict get $units [list $column [expr {$rows - 1}]]]
        apply $wire metal6 [list [expr {[dict get $bottom x] - $mim_top_half}] [expr {[dict get $bottom y] - $mim_top_half}] \
            [expr {[dict get $top_unit x] + $mim_top_half}] [expr {[dict get $top_unit y] + $mim_top_half}]] $top 1 y
    }

    # Tie the dummies together, both plates, through TopVia1 on each bridge
    dict for {position unit} $units {
        if {[dict get $unit unit] ne "D"} continue
        lassign $position column row
        set ux [dict get $unit x]
        set uy [dict get $unit y]
        set right [list [expr {$column + 1}] $row]
        if {[dict exists $units $right] && [dict get $units $right unit] eq "D"} {
            set nx [dict get $units $right x]
            set gap_x [expr {($ux + $nx) / 2.0}]
            apply $wire metal5 [list [expr {$ux + $plate_w / 2.0}] [expr {$uy - $mim_bridge_half}] \
                [expr {$nx - $plate_w / 2.0}] [expr {$uy + $mim_bridge_half}]] $vss 1 x
            apply $wire metal6 [list $ux [expr {$uy - $mim_top_half}] $nx [expr {$uy + $mim_top_half}]] $vss 1 x
            apply $wire via5 [list [expr {$gap_x - 0.31}] [expr {$uy - 0.31}] [expr {$gap_x + 0.31}] [expr {$uy + 0.31}]] $vss 1 -
        }
        set above [list $column [expr {$row + 1}]]
        if {[dict exists $units $above] && [dict get $units $above unit] eq "D"} {
            set ny [dict get $units $above y]
            set gap_y [expr {($uy + $ny) / 2.0}]
            apply $wire metal5 [list [expr {$ux - $mim_bridge_half}] [expr {$uy + $plate_l / 2.0}] \
                [expr {$ux + $mim_bridge_half}] [expr {$ny - $plate_l / 2.0}]] $vss 1 y
            apply $wire metal6 [list [expr {$ux - $mim_top_half}] $uy [expr {$ux + $mim_top_half}] $ny] $vss 1 y
            apply $wire via5 [list [expr {$ux - 0.31}] [expr {$gap_y - 0.31}] [expr {$ux + 0.31}] [expr {$gap_y + 0.31}]] $vss 1 -
        }

        # Anchor each dummy of the leftmost column to the ring through a via stack
        if {$column != $first_column} continue
        set edge [expr {$ux - $plate_w / 2.0}]
        apply $wire metal5 [list [expr {$edge - 1.6}] [expr {$uy - $mim_bridge_half}] $edge [expr {$uy + $mim_bridge_half}]] $vss 1 x
        apply $wire metal6 [list [expr {$edge - 1.04}] [expr {$uy - $mim_top_half}] $ux [expr {$uy + $mim_top_half}]] $vss 1 x
        apply $wire via5 [list [expr {$edge - 0.72}] [expr {$uy - 0.31}] [expr {$edge - 0.10}] [expr {$uy + 0.31}]] $vss 1 -
        foreach layer {via4 via3 via2 via1} {
            apply $wire $layer [list [expr {$edge - 1.55}] [expr {$uy - 0.2}] [expr {$edge - 1.15}] [expr {$uy + 0.2}]] $vss 1 -
        }
        apply $wire metal1 [list [expr {$edge - $mim_left_margin - 0.1}] [expr {$uy - 0.25}] [expr {$edge - 1.1}] [expr {$uy + 0.25}]] $vss 1 x
    }

    # Place the switches and wire source, gate and drain
    set ports {}
    dict for {bit switch} $switches {
        set fingers [dict get $switch fingers]
        set sx [dict get $switch x]
        set half_frame [dict get $switch half_frame]
        set cell [dz::mim_bank_cell sg13g2::sg13_lv_nmos \
            [dict merge [sg13g2::sg13_lv_nmos_defaults] [list w $switch_w l 0.13 nf $fingers \
                topc 1 botc 0 viasrc 0 viadrn 100 viagate 0]] \
            [list [expr {-$half_frame}] [expr {-$half_switch - 0.275}] $half_frame [expr {$half_switch + 0.275}]]]
        getcell $cell child 0 0 parent [dz::um [expr {$sx + $shift_x}]] [dz::um [expr {$switch_y + $shift_y}]]

        # Run every source strip down into the ring. A source strip lies on
        # the ring's net but carries its share of the bit's current.
        set sources [expr {($fingers + 1) / 2}]
        set drain_count [expr {$fingers / 2 + 1}]
        set drains {}
        for {set index 0} {$index <= $fingers} {incr index} {
            set column_x [expr {$sx + ($index - $fingers / 2.0) * $mim_finger_pitch}]
            if {$index % 2} {
                apply $wire metal1 [list [expr {$column_x - 0.13}] -0.1 [expr {$column_x + 0.13}] \
                    [expr {$switch_y - $half_switch + 0.075}]] bottom$bit $sources y
            } else {
                lappend drains $column_x
                apply $wire metal2 [list [expr {$column_x - 0.1}] [expr {$switch_y + $half_switch - 0.2}] \
                    [expr {$column_x + 0.1}] $drain_bottom] bottom$bit $drain_count y
            }
        }

        # Join the gate contacts and label the gate
        set first_gate [expr {$sx - ($fingers - 1) / 2.0 * $mim_finger_pitch}]
        set last_gate [expr {$sx + ($fingers - 1) / 2.0 * $mim_finger_pitch}]
        set gate_box [list [expr {min($first_gate - 0.13, $sx - 0.4)}] [expr {$switch_y + $half_switch + 0.045}] \
            [expr {max($last_gate + 0.13, $sx + 0.4)}] [expr {$switch_y + $half_switch + 0.345}]]
        apply $wire metal1 $gate_box $gate$bit 1 x
        set gate_box [dz::grid_box [dz::shift_box $gate_box $shift_x $shift_y]]
        dz::label_port $gate$bit metal1 {*}$gate_box
        dict set ports $gate$bit $gate_box

        # Join the drains in one Metal2 riser as wide as the switch, up to the bit track
        set track [dict get $tracks $bit]
        set riser [list [expr {[lindex $drains 0] - 0.15}] $drain_bottom [expr {[lindex $drains end] + 0.15}] [lindex $track 1]]
        apply $wire metal2 $riser bottom$bit 1 y
        apply $via via2 $riser [list [lindex $riser 0] [lindex $track 0] [lindex $riser 2] [lindex $track 1]] bottom$bit 1
        dict lappend track_x $bit [lindex $riser 0] [lindex $riser 2]
    }

    # Paint each track over the span of its drops and riser
    dict for {bit span} $track_x {
        lassign [dict get $tracks $bit] t1 t2
        apply $wire metal3 [list [tcl::mathfunc::min {*}$span] $t1 [tcl::mathfunc::max {*}$span] $t2] bottom$bit 1 x
    }

    # Label the top plate on the last column's bottom unit
    set corner [dict get $units [list [expr {$columns - 1}] 0]]
    set top_box [dz::grid_box [dz::shift_box [list \
        [expr {[dict get $corner x] - $mim_top_half}] [expr {[dict get $corner y] - $mim_top_half}] \
        [expr {[dict get $corner x] + $mim_top_half}] [expr {[dict get $corner y] + $mim_top_half}]] $shift_x $shift_y]]
    dz::label_port $top metal6 {*}$top_box
    dict set ports $top $top_box

    # Close the ring around the array and the switches
    set inner [dz::grid_box [list $shift_x $shift_y [expr {$inner_right + $shift_x}] [expr {$inner_top + $shift_y}]]]
    return [dz::close_ring $inner $width $vss $ports]
}
