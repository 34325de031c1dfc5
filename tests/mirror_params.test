# Mirror parameters

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests magic_stub.tcl]
package require deltazeros

# Stand in for the generator, with the outline and labels that dz::nmos_geometry gives
set stub_outline {}
set stub_labels {}
proc dz::place_device {generator x y parameters} {
    lappend ::drawn [list place_device $generator $x $y {*}$parameters]
    set geometry [dz::nmos_geometry [dict get $parameters w] [dict get $parameters l] [dict get $parameters nf]]
    set bbox [dz::shift_box [dict get $geometry bbox] $x $y]
    if {$::stub_outline ne ""} {
        set bbox [dz::shift_box $::stub_outline $x $y]
    }
    lassign [dict get $geometry strips] first second
    lassign [dict get $geometry gate] - gate_y
    set gate_y [expr {$gate_y + 0.08}]
    set labels [dict create \
        D0 [dz::shift_box [list $first 1.0 [expr {$first + 0.005}] 1.005] $x $y] \
        G [dz::shift_box [list 0.6 $gate_y 0.605 [expr {$gate_y + 0.005}]] $x $y] \
        S1 [dz::shift_box [list $second 1.0 [expr {$second + 0.005}] 1.005] $x $y]]
    if {$::stub_labels ne ""} {
        set labels [dict map {name box} $::stub_labels {dz::shift_box $box $x $y}]
    }
    return [dict create cell sg13_lv_nmos_stub bbox $bbox labels $labels]
}

# Call the mirror and report the error and whether anything was drawn
proc try_mirror {args} {
    reset_drawn
    set code [catch {dz::mirror {*}$args} message]
    return [list $code [expr {[llength $::drawn] > 0}] $message]
}

proc drawn_calls {command} {
    lsearch -all -inline -index 0 $::drawn $command
}

proc labels {} {
    lmap call [drawn_calls label] {lrange $call 1 end}
}

# Palindrome of 48 units: ratio 7, six reference units
set longest [string repeat AAAAAAAR 3]
append longest [string reverse $longest]

# Drawing
test mirror-draws-default {a valid mirror paints every routing layer and the ring} -body {
    try_mirror
    painted_layers
} -result {metal1 metal2 metal3 psubdiff psubdiffcont via1 via2}

test mirror-makes-one-unit {the generator is called once, with the unit's size, and the unit is placed eleven times} -body {
    try_mirror
    list [lrange [lindex [drawn_calls place_device] 0] 4 end] [llength [drawn_calls place_device]] [llength [drawn_calls getcell]]
} -result {{w 2.0 l 0.5 nf 2 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0} 1 10}

test mirror-labels-ports {ports are labelled on the tracks in the order OUT REP REF G, then VSS on the source bus and on the ring} -body {
    try_mirror
    labels
} -result {{OUT c metal3} {REP c metal3} {REF c metal3} {G c metal3} {VSS c metal2} {VSS c metal1}}

test mirror-renames-nets {net names replace the port labels} -body {
    try_mirror g BIAS ref IBIAS out TAIL rep TAIL_REPLICA vss GND
    lmap label [labels] {lindex $label 0}
} -result {TAIL TAIL_REPLICA IBIAS BIAS GND GND}

test mirror-returns-ports {the result holds the bbox, a box for each port and the row} -body {
    set result [dz::mirror]
    list [dict get $result bbox] [dict keys [dict get $result ports]] [dict get $result units]
} -result {{0.000 0.000 28.160 10.150} {OUT REP REF G VSS} XAPAPRPAPAX}

test mirror-vss-port-on-bus {the VSS port of the result is the source bus, where the level above joins it} -body {
    set result [dz::mirror]
    dict get $result ports VSS
} -result {0.740 1.100 24.700 2.100}

test mirror-moves-to-origin {x and y set the outer corner of the ring} -body {
    lrange [dict get [dz::mirror x 5 y -3] bbox] 0 1
} -result {5.000 -3.000}

test mirror-via-per-strip {each drain and source strip of an active unit gets a via1, and the gate and the ring joint one more each} -body {
    try_mirror fingers 4
    llength [lsearch -all -index 1 [drawn_calls paint] via1]
} -result 47

test mirror-odd-fingers {three fingers give two drain and two source strips for each active unit} -body {
    try_mirror fingers 3
    llength [lsearch -all -index 1 [drawn_calls paint] via1]
} -result 38

test mirror-two-outputs {two outputs get a track each, A nearest the row} -body {
    try_mirror ratio 2 pattern ABRBA replica 0 out {OUTA OUTB}
    lmap label [labels] {lindex $label 0}
} -result {OUTA OUTB REF G VSS VSS}

test mirror-four-outputs {output D is drawn as an output and not as a dummy} -body {
    set result [dz::mirror ratio 2 pattern ABCDPRPDCBA out {O1 O2 O3 O4}]
    list [dict get $result units] [dict keys [dict get $result ports]]
} -result {XABCDPRPDCBAX {O1 O2 O3 O4 REP REF G VSS}}

test mirror-without-replica {without a replica no REP track is drawn} -body {
    try_mirror pattern AARAA replica 0
    lmap label [labels] {lindex $label 0}
} -result {OUT REF G VSS VSS}

test mirror-generator-outline {a unit whose outline differs from dz::nmos_geometry stops the drawing} -body {
    set stub_outline {0 0 2.1 2.55}
    try_mirror
} -cleanup {
    set stub_outline {}
} -match glob -result {1 1 {dz::mirror: the generator drew a unit of * 3.500 4.950, where dz::nmos_geometry expects * 3.460 4.950}}

test mirror-generator-one-finger {labels D and S of a one-finger unit are found} -body {
    set stub_labels {D {0.15 1.0 0.155 1.005} G {0.4 2.4 0.405 2.405} S {1.03 1.0 1.035 1.005}}
    lrange [try_mirror] 0 1
} -cleanup {
    set stub_labels {}
} -result {0 1}

test mirror-generator-strip-moved {a second strip away from dz::nmos_geometry stops the drawing} -body {
    set stub_labels {D0 {0.15 1.0 0.155 1.005} G {0.4 2.4 0.405 2.405} S1 {1.06 1.0 1.065 1.005}}
    try_mirror
} -cleanup {
    set stub_labels {}
} -match glob -result {1 1 {dz::mirror: the generator put S1 at x 2.462, where dz::nmos_geometry expects 2.430}}

test mirror-generator-gate-moved {a gate line away from dz::nmos_geometry stops the drawing} -body {
    set stub_labels {D0 {0.15 1.0 0.155 1.005} G {0.4 2.2 0.405 2.205} S1 {1.03 1.0 1.035 1.005}}
    try_mirror
} -cleanup {
    set stub_labels {}
} -match glob -result {1 1 {dz::mirror: the generator put G at y 4.603, where dz::nmos_geometry expects 4.800}}

test mirror-generator-no-label {a unit without a drain label stops the drawing} -body {
    set stub_labels {G {0.4 2.4 0.405 2.405} S1 {1.03 1.0 1.035 1.005}}
    try_mirror
} -cleanup {
    set stub_labels {}
} -match glob -result {1 1 {dz::mirror: the generator's unit has no label D or D0}}

# width limits
test mirror-width-at-minimum {a finger width of 0.5 um is allowed} -body {
    lrange [try_mirror width 0.5] 0 1
} -result {0 1}

test mirror-width-below-minimum {a finger width of 0.49 um stops and draws nothing} -body {
    try_mirror width 0.49
} -result {1 0 {dz::mirror: width is 0.49, outside the allowed range 0.5 to 10.0 um}}

test mirror-width-at-maximum {a finger width of 10 um is allowed} -body {
    lrange [try_mirror width 10] 0 1
} -result {0 1}

test mirror-width-above-maximum {a finger width of 10.01 um stops and draws nothing} -body {
    try_mirror width 10.01
} -match glob -result {1 0 {*width is 10.01, outside the allowed range 0.5 to 10.0 um}}

test mirror-width-off-grid {a finger width of 0.505 um stops and draws nothing} -body {
    try_mirror width 0.505
} -match glob -result {1 0 {*width is 0.505, which is not a multiple of 0.01 um}}

test mirror-width-garbled {a width that is no number stops and draws nothing} -body {
    try_mirror width 2u
} -match glob -result {1 0 {*width is '2u', which is not a number (allowed 0.5 to 10.0 um)}}

# length limits
test mirror-length-at-minimum {a gate length of 0.13 um is allowed} -body {
    lrange [try_mirror length 0.13] 0 1
} -result {0 1}

test mirror-length-below-minimum {a gate length of 0.12 um stops and draws nothing} -body {
    try_mirror length 0.12
} -match glob -result {1 0 {*length is 0.12, outside the allowed range 0.13 to 5.0 um}}

test mirror-length-at-maximum {a gate length of 5 um is allowed} -body {
    lrange [try_mirror length 5.0] 0 1
} -result {0 1}

test mirror-length-above-maximum {a gate length of 5.01 um stops and draws nothing} -body {
    try_mirror length 5.01
} -match glob -result {1 0 {*length is 5.01, outside the allowed range 0.13 to 5.0 um}}

test mirror-length-off-grid {a gate length of 0.135 um stops and draws nothing} -body {
    try_mirror length 0.135
} -match glob -result {1 0 {*length is 0.135, which is not a multiple of 0.01 um}}

test mirror-length-garbled {an empty length stops and draws nothing} -body {
    try_mirror length {}
} -match glob -result {1 0 {*length is '', which is not a number*}}

# fingers limits
test mirror-fingers-at-minimum {one finger per unit is allowed} -body {
    lrange [try_mirror fingers 1] 0 1
} -result {0 1}

test mirror-fingers-below-minimum {no fingers stops and draws nothing} -body {
    try_mirror fingers 0
} -match glob -result {1 0 {*fingers is 0, outside the allowed range 1 to 8}}

test mirror-fingers-at-maximum {eight fingers per unit are allowed} -body {
    lrange [try_mirror fingers 8] 0 1
} -result {0 1}

test mirror-fingers-above-maximum {nine fingers stop and draw nothing} -body {
    try_mirror fingers 9
} -match glob -result {1 0 {*fingers is 9, outside the allowed range 1 to 8}}

test mirror-fingers-fraction {a fractional finger count stops and draws nothing} -body {
    try_mirror fingers 2.5
} -match glob -result {1 0 {*fingers is '2.5', which is not an integer (allowed 1 to 8)}}

# ratio limits
test mirror-ratio-at-minimum {ratio 1 with two reference units is allowed} -body {
    lrange [try_mirror ratio 1 pattern ARRA replica 0] 0 1
} -result {0 1}

test mirror-ratio-below-minimum {ratio 0 stops and draws nothing} -body {
    try_mirror ratio 0
} -match glob -result {1 0 {*ratio is 0, outside the allowed range 1 to 16}}

test mirror-ratio-at-maximum {ratio 16, the high-pass tail's 15 and one more, is allowed} -body {
    lrange [try_mirror ratio 16 pattern AAAAAAAARAAAAAAAA replica 0] 0 1
} -result {0 1}

test mirror-ratio-above-maximum {ratio 17 stops and draws nothing} -body {
    set half [string repeat A 17]R
    try_mirror ratio 17 pattern $half[string reverse $half] replica 0
} -match glob -result {1 0 {*ratio is 17, outside the allowed range 1 to 16}}

test mirror-ratio-garbled {ratio 'four' stops and draws nothing} -body {
    try_mirror ratio four
} -match glob -result {1 0 {*ratio is 'four', which is not an integer*}}

# replica limits
test mirror-replica-off {replica 0 without P units is allowed} -body {
    lrange [try_mirror replica 0 pattern AARAA] 0 1
} -result {0 1}

test mirror-replica-below {replica -1 stops and draws nothing} -body {
    try_mirror replica -1
} -match glob -result {1 0 {*replica is -1, outside the allowed range 0 to 1}}

test mirror-replica-above {replica 2 stops and draws nothing} -body {
    try_mirror replica 2
} -match glob -result {1 0 {*replica is 2, outside the allowed range 0 to 1}}

test mirror-replica-garbled {replica 'yes' stops and draws nothing} -body {
    try_mirror replica yes
} -match glob -result {1 0 {*replica is 'yes', which is not an integer (allowed 0 to 1)}}

# dummies limits
test mirror-dummies-at-minimum {no dummies is allowed} -body {
    lrange [try_mirror dummies 0] 0 1
} -result {0 1}

test mirror-dummies-below-minimum {dummies -1 stops and draws nothing} -body {
    try_mirror dummies -1
} -match glob -result {1 0 {*dummies is -1, outside the allowed range 0 to 2}}

test mirror-dummies-at-maximum {two dummies at each end are allowed} -body {
    dict get [dz::mirror dummies 2] units
} -result XXAPAPRPAPAXX

test mirror-dummies-above-maximum {dummies 3 stops and draws nothing} -body {
    try_mirror dummies 3
} -match glob -result {1 0 {*dummies is 3, outside the allowed range 0 to 2}}

test mirror-dummies-garbled {dummies 'one' stops and draws nothing} -body {
    try_mirror dummies one
} -match glob -result {1 0 {*dummies is 'one', which is not an integer*}}

# ring width limits
test mirror-ring-at-minimum {a ring width of 0.36 um is allowed} -body {
    lrange [try_mirror ring 0.36] 0 1
} -result {0 1}

test mirror-ring-below-minimum {a ring width just under 0.36 um stops and draws nothing} -body {
    try_mirror ring 0.355
} -match glob -result {1 0 {*ring is 0.355, outside the allowed range 0.36 to 5.0 um}}

test mirror-ring-at-maximum {a ring width of 5 um is allowed} -body {
    lrange [try_mirror ring 5.0] 0 1
} -result {0 1}

test mirror-ring-above-maximum {a ring width just over 5 um stops and draws nothing} -body {
    try_mirror ring 5.005
} -match glob -result {1 0 {*ring is 5.005, outside the allowed range 0.36 to 5.0 um}}

test mirror-ring-garbled {a ring width that is no number stops and draws nothing} -body {
    try_mirror ring thick
} -match glob -result {1 0 {*ring is 'thick', which is not a number*}}

# Track width limits, each with enough cuts to hold one per strip
foreach name {output_track reference_track replica_track source_track} {
    test mirror-$name-at-minimum "$name 0.5 um is allowed" -body {
        lrange [try_mirror $name 0.5] 0 1
    } -result {0 1}

    test mirror-$name-below-minimum "$name 0.49 um stops and draws nothing" -body {
        try_mirror $name 0.49
    } -result [list 1 0 "dz::mirror: $name is 0.49, outside the allowed range 0.5 to 10.0 um"]

    test mirror-$name-at-maximum "$name 10 um is allowed" -body {
        lrange [try_mirror $name 10.0] 0 1
    } -result {0 1}

    test mirror-$name-above-maximum "$name 10.01 um stops and draws nothing" -body {
        try_mirror $name 10.01
    } -result [list 1 0 "dz::mirror: $name is 10.01, outside the allowed range 0.5 to 10.0 um"]

    test mirror-$name-off-grid "$name 0.505 um stops and draws nothing" -body {
        try_mirror $name 0.505
    } -result [list 1 0 "dz::mirror: $name is 0.505, which is not a multiple of 0.01 um"]

    test mirror-$name-garbled "$name that is no number stops and draws nothing" -body {
        try_mirror $name wide
    } -match glob -result [list 1 0 "*$name is 'wide', which is not a number*"]
}

# Cut limits, with a finger and tracks that hold eight cuts (0.41 um a cut)
set eight_cuts {width 3.33 output_track 3.24 reference_track 3.24 replica_track 3.24 source_track 3.24}
foreach name {drain_cuts source_cuts} {
    test mirror-$name-at-minimum "$name 1 is allowed" -body {
        lrange [try_mirror $name 1] 0 1
    } -result {0 1}

    test mirror-$name-below-minimum "$name 0 stops and draws nothing" -body {
        try_mirror $name 0
    } -result [list 1 0 "dz::mirror: $name is 0, outside the allowed range 1 to 8"]

    test mirror-$name-at-maximum "$name 8 is allowed where the finger and tracks hold them" -body {
        lrange [try_mirror {*}$eight_cuts $name 8] 0 1
    } -result {0 1}

    test mirror-$name-above-maximum "$name 9 stops and draws nothing" -body {
        try_mirror {*}$eight_cuts width 4.0 output_track 4.0 reference_track 4.0 replica_track 4.0 source_track 4.0 $name 9
    } -result [list 1 0 "dz::mirror: $name is 9, outside the allowed range 1 to 8"]

    test mirror-$name-garbled "$name 1.5 stops and draws nothing" -body {
        try_mirror $name 1.5
    } -result [list 1 0 "dz::mirror: $name is '1.5', which is not an integer (allowed 1 to 8)"]
}

# Cuts against the finger and the tracks: n cuts need 0.41 n - 0.04 um of track
test mirror-drain-cuts-finger-holds {a finger of 0.87 um holds two via1 cuts in a drain strip} -body {
    lrange [try_mirror width 0.87 drain_cuts 2 output_track 0.78 reference_track 0.78 replica_track 0.78] 0 1
} -result {0 1}

test mirror-drain-cuts-finger-short {a finger of 0.86 um stops two drain cuts and draws nothing} -body {
    try_mirror width 0.86 drain_cuts 2 output_track 0.78 reference_track 0.78 replica_track 0.78
} -result {1 0 {dz::mirror: width 0.86 holds 1 via1 cuts in a drain strip, drain_cuts 2 needs a finger of at least 0.87 um}}

foreach name {output_track replica_track reference_track} {
    test mirror-$name-holds-cuts "$name 0.78 um holds two via2 cuts of a drain strip" -body {
        lrange [try_mirror drain_cuts 2 output_track 1.0 reference_track 1.0 replica_track 1.0 $name 0.78] 0 1
    } -result {0 1}

    test mirror-$name-short-of-cuts "$name 0.77 um stops two drain cuts and draws nothing" -body {
        try_mirror drain_cuts 2 output_track 1.0 reference_track 1.0 replica_track 1.0 $name 0.77
    } -result [list 1 0 "dz::mirror: $name 0.77 holds 1 via2 cuts of a strip, drain_cuts 2 needs at least 0.78 um"]
}

test mirror-source-track-holds-cuts {a source bus of 1.19 um holds three via1 cuts of a source strip} -body {
    lrange [try_mirror source_cuts 3 source_track 1.19] 0 1
} -result {0 1}

test mirror-source-track-short-of-cuts {a source bus of 1.18 um stops three source cuts and draws nothing} -body {
    try_mirror source_cuts 3 source_track 1.18
} -result {1 0 {dz::mirror: source_track 1.18 holds 2 via1 cuts of a strip, source_cuts 3 needs at least 1.19 um}}

# A reference unit at the row's first place is still a reference
set reference_first {pattern RAAAAR ratio 2 replica 0 drain_cuts 2 output_track 0.78}
test mirror-reference-first-track-short {with R first, a reference track of 0.5 um stops two drain cuts} -body {
    try_mirror {*}$reference_first reference_track 0.5
} -result {1 0 {dz::mirror: reference_track 0.5 holds 1 via2 cuts of a strip, drain_cuts 2 needs at least 0.78 um}}

test mirror-reference-first-track-holds {with R first, a reference track of 0.78 um holds two drain cuts} -body {
    lrange [try_mirror {*}$reference_first reference_track 0.78] 0 1
} -result {0 1}

test mirror-reference-first-net {with R first, an output on the reference's net stops} -body {
    try_mirror pattern RAAAAR ratio 2 replica 0 ref OUT
} -result {1 0 {dz::mirror: out A is 'OUT', which is already the net of ref}}

test mirror-unused-tracks-free {without R and P, narrow reference and replica tracks do not limit the drain cuts} -body {
    lrange [try_mirror pattern AAXAA replica 0 drain_cuts 2 output_track 0.78 reference_track 0.5 replica_track 0.5] 0 1
} -result {0 1}

# Conductors of the DC branches
proc plan_of {args} {
    dz::mirror_plan [dict merge $dz::mirror_defaults $args]
}

# Conductors as layer, net, divisor and axis, with their count
proc conductor_kinds {plan} {
    set kinds {}
    foreach conductor [dict get $plan conductors] {
        lassign $conductor layer box net divisor axis
        dict incr kinds [list $layer $net $divisor $axis]
    }
    lsort -index 0 [lmap {kind count} $kinds {list {*}$kind $count}]
}

test mirror-conductors-default {every strip, via, track and the bus carries its net, with the share of its device's fingers} -body {
    join [conductor_kinds [plan_of]] \n
} -result {metal1 OUT 8 y 8
metal1 REP 8 y 8
metal1 REF 2 y 2
metal2 VSS 1 x 1
metal2 OUT 4 y 4
metal2 REP 4 y 4
metal2 REF 1 y 1
metal3 OUT 1 x 1
metal3 REP 1 x 1
metal3 REF 1 x 1
via1 OUT 8 - 8
via1 OUT 4 - 4
via1 REP 8 - 8
via1 REP 4 - 4
via1 REF 2 - 2
via1 REF 1 - 1
via2 OUT 4 - 4
via2 REP 4 - 4
via2 REF 1 - 1}

test mirror-conductors-odd-fingers {with three fingers an end strip carries one finger and an inner strip two} -body {
    set plan [plan_of fingers 3 pattern AARAA ratio 4 replica 0]
    lsort -unique [lmap conductor [dict get $plan conductors] {
        lassign $conductor layer box net divisor
        if {$net ne "OUT" || $layer ni {metal1 metal2}} continue
        list $layer $divisor
    }]
} -result {{metal1 12} {metal1 6} {metal2 12} {metal2 6}}

test mirror-conductors-tracks {the tracks and the bus are recorded at their drawn widths} -body {
    set plan [plan_of output_track 1.5 reference_track 0.6 replica_track 0.7 source_track 2.5]
    lmap conductor [dict get $plan conductors] {
        lassign $conductor layer box net divisor axis
        if {$layer ni {metal2 metal3} || $axis ne "x"} continue
        list $net [format %.2f [expr {[lindex $box 3] - [lindex $box 1]}]]
    }
} -result {{VSS 2.50} {OUT 1.50} {REP 0.70} {REF 0.60}}

# Cuts that Magic writes in a box, by the rules that checks/common.tcl reads from the kit
source [file join $root checks common.tcl]
set cut_rules [check::cut_rules [check::read_text \
    [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2-cifout.tech] "GDS output rules"]]

proc via_cuts {plan layer net} {
    lsort -unique [lmap conductor [dict get $plan conductors] {
        lassign $conductor shape box shape_net
        if {$shape ne $layer || $shape_net ne $net} continue
        check::cuts [dict get $::cut_rules $layer] {*}$box
    }]
}

test mirror-cuts-drawn {each drain via2 and source via1 holds exactly its cut count, and the drain via1 at least that} -body {
    set found {}
    foreach cuts {1 2 3 5 8} {
        set plan [plan_of width 3.4 drain_cuts $cuts source_cuts $cuts \
            output_track 3.24 reference_track 3.24 replica_track 3.24 source_track 3.24]
        set drain_via1 [lmap conductor [dict get $plan conductors] {
            lassign $conductor layer box net divisor
            if {$layer ne "via1" || $net ne "OUT" || $divisor != 4} continue
            check::cuts [dict get $::cut_rules via1] {*}$box
        }]
        lappend found [list [via_cuts $plan via2 OUT] [lsort -unique [lmap conductor [dict get $plan conductors] {
            lassign $conductor layer box net divisor
            if {$layer ne "via1" || $net ne "OUT" || $divisor != 8} continue
            check::cuts [dict get $::cut_rules via1] {*}$box
        }]] [lsort -unique $drain_via1]]
    }
    set found
} -result {{1 1 8} {2 2 8} {3 3 8} {5 5 8} {8 8 8}}

test mirror-cuts-fit-exactly {a track just wide enough for n cuts holds n, and its via box n, for n 1 to 8} -body {
    lmap cuts {1 2 3 4 5 6 7 8} {
        set height [expr {[dz::cut_track $cuts] - 0.12}]
        list [check::cuts [dict get $::cut_rules via2] 0 0 0.2 [dz::cut_column $cuts]] \
            [dz::column_cuts $height]
    }
} -result {{1 1} {2 2} {3 3} {4 4} {5 5} {6 6} {7 7} {8 8}}

test mirror-ring-carries-none {no conductor of a DC branch reaches the ring, and one via1 joins the bus to it} -body {
    set plan [plan_of]
    lassign [dict get $plan inner] ix1 iy1 ix2 iy2
    set outside [lmap conductor [dict get $plan conductors] {
        lassign [lindex $conductor 1] x1 y1 x2 y2
        if {$x1 > $ix1 && $y1 > $iy1 && $x2 < $ix2 && $y2 < $iy2} continue
        set conductor
    }]
    set joints [lmap shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ne "via1" || $x2 > [lindex [dict get $plan bus] 0] + 0.3} continue
        set shape
    }]
    list $outside [llength $joints]
} -result {{} 1}

test mirror-records-painted {dz::mirror records each conductor it paints with dz::conduct} -body {
    set dz::conductors {}
    reset_drawn
    dz::mirror
    set recorded [llength $dz::conductors]
    set planned [llength [dict get [plan_of] conductors]]
    set painted [llength [lsearch -all -index 1 [drawn_calls paint] via2]]
    list $recorded $planned $painted
} -result {67 67 10}

test mirror-gate-around-dummies {a dummy inside the pattern splits the gate bus, and each part is taken up to the gate track} -body {
    set plan [plan_of pattern AAXAA replica 0]
    set straps [lmap shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ne "via2"} continue
        set shape
    }]
    llength $straps
} -result 2

# Position limits, with the default mirror 28.16 um by 10.15 um
test mirror-x-at-minimum {x -1000 is allowed} -body {
    lrange [try_mirror x -1000] 0 1
} -result {0 1}

test mirror-x-below-minimum {x just under -1000 stops and draws nothing} -body {
    try_mirror x -1000.005
} -match glob -result {1 0 {*x is -1000.005, outside the allowed range -1000 to 1000 um}}

test mirror-x-at-maximum {x where the ring ends at 1000 um is allowed} -body {
    lrange [try_mirror x 971.84] 0 1
} -result {0 1}

test mirror-x-above-maximum {x that puts the ring past 1000 um stops and draws nothing} -body {
    try_mirror x 971.845
} -match glob -result {1 0 {*x is 971.845, outside the allowed range -1000 to 971.840 um}}

test mirror-x-garbled {x that is no number stops and draws nothing} -body {
    try_mirror x left
} -match glob -result {1 0 {*x is 'left', which is not a number*}}

test mirror-y-at-minimum {y -1000 is allowed} -body {
    lrange [try_mirror y -1000] 0 1
} -result {0 1}

test mirror-y-below-minimum {y just under -1000 stops and draws nothing} -body {
    try_mirror y -1000.005
} -match glob -result {1 0 {*y is -1000.005, outside the allowed range -1000 to 1000 um}}

test mirror-y-at-maximum {y where the ring ends at 1000 um is allowed} -body {
    lrange [try_mirror y 989.85] 0 1
} -result {0 1}

test mirror-y-above-maximum {y that puts the ring past 1000 um stops and draws nothing} -body {
    try_mirror y 989.855
} -match glob -result {1 0 {*y is 989.855, outside the allowed range -1000 to 989.850 um}}

# Pattern length and letters
test mirror-pattern-at-minimum {ARA, three units, is allowed with ratio 2} -body {
    lrange [try_mirror pattern ARA ratio 2 replica 0] 0 1
} -result {0 1}

test mirror-pattern-below-minimum {a two unit pattern stops and draws nothing} -body {
    try_mirror pattern AR ratio 1 replica 0
} -match glob -result {1 0 {*pattern 'AR' has 2 units, outside the allowed range 3 to 48}}

test mirror-pattern-at-maximum {a 48 unit pattern is allowed} -body {
    lrange [try_mirror pattern $longest ratio 7 replica 0] 0 1
} -result {0 1}

test mirror-pattern-above-maximum {a 49 unit pattern stops and draws nothing} -body {
    try_mirror pattern ${longest}R ratio 7 replica 0
} -match glob -result {1 0 {*pattern '*' has 49 units, outside the allowed range 3 to 48}}

test mirror-pattern-letter {a letter outside R, P, X and A to D stops} -body {
    try_mirror pattern AAERAA
} -match glob -result {1 0 {*pattern is 'AAERAA', which is not a string of R, P, X and A to D}}

test mirror-pattern-lower-case {lower-case letters stop} -body {
    try_mirror pattern apaprpapa
} -match glob -result {1 0 {*pattern is 'apaprpapa', which is not a string of R, P, X and A to D}}

test mirror-pattern-empty {an empty pattern stops} -body {
    try_mirror pattern {}
} -match glob -result {1 0 {*pattern is '', which is not a string of R, P, X and A to D}}

test mirror-pattern-dummy-inside {dummies X inside a mirror's pattern are allowed} -body {
    list [lrange [try_mirror ratio 2 pattern AXRXA replica 0] 0 1] [dict get [dz::mirror ratio 2 pattern AXRXA replica 0] units]
} -result {{0 1} XAXRXAX}

test mirror-pattern-without-output {a pattern without A stops} -body {
    try_mirror pattern BRB ratio 2 replica 0 out {OUTB}
} -match glob -result {1 0 {*pattern 'BRB' has no output unit A}}

test mirror-pattern-skips-output {output C without output B stops} -body {
    try_mirror pattern ACRCA ratio 2 replica 0 out {OUTA OUTC}
} -match glob -result {1 0 {*pattern 'ACRCA' has output C without output B}}

# Pattern counts against the ratio
test mirror-pattern-short-of-ratio {two output units for ratio 4 stop} -body {
    try_mirror pattern ARA replica 0
} -match glob -result {1 0 {*pattern 'ARA' has 2 A and 1 R units, ratio 4 needs 4 A units}}

test mirror-pattern-first-output-wrong {A off the ratio while B is on it names A} -body {
    try_mirror pattern AABRBAA ratio 2 replica 0 out {OUTA OUTB}
} -match glob -result {1 0 {*pattern 'AABRBAA' has 4 A and 1 R units, ratio 2 needs 2 A units}}

test mirror-pattern-second-output-wrong {B off the ratio while A is on it names B} -body {
    try_mirror pattern ABBRBBA ratio 2 replica 0 out {OUTA OUTB}
} -match glob -result {1 0 {*pattern 'ABBRBBA' has 4 B and 1 R units, ratio 2 needs 2 B units}}

test mirror-pattern-replica-short {a replica with fewer units than the output stops} -body {
    try_mirror pattern PAARAAP
} -match glob -result {1 0 {*pattern 'PAARAAP' has 2 P and 1 R units, replica 1 with ratio 4 needs 4 P units}}

test mirror-pattern-replica-missing {replica 1 without P units stops} -body {
    try_mirror pattern AARAA replica 1
} -match glob -result {1 0 {*pattern 'AARAA' has 0 P and 1 R units, replica 1 with ratio 4 needs 4 P units}}

test mirror-pattern-replica-unwanted {P units with replica 0 stop} -body {
    try_mirror pattern APAPRPAPA replica 0
} -match glob -result {1 0 {*pattern 'APAPRPAPA' has replica units P, but replica is 0}}

test mirror-pattern-replica-single-unwanted {a single P unit with replica 0 stops} -body {
    try_mirror pattern ARPRA ratio 1 replica 0
} -result {1 0 {dz::mirror: pattern 'ARPRA' has replica units P, but replica is 0}}

# Common centroid
test mirror-pattern-reference-off-centre {AARA stops, naming the reference and the rule for odd counts} -body {
    try_mirror pattern AARA ratio 3 replica 0
} -match glob -result {1 0 {*pattern 'AARA' is not common-centroid: the units of R are centred at 2, the row at 1.5; an odd count of units can only be centred in a row of odd length, with a dummy X or another device in the middle}}

test mirror-pattern-outputs-off-centre {AABRABB stops, naming the first output off the centre} -body {
    try_mirror pattern AABRABB ratio 3 replica 0 out {OUTA OUTB}
} -match glob -result {1 0 {*pattern 'AABRABB' is not common-centroid: the units of A are centred at 1.66667, the row at 3}}

test mirror-pattern-outputs-off-centre-swapped {BBARBAA stops, naming A, now right of the centre} -body {
    try_mirror pattern BBARBAA ratio 3 replica 0 out {OUTA OUTB}
} -match glob -result {1 0 {*pattern 'BBARBAA' is not common-centroid: the units of A are centred at 4.33333, the row at 3}}

test mirror-pattern-replica-beside-output {PPPPRAAAA stops, naming the replica} -body {
    try_mirror pattern PPPPRAAAA
} -match glob -result {1 0 {*pattern 'PPPPRAAAA' is not common-centroid: the units of P are centred at 1.5, the row at 4}}

# Arrays of outputs whose reference sits in another cell. The block's patterns: the
# high-pass tails (15 and 15 units, a dummy in the middle, the B units the mirror image
# of the A units), the low-pass IBIAS line (5 and 5 units, and one unit each of C and D
# as mirror images) and the ITUNE line (13 units).
set high_pass ABBABAABBAABABBXAABABBAABBABAAB
set low_pass ABABBCXDAABAB
set tune AAAAAAAAAAAAA

test mirror-array-high-pass {the high-pass tails, two outputs of 15 units about a dummy, are allowed} -body {
    lrange [try_mirror pattern $high_pass replica 0 out {EP EN}] 0 1
} -result {0 1}

test mirror-array-low-pass {the low-pass IBIAS line, 5, 5, 1 and 1 units, is allowed} -body {
    lrange [try_mirror pattern $low_pass replica 0 out {E1P E1N EA EB}] 0 1
} -result {0 1}

test mirror-array-tune {the ITUNE line, one output of 13 units, is allowed} -body {
    lrange [try_mirror pattern $tune replica 0 out EA] 0 1
} -result {0 1}

test mirror-array-counts {the block's patterns hold the counts of the schematic} -body {
    lmap pattern [list $high_pass $low_pass $tune] {
        lmap letter {A B C D X} {regexp -all $letter $pattern}
    }
} -result {{15 15 0 0 1} {5 5 1 1 1} {13 0 0 0 0}}

test mirror-array-high-pass-moments {the high-pass pattern cancels a linear, a square and a cubic gradient between EP and EN} -body {
    set moments {}
    foreach letter {A B} {
        set sums {0 0 0}
        for {set i 0} {$i < [string length $high_pass]} {incr i} {
            if {[string index $high_pass $i] ne $letter} continue
            set d [expr {$i - 15}]
            set sums [list [expr {[lindex $sums 0] + $d}] [expr {[lindex $sums 1] + $d * $d}] [expr {[lindex $sums 2] + $d * $d * $d}]]
        }
        lappend moments $sums
    }
    set moments
} -result {{0 1240 0} {0 1240 0}}

test mirror-array-labels {an array has no reference track or port} -body {
    try_mirror pattern $low_pass replica 0 out {E1P E1N EA EB}
    lmap label [labels] {lindex $label 0}
} -result {E1P E1N EA EB G VSS VSS}

test mirror-array-ratio-unused {the ratio does not apply to an array, so its outputs may differ} -body {
    lrange [try_mirror pattern $low_pass ratio 1 replica 0 out {E1P E1N EA EB}] 0 1
} -result {0 1}

test mirror-array-reference-unused {without R the ref name is not used, so it may repeat a net} -body {
    lrange [try_mirror pattern $tune replica 0 out EA ref EA] 0 1
} -result {0 1}

test mirror-array-even-row {the high-pass tails without the middle dummy stop, naming the rule for odd counts} -body {
    try_mirror pattern [string map {X {}} $high_pass] replica 0 out {EP EN}
} -match glob -result {1 0 {*pattern 'ABBABAABBAABABBAABABBAABBABAAB' is not common-centroid: the units of A are centred at 14.4667, the row at 14.5; an odd count of units can only be centred in a row of odd length, with a dummy X or another device in the middle}}

test mirror-array-even-row-swapped {with A and B exchanged the even row names A again, now right of the middle} -body {
    try_mirror pattern [string map {X {} A B B A} $high_pass] replica 0 out {EP EN}
} -match glob -result {1 0 {*pattern 'BAABABBAABBABAABBABAABBAABABBA' is not common-centroid: the units of A are centred at 14.5333, the row at 14.5; an odd count*}}

test mirror-array-odd-row-off-centre {an odd row whose outputs are not centred stops} -body {
    try_mirror pattern AAAAAAAABBBBBBBXAAAAAAABBBBBBBB replica 0 out {EP EN}
} -match glob -result {1 0 {*pattern 'AAAAAAAABBBBBBBXAAAAAAABBBBBBBB' is not common-centroid: the units of A are centred at 10.7333, the row at 15}}

test mirror-array-single-off-image {a single-unit output opposite a dummy stops, naming the rule for single units} -body {
    try_mirror pattern ABABBCDXAABAB replica 0 out {E1P E1N EA EB}
} -result {1 0 {dz::mirror: pattern 'ABABBCDXAABAB' is not common-centroid: output C has its one unit at 5, off the row's middle at 6, and no other single-unit output sits at its mirror image 7; a single-unit output must sit in the middle or opposite another one}}

test mirror-array-single-opposite-larger {a single-unit output opposite a unit of a larger output stops} -body {
    try_mirror pattern ABXBXBB replica 0 out {O1 O2}
} -result {1 0 {dz::mirror: pattern 'ABXBXBB' is not common-centroid: output A has its one unit at 0, off the row's middle at 3, and no other single-unit output sits at its mirror image 6; a single-unit output must sit in the middle or opposite another one}}

test mirror-array-single-in-middle {a single-unit output in the middle is centred} -body {
    lrange [try_mirror pattern AABAA replica 0 out {O1 O2}] 0 1
} -result {0 1}

test mirror-array-singles-need-array {single units as mirror images are refused beside a reference} -body {
    try_mirror pattern ARB ratio 1 replica 0 out {O1 O2}
} -match glob -result {1 0 {*pattern 'ARB' is not common-centroid: the units of A are centred at 0, the row at 1}}

test mirror-array-replica-refused {an array takes no replica} -body {
    try_mirror pattern $tune replica 1 out EA
} -result {1 0 {dz::mirror: pattern 'AAAAAAAAAAAAA' has no reference unit R, so it is an array of outputs without its reference, and replica must be 0}}

test mirror-array-replica-units-refused {P units without R stop} -body {
    try_mirror pattern PAAP replica 1
} -result {1 0 {dz::mirror: pattern 'PAAP' has replica units P but no reference unit R, and an array of outputs without its reference takes no replica}}

test mirror-array-replica-single-refused {a single P unit without R stops} -body {
    try_mirror pattern AAPAA replica 0 out OUTA
} -result {1 0 {dz::mirror: pattern 'AAPAA' has replica units P but no reference unit R, and an array of outputs without its reference takes no replica}}

test mirror-array-dummies-only {a pattern of dummies alone stops} -body {
    try_mirror pattern XXX replica 0
} -match glob -result {1 0 {*pattern 'XXX' has no output unit A}}

# Output nets
test mirror-out-too-few {one output name for two outputs stops} -body {
    try_mirror pattern ABRBA ratio 2 replica 0
} -match glob -result {1 0 {*out names 1 nets (OUT), the pattern has 2 outputs (A, B)}}

test mirror-out-too-many {two output names for one output stop} -body {
    try_mirror out {OUTA OUTB}
} -match glob -result {1 0 {*out names 2 nets (OUTA, OUTB), the pattern has 1 outputs (A)}}

test mirror-out-empty {no output name stops} -body {
    try_mirror out {}
} -match glob -result {1 0 {*out names 0 nets (), the pattern has 1 outputs (A)}}

# Nets
test mirror-net-garbled {a gate net with a space stops and draws nothing} -body {
    try_mirror g {G 1}
} -match glob -result {1 0 {*g is 'G 1', which is not a plain net name*}}

test mirror-net-dash {an output net with a dash stops and draws nothing} -body {
    try_mirror out {OUT-1}
} -match glob -result {1 0 {*out A is 'OUT-1', which is not a plain net name*}}

test mirror-net-gate-on-reference {the reference on the gate's net names ref} -body {
    try_mirror ref G
} -match glob -result {1 0 {*ref is 'G', which is already the net of g}}

test mirror-net-reference-on-gate {the gate on the reference's net also names ref, the later one} -body {
    try_mirror g REF
} -match glob -result {1 0 {*ref is 'REF', which is already the net of g}}

test mirror-net-outputs-repeated {two outputs on one net name the second} -body {
    try_mirror pattern ABRBA ratio 2 replica 0 out {TAIL TAIL}
} -match glob -result {1 0 {*out B is 'TAIL', which is already the net of out A}}

test mirror-net-repeated-case {nets that differ only in case stop} -body {
    try_mirror vss out
} -match glob -result {1 0 {*vss is 'out', which is already the net of out A}}

test mirror-net-replica-unused {without a replica the rep name is not used, so it may repeat a net} -body {
    lrange [try_mirror pattern AARAA replica 0 rep OUT] 0 1
} -result {0 1}

# Missing or garbled parameters
test mirror-unknown-parameter {an unknown parameter is named and nothing is drawn} -body {
    try_mirror outputs 2
} -match glob -result {1 0 {*unknown parameter 'outputs'*}}

test mirror-missing-value {a parameter without its value stops and draws nothing} -body {
    try_mirror width
} -match glob -result {1 0 {*name value pairs*}}

test mirror-missing-value-later {a value missing after other pairs stops and draws nothing} -body {
    try_mirror width 2.0 length
} -match glob -result {1 0 {*name value pairs*}}

test mirror-dashed-name {a parameter written with a dash is accepted} -body {
    lrange [try_mirror -fingers 4] 0 1
} -result {0 1}

# Netlist
test mirror-netlist-reference {the reference cell's parameters give its device lines} -body {
    dz::mirror_netlist mirror {width 2.0 length 0.5 fingers 2 ratio 4 pattern APAPRPAPA replica 1 dummies 1}
} -result {.subckt mirror G REF OUT REP VSS
XMR REF G VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMA OUT G VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=4
XMP REP G VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=4
XMDUM VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=2
.ends
}

test mirror-netlist-defaults {options left out take the defaults} -body {
    string equal [dz::mirror_netlist mirror {}] \
        [dz::mirror_netlist mirror {width 2.0 length 0.5 fingers 2 ratio 4 pattern APAPRPAPA replica 1 dummies 1}]
} -result 1

test mirror-netlist-outputs {two outputs without replica or dummies, odd sizes} -body {
    dz::mirror_netlist tail {width 1.1 length 0.13 fingers 3 ratio 1 pattern ABRRBA replica 0 dummies 0 out {OUTA OUTB} ref IBIAS}
} -result {.subckt tail G IBIAS OUTA OUTB VSS
XMR IBIAS G VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=3 m=2
XMA OUTA G VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=3 m=2
XMB OUTB G VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=3 m=2
.ends
}

test mirror-netlist-names-apart {output D and the dummies get different instance names} -body {
    set text [dz::mirror_netlist wide {ratio 2 pattern ABCDPRPDCBA out {O1 O2 O3 O4}}]
    lmap line [lrange [split $text \n] 1 end-2] {lindex $line 0}
} -result {XMR XMA XMB XMC XMD XMP XMDUM}

test mirror-netlist-array {an array lists its outputs and its dummies, inner ones included, without a reference} -body {
    dz::mirror_netlist hp_tails [list width 2.25 length 0.25 fingers 2 pattern $high_pass replica 0 out {EP EN}]
} -result {.subckt hp_tails G EP EN VSS
XMA EP G VSS VSS sg13_lv_nmos w=4.5u l=0.25u ng=2 m=15
XMB EN G VSS VSS sg13_lv_nmos w=4.5u l=0.25u ng=2 m=15
XMDUM VSS VSS VSS VSS sg13_lv_nmos w=4.5u l=0.25u ng=2 m=3
.ends
}

test mirror-netlist-array-no-dummies {an array without dummies has no dummy line} -body {
    dz::mirror_netlist tune_tails [list width 1.0 length 0.5 fingers 2 pattern $tune replica 0 dummies 0 g GT out EA]
} -result {.subckt tune_tails GT EA VSS
XMA EA GT VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=13
.ends
}

test mirror-netlist-bad {an invalid parameter set gives no netlist} -body {
    dz::mirror_netlist mirror {ratio 3}
} -returnCodes error -match glob -result {*pattern 'APAPRPAPA' has 4 A and 1 R units, ratio 3 needs 3 A units}

test mirror-netlist-unknown {an unknown option gives no netlist} -body {
    dz::mirror_netlist mirror {fingerz 2}
} -returnCodes error -match glob -result {*unknown parameter 'fingerz'*}

# Reference cell
test mirror-reference-cell {the layout script draws the parameters whose netlist the schematic holds} -body {
    reset_drawn
    source [file join $root cells mirror layout.tcl]
    set lines [lrange [split [dz::mirror_netlist mirror $mirror_parameters] \n] 1 end-2]
    set handle [open [file join $root cells mirror mirror.sch]]
    set schematic [read $handle]
    close $handle
    set found {}
    foreach {- name size} [regexp -all -inline {name=M(\w+)\n(l=\S+\nw=\S+\nng=\S+\nm=\S+)} $schematic] {
        lassign [split $size \n] l w ng m
        lappend found "XM$name $w $l $ng $m"
    }
    set expected [lmap line $lines {lreplace $line 1 5}]
    list [expr {[lsort $found] eq [lsort $expected]}] [llength $found]
} -result {1 4}

# Arrays built for unit counts
proc array_counts {pattern} {
    lmap letter {A B C D} {
        set count [regexp -all $letter $pattern]
        if {!$count} continue
        set count
    }
}

test mirror-array-builder-block {the builder gives centred arrays for the block's counts} -body {
    expr {srand(3)}
    lmap counts {{15 15} {5 5 1 1} {13}} {
        set pattern [dz::mirror_array $counts]
        dz::require_mirror_pattern test $pattern 1 0
        list [array_counts $pattern] [string length $pattern]
    }
} -result {{{15 15} 31} {{5 5 1 1} 13} {13 13}}

test mirror-array-builder-edges {the builder pads short rows and gives odd counts triples, with dummies where no partner is left} -body {
    expr {srand(4)}
    lmap counts {{1} {2} {1 1} {1 1 1} {3 3 3} {1 3} {3 5 7 9}} {
        set pattern [dz::mirror_array $counts]
        dz::require_mirror_pattern test $pattern 1 0
        array_counts $pattern
    }
} -result {1 2 {1 1} {1 1 1} {3 3 3} {1 3} {3 5 7 9}}

test mirror-array-builder-random {300 random count sets all give centred arrays with their counts} -body {
    expr {srand(11)}
    set failures {}
    for {set i 0} {$i < 300} {incr i} {
        set counts {}
        for {set k 0} {$k < [dz::random_integer 1 4]} {incr k} {
            lappend counts [dz::random_integer 1 12]
        }
        set pattern [dz::mirror_array $counts]
        if {[catch {dz::require_mirror_pattern test $pattern 1 0} message] || [array_counts $pattern] ne $counts} {
            lappend failures "$counts $pattern $message"
        }
    }
    lrange $failures 0 2
} -result {}

# Random parameters
test mirror-random-valid {200 random draws all pass the check} -body {
    expr {srand(7)}
    set failures {}
    for {set i 0} {$i < 200} {incr i} {
        set options [dz::mirror_random]
        if {[catch {dz::mirror_check [dict merge $dz::mirror_defaults $options]} message]} {
            lappend failures $message
        }
    }
    list [llength $failures] [lrange $failures 0 2]
} -result {0 {}}

test mirror-random-draws {40 random draws are drawn to the end} -body {
    expr {srand(8)}
    set failures 0
    for {set i 0} {$i < 40} {incr i} {
        if {[lindex [try_mirror {*}[dz::mirror_random]] 0]} {
            incr failures
        }
    }
    set failures
} -result 0

test mirror-random-spread {300 draws reach every ratio, output count, replica, dummy, finger and cut setting, and arrays} -body {
    expr {srand(9)}
    set seen {}
    for {set i 0} {$i < 300} {incr i} {
        set options [dz::mirror_random]
        set kind [expr {[string first R [dict get $options pattern]] >= 0 ? "mirror" : "array"}]
        dict set seen kind $kind 1
        if {$kind eq "mirror"} {
            dict set seen ratio [dict get $options ratio] 1
        }
        dict set seen outputs [llength [dict get $options out]] 1
        foreach key {replica dummies fingers drain_cuts source_cuts} {
            dict set seen $key [dict get $options $key] 1
        }
    }
    set kinds [lsort [dict keys [dict get $seen kind]]]
    concat [list $kinds] [lmap key {ratio outputs replica dummies fingers drain_cuts source_cuts} {lsort -integer [dict keys [dict get $seen $key]]}]
} -result {{array mirror} {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {1 2 3 4} {0 1} {0 1 2} {1 2 3 4 5 6 7 8} {1 2 3 4 5 6 7 8} {1 2 3 4 5 6 7 8}}

test mirror-random-tracks {200 draws span each track width from its least to 10 um} -body {
    expr {srand(10)}
    set low {}
    set high {}
    for {set i 0} {$i < 200} {incr i} {
        set options [dz::mirror_random]
        foreach key {output_track reference_track replica_track source_track} {
            set value [dict get $options $key]
            if {![dict exists $low $key] || $value < [dict get $low $key]} {dict set low $key $value}
            if {![dict exists $high $key] || $value > [dict get $high $key]} {dict set high $key $value}
        }
    }
    lmap key {output_track reference_track replica_track source_track} {
        list [expr {[dict get $low $key] < 1.0}] [expr {[dict get $high $key] > 9.0}]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test mirror-random-seeded {the same seed gives the same draw} -body {
    expr {srand(5)}
    set first [dz::mirror_random]
    expr {srand(5)}
    string equal $first [dz::mirror_random]
} -result 1

cleanupTests
