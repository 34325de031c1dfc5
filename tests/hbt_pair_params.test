# HBT pair parameters

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests magic_stub.tcl]
package require deltazeros

# Stand-in device files, since the stub reads no GDS
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hbt_pair_params.[pid]]
file mkdir $scratch
foreach nx {1 2 10} {
    close [open [file join $scratch npn13g2_nx$nx.gds] w]
}
puts "device stand-ins in $scratch"

# Call the pair and report the error and whether anything was drawn
proc try_pair {args} {
    reset_drawn
    set code [catch {dz::hbt_pair devices $::scratch {*}$args} message]
    return [list $code [expr {[llength $::drawn] > 0}] $message]
}

proc drawn_calls {command} {
    lsearch -all -inline -index 0 $::drawn $command
}

# Drawing
test pair-draws-default {a valid pair paints every routing layer and the ring} -body {
    try_pair
    painted_layers
} -result {metal1 metal2 metal3 metal4 metal5 psubdiff psubdiffcont via1 via2 via3 via4}

test pair-places-units {ABBA with one dummy at each end places six units} -body {
    try_pair nx 2
    lmap call [drawn_calls getcell] {lindex $call 1}
} -result {npn13g2_nx2 npn13g2_nx2 npn13g2_nx2 npn13g2_nx2 npn13g2_nx2 npn13g2_nx2}

test pair-places-without-dummies {ABBAABBA without dummies places eight units} -body {
    try_pair pattern ABBAABBA dummies 0
    llength [drawn_calls getcell]
} -result 8

test pair-reads-readonly {the device GDS is read with readonly set} -body {
    try_pair nx 2
    set reads [drawn_calls gds]
    list [lindex $reads 1] [lindex $reads 2 0] [file tail [lindex $reads 2 2]]
} -result {{gds readonly true} gds npn13g2_nx2.gds}

test pair-labels-ports {ports are labelled in the order C1 B1 E1 C2 B2 E2 VSS} -body {
    try_pair
    lmap call [drawn_calls label] {lrange $call 1 end}
} -result {{C1 c metal2} {B1 c metal2} {E1 c metal4} {C2 c metal2} {B2 c metal2} {E2 c metal4} {VSS c metal1}}

test pair-renames-nets {net names replace the port labels} -body {
    try_pair c1 CP b1 BP e1 EP c2 CN b2 BN e2 EN vss GND
    lmap call [drawn_calls label] {lindex $call 1}
} -result {CP BP EP CN BN EN GND}

test pair-returns-ports {the result holds the bbox and a box for each port} -body {
    set result [dz::hbt_pair devices $scratch]
    list [dict get $result bbox] [dict keys [dict get $result ports]] [dict get $result units]
} -result {{0.000 0.000 42.200 16.910} {C1 B1 E1 C2 B2 E2 VSS} DABBAD}

test pair-moves-to-origin {x and y set the outer corner of the ring} -body {
    lrange [dict get [dz::hbt_pair devices $scratch x 5 y -3] bbox] 0 1
} -result {5.000 -3.000}

test pair-joins-every-emitter {each active unit takes its emitters up through one via2 array over the PCell's Metal2 plate} -body {
    set options [dz::options test $dz::hbt_pair_defaults [list devices $scratch nx 2 e_strap 3.7]]
    set wiring [dict get [dz::hbt_pair_plan $options] wiring]
    lmap net {EA EB} {
        lmap tap [dict get $wiring $net taps] {
            lassign [lindex $tap 2 0] kind layer x1 y1 x2 y2
            format "%s %s %.3f %.3f" $kind $layer [expr {$x2 - $x1}] [expr {$y2 - $y1}]
        }
    }
} -result {{{via via2 3.580 1.435} {via via2 3.580 1.435}} {{via via2 3.580 1.435} {via via2 3.580 1.435}}}

test pair-crossover-splits-taps {on each side of the crossover, A and B tap as many units on the inner track} -body {
    set options [dz::options test $dz::hbt_pair_defaults [list devices $scratch pattern ABBABAAB]]
    set wiring [dict get [dz::hbt_pair_plan $options] wiring]
    lmap net {CA CB BA BB} {
        set count {0 0}
        foreach tap [dict get $wiring $net taps] {
            lset count [lindex $tap 0] [expr {[lindex $count [lindex $tap 0]] + 1}]
        }
        set count
    }
} -result {{2 2} {2 2} {2 2} {2 2}}

test pair-crossover-mirrors-paths {the crossover gives A and B the same lengths and vias, on mirrored layers} -body {
    set options [dz::options test $dz::hbt_pair_defaults [list devices $scratch]]
    set wiring [dict get [dz::hbt_pair_plan $options] wiring]
    lmap net {CA CB EA EB} {
        lmap element [dict get $wiring $net cross] {
            if {[lindex $element 0] eq "wire"} {
                format "%s %.2f %.2f" [lindex $element 1] [lindex $element 2] [lindex $element 3]
            } else {
                lassign $element - layer x1 y1 x2 y2
                format "%s %.2f %.2f" $layer [expr {$x2 - $x1}] [expr {$y2 - $y1}]
            }
        }
    }
} -result {{{via2 1.68 0.48} {metal3 2.20 1.60} {metal3 1.00 4.00} {via2 1.68 0.48}} {{via1 1.68 0.48} {metal1 1.00 4.00} {metal1 2.20 1.60} {via1 1.68 0.48}} {{via4 1.68 0.48} {metal5 2.20 1.60} {metal5 1.00 4.00} {via4 1.68 0.48}} {{via3 1.68 0.48} {metal3 1.00 4.00} {metal3 2.20 1.60} {via3 1.68 0.48}}}

# nx limits
test pair-nx-at-minimum {nx 1 is allowed} -body {
    lrange [try_pair nx 1] 0 1
} -result {0 1}

test pair-nx-below-minimum {nx 0 stops and draws nothing} -body {
    try_pair nx 0
} -match glob -result {1 0 {dz::hbt_pair: nx is 0, outside the allowed range 1 to 10}}

test pair-nx-at-maximum {nx 10 is allowed} -body {
    lrange [try_pair nx 10] 0 1
} -result {0 1}

test pair-nx-above-maximum {nx 11 stops and draws nothing} -body {
    try_pair nx 11
} -match glob -result {1 0 {dz::hbt_pair: nx is 11, outside the allowed range 1 to 10}}

test pair-nx-fraction {a fractional nx stops and draws nothing} -body {
    try_pair nx 1.5
} -match glob -result {1 0 {*nx is '1.5', which is not an integer (allowed 1 to 10)}}

test pair-nx-empty {an empty nx stops and draws nothing} -body {
    try_pair nx {}
} -match glob -result {1 0 {*nx is '', which is not an integer*}}

test pair-nx-without-device {a size with no device GDS stops and names the make target} -body {
    try_pair nx 4
} -match glob -result {1 0 {*device file *npn13g2_nx4.gds for nx 4 is missing, build it with 'make *}}

# dummies limits
test pair-dummies-at-minimum {no dummies is allowed} -body {
    lrange [try_pair dummies 0] 0 1
} -result {0 1}

test pair-dummies-below-minimum {dummies -1 stops and draws nothing} -body {
    try_pair dummies -1
} -match glob -result {1 0 {*dummies is -1, outside the allowed range 0 to 2}}

test pair-dummies-at-maximum {two dummies at each end are allowed} -body {
    lrange [try_pair dummies 2] 0 1
} -result {0 1}

test pair-dummies-above-maximum {dummies 3 stops and draws nothing} -body {
    try_pair dummies 3
} -match glob -result {1 0 {*dummies is 3, outside the allowed range 0 to 2}}

test pair-dummies-garbled {dummies 'one' stops and draws nothing} -body {
    try_pair dummies one
} -match glob -result {1 0 {*dummies is 'one', which is not an integer*}}

# width limits
test pair-width-at-minimum {a ring width of 0.36 um is allowed} -body {
    lrange [try_pair width 0.36] 0 1
} -result {0 1}

test pair-width-below-minimum {a ring width just under 0.36 um stops and draws nothing} -body {
    try_pair width 0.355
} -match glob -result {1 0 {*width is 0.355, outside the allowed range 0.36 to 5.0 um}}

test pair-width-at-maximum {a ring width of 5 um is allowed} -body {
    lrange [try_pair width 5.0] 0 1
} -result {0 1}

test pair-width-above-maximum {a ring width just over 5 um stops and draws nothing} -body {
    try_pair width 5.005
} -match glob -result {1 0 {*width is 5.005, outside the allowed range 0.36 to 5.0 um}}

test pair-width-garbled {a width that is no number stops and draws nothing} -body {
    try_pair width wide
} -match glob -result {1 0 {*width is 'wide', which is not a number*}}

# Bus track limits, the same for C, B and E
foreach name {c_track b_track e_track} {
    test pair-$name-at-minimum "a $name of 0.4 um is allowed" -body {
        lrange [try_pair $name 0.4] 0 1
    } -result {0 1}

    test pair-$name-below-minimum "a $name just under 0.4 um stops and draws nothing" -body {
        try_pair $name 0.39
    } -match glob -result [list 1 0 "*$name is 0.39, outside the allowed range 0.4 to 4.0 um"]

    test pair-$name-at-maximum "a $name of 4 um is allowed" -body {
        lrange [try_pair $name 4.0] 0 1
    } -result {0 1}

    test pair-$name-above-maximum "a $name just over 4 um stops and draws nothing" -body {
        try_pair $name 4.01
    } -match glob -result [list 1 0 "*$name is 4.01, outside the allowed range 0.4 to 4.0 um"]

    test pair-$name-off-grid "a $name off the 0.01 um grid stops and draws nothing" -body {
        try_pair $name 1.205
    } -match glob -result [list 1 0 "*$name is 1.205, which is not a multiple of 0.01 um"]

    test pair-$name-garbled "a $name that is no number stops and draws nothing" -body {
        try_pair $name wide
    } -match glob -result [list 1 0 "*$name is 'wide', which is not a number*"]
}

test pair-tracks-own-widths {each terminal's two tracks take its own width, and the plan gives the check that width} -body {
    set options [dz::options test $dz::hbt_pair_defaults [list devices $scratch c_track 1.2 b_track 0.5 e_track 2.0]]
    set wiring [dict get [dz::hbt_pair_plan $options] wiring]
    lmap net {CA CB BA BB EA EB} {
        set heights [lmap piece [dict get $wiring $net pieces] {
            format %.2f [expr {[lindex $piece 3] - [lindex $piece 1]}]
        }]
        list [dict get $wiring $net width] {*}$heights
    }
} -result {{1.2 1.20 1.20} {1.2 1.20 1.20} {0.5 0.50 0.50} {0.5 0.50 0.50} {2.0 2.00 2.00} {2.0 2.00 2.00}}

test pair-track-sets-tap-cuts {a wider collector track gives each collector tap a via1 array as tall as the track inside its enclosure} -body {
    set options [dz::options test $dz::hbt_pair_defaults [list devices $scratch c_track 1.2]]
    set wiring [dict get [dz::hbt_pair_plan $options] wiring]
    lmap tap [dict get $wiring CA taps] {
        lassign [lindex $tap 2 1] kind layer x1 y1 x2 y2
        format "%s %.3f %.3f" $layer [expr {$x2 - $x1}] [expr {$y2 - $y1}]
    }
} -result {{via1 1.730 1.080} {via1 1.730 1.080}}

test pair-track-sets-crossover-cuts {a wider emitter track gives both crossover via arrays of E as many rows as the track holds} -body {
    set options [dz::options test $dz::hbt_pair_defaults [list devices $scratch e_track 1.2]]
    set wiring [dict get [dz::hbt_pair_plan $options] wiring]
    lmap net {EA EB} {
        lmap element [dict get $wiring $net cross] {
            if {[lindex $element 0] ne "via"} continue
            lassign $element - layer x1 y1 x2 y2
            format "%s %.2f %.2f" $layer [expr {$x2 - $x1}] [expr {$y2 - $y1}]
        }
    }
} -result {{{via4 1.68 1.08} {via4 1.68 1.08}} {{via3 1.68 1.08} {via3 1.68 1.08}}}

test pair-crossover-plate {each crossover jog is one plate over both tracks, so its narrower side is the two tracks and the space between them} -body {
    set options [dz::options test $dz::hbt_pair_defaults [list devices $scratch c_track 1.2]]
    set plan [dz::hbt_pair_plan $options]
    lmap shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2 net divisor axis
        if {$net ni {C1 C2} || $layer ni {metal1 metal3} || $divisor != 1} continue
        format "%s %s %.2f %.2f %s" $layer $net [expr {$x2 - $x1}] [expr {$y2 - $y1}] $axis
    }
} -result {{metal3 C1 4.00 2.80 x} {metal1 C2 4.00 2.80 x}}

# Emitter strap limits, up to the width of the emitter plate of the unit's size
test pair-e-strap-at-minimum {an emitter strap of 0.4 um is allowed} -body {
    lrange [try_pair e_strap 0.4] 0 1
} -result {0 1}

test pair-e-strap-below-minimum {an emitter strap just under 0.4 um stops and draws nothing} -body {
    try_pair e_strap 0.39
} -match glob -result {1 0 {*e_strap is 0.39, outside the allowed range 0.4 to 1.85 um}}

test pair-e-strap-at-plate {with nx 1 a strap as wide as the 1.85 um emitter plate is allowed} -body {
    lrange [try_pair nx 1 e_strap 1.85] 0 1
} -result {0 1}

test pair-e-strap-past-plate {with nx 1 a strap just wider than the emitter plate stops and draws nothing} -body {
    try_pair nx 1 e_strap 1.86
} -match glob -result {1 0 {*e_strap is 1.86, outside the allowed range 0.4 to 1.85 um}}

test pair-e-strap-at-wider-plate {with nx 2 a strap as wide as the 3.7 um emitter plate is allowed} -body {
    lrange [try_pair nx 2 e_strap 3.7] 0 1
} -result {0 1}

test pair-e-strap-past-wider-plate {with nx 2 a strap just wider than its emitter plate stops and draws nothing} -body {
    try_pair nx 2 e_strap 3.71
} -match glob -result {1 0 {*e_strap is 3.71, outside the allowed range 0.4 to 3.70 um}}

test pair-e-strap-off-grid {a strap off the 0.01 um grid stops and draws nothing} -body {
    try_pair e_strap 1.005
} -match glob -result {1 0 {*e_strap is 1.005, which is not a multiple of 0.01 um}}

test pair-e-strap-garbled {a strap that is no number stops and draws nothing} -body {
    try_pair e_strap {}
} -match glob -result {1 0 {*e_strap is '', which is not a number*}}

test pair-e-strap-centred {a strap narrower than the plate is centred on it and sets the width of both via arrays and of the path} -body {
    set options [dz::options test $dz::hbt_pair_defaults [list devices $scratch nx 2 e_strap 1.0]]
    set plan [dz::hbt_pair_plan $options]
    set tap [lindex [dict get $plan wiring EA taps] 0]
    set landing [lindex $tap 2 0]
    set strap [lindex $tap 2 1]
    set via [lindex $tap 2 2]
    list [expr {abs(([lindex $landing 2] + [lindex $landing 4]) / 2.0 - [lindex $tap 1]) < 0.001}] \
        [format %.3f [expr {[lindex $landing 4] - [lindex $landing 2]}]] [lindex $strap 3] \
        [format %.3f [expr {[lindex $via 4] - [lindex $via 2]}]]
} -result {1 0.880 1.0 0.880}

# Conductors of the DC branches
proc recorded_conductors {args} {
    set dz::conductors {}
    reset_drawn
    dz::hbt_pair devices $::scratch {*}$args
    return $dz::conductors
}

test pair-records-conductors {the buses, crossovers and taps of every port net are recorded, the taps as one share of two} -body {
    set counts [dict create]
    foreach conductor [recorded_conductors nx 2 c_track 1.2 e_track 1.2 e_strap 3.7] {
        lassign $conductor layer - - - - net divisor axis
        dict incr counts "$net $divisor"
    }
    lsort [lmap {key count} $counts {list {*}$key $count}]
} -result {{B1 1 5} {B1 2 4} {B2 1 5} {B2 2 4} {C1 1 5} {C1 2 4} {C2 1 5} {C2 2 4} {E1 1 5} {E1 2 6} {E2 1 5} {E2 2 6}}

test pair-records-renamed-nets {the conductors carry the port nets as renamed} -body {
    lsort -unique [lmap conductor [recorded_conductors c1 CP b1 BP e1 EP c2 CN b2 BN e2 EN vss GND] {lindex $conductor 5}]
} -result {BN BP CN CP EN EP}

test pair-records-shares-of-units {with four units a device, each tap carries a quarter} -body {
    lsort -unique [lmap conductor [recorded_conductors pattern ABBAABBA] {lindex $conductor 6}]
} -result {1 4}

test pair-records-axes {buses run along x, taps along y, and every via takes axis -} -body {
    lsort -unique [lmap conductor [recorded_conductors] {
        lassign $conductor layer - - - - - divisor axis
        list [string match via* $layer] $divisor $axis
    }]
} -result {{0 1 x} {0 2 y} {1 1 -} {1 2 -}}

test pair-records-painted {every recorded conductor is painted on its layer with its box} -body {
    set conductors [recorded_conductors nx 2]
    set painted [lmap call [drawn_calls paint] {lindex $call 1}]
    list [expr {[llength $conductors] > 50}] [llength [lsearch -all -exact $painted metal4]] \
        [llength [lsearch -all -index 0 -exact $conductors metal4]]
} -result {1 4 4}

# Position limits, with the default pair 42.2 um by 16.91 um
test pair-x-at-minimum {x -1000 is allowed} -body {
    lrange [try_pair x -1000] 0 1
} -result {0 1}

test pair-x-below-minimum {x just under -1000 stops and draws nothing} -body {
    try_pair x -1000.005
} -match glob -result {1 0 {*x is -1000.005, outside the allowed range -1000 to 1000 um}}

test pair-x-at-maximum {x where the ring ends at 1000 um is allowed} -body {
    lrange [try_pair x 957.8] 0 1
} -result {0 1}

test pair-x-above-maximum {x that puts the ring past 1000 um stops and draws nothing} -body {
    try_pair x 957.805
} -match glob -result {1 0 {*x is 957.805, outside the allowed range -1000 to 957.800 um}}

test pair-y-at-minimum {y -1000 is allowed} -body {
    lrange [try_pair y -1000] 0 1
} -result {0 1}

test pair-y-below-minimum {y just under -1000 stops and draws nothing} -body {
    try_pair y -1000.005
} -match glob -result {1 0 {*y is -1000.005, outside the allowed range -1000 to 1000 um}}

test pair-x-past-range {x just over 1000 stops at the range check, before the ring's fit is worked out} -body {
    try_pair x 1000.005
} -match glob -result {1 0 {*x is 1000.005, outside the allowed range -1000 to 1000 um}}

test pair-y-at-maximum {y where the ring ends at 1000 um is allowed} -body {
    lrange [try_pair y 983.09] 0 1
} -result {0 1}

test pair-y-past-range {y just over 1000 stops at the range check, before the ring's fit is worked out} -body {
    try_pair y 1000.005
} -match glob -result {1 0 {*y is 1000.005, outside the allowed range -1000 to 1000 um}}

test pair-y-above-maximum {y that puts the ring past 1000 um stops and draws nothing} -body {
    try_pair y 983.095
} -match glob -result {1 0 {*y is 983.095, outside the allowed range -1000 to 983.090 um}}

# Patterns
test pair-pattern-interdigitated {ABABBABA shares one centroid and is allowed} -body {
    lrange [try_pair pattern ABABBABA] 0 1
} -result {0 1}

test pair-pattern-mirrored {BAAB is allowed} -body {
    lrange [try_pair pattern BAAB] 0 1
} -result {0 1}

test pair-pattern-at-maximum {a 16 unit pattern is allowed} -body {
    lrange [try_pair pattern ABBAABBAABBAABBA] 0 1
} -result {0 1}

test pair-pattern-above-maximum {a 20 unit pattern stops and draws nothing} -body {
    try_pair pattern ABBAABBAABBAABBAABBA
} -match glob -result {1 0 {*pattern 'ABBAABBAABBAABBAABBA' has 20 units, outside the allowed range 4 to 16}}

test pair-pattern-below-minimum {a 2 unit pattern stops and draws nothing} -body {
    try_pair pattern AB
} -match glob -result {1 0 {*pattern 'AB' has 2 units, outside the allowed range 4 to 16}}

test pair-pattern-not-centroid {ABAB stops and draws nothing} -body {
    try_pair pattern ABAB
} -match glob -result {1 0 {*pattern 'ABAB' is not centroid-symmetric*}}

test pair-pattern-split {AABB stops and draws nothing} -body {
    try_pair pattern AABB
} -match glob -result {1 0 {*pattern 'AABB' is not centroid-symmetric*}}

test pair-pattern-unequal {ABBAA stops on unequal counts} -body {
    try_pair pattern ABBAA
} -match glob -result {1 0 {*pattern 'ABBAA' has 3 A and 2 B units, they must be equal}}

test pair-pattern-letter {a letter other than A or B stops} -body {
    try_pair pattern ABCA
} -match glob -result {1 0 {*pattern is 'ABCA', which is not a string of A and B}}

test pair-pattern-lower-case {lower-case abba stops} -body {
    try_pair pattern abba
} -match glob -result {1 0 {*pattern is 'abba', which is not a string of A and B}}

test pair-pattern-empty {an empty pattern stops} -body {
    try_pair pattern {}
} -match glob -result {1 0 {*pattern is '', which is not a string of A and B}}

# Nets
test pair-net-garbled {a net name with a space stops and draws nothing} -body {
    try_pair c1 {C 1}
} -match glob -result {1 0 {*c1 is 'C 1', which is not a plain net name*}}

test pair-net-repeated {two terminals on one net stop and draw nothing} -body {
    try_pair e2 E1
} -match glob -result {1 0 {*e2 is 'E1', which is already the net of e1}}

test pair-net-repeated-case {nets that differ only in case stop} -body {
    try_pair vss c1
} -match glob -result {1 0 {*vss is 'c1', which is already the net of c1}}

# Missing or garbled parameters
test pair-unknown-parameter {an unknown parameter is named and nothing is drawn} -body {
    try_pair emitters 2
} -match glob -result {1 0 {*unknown parameter 'emitters'*}}

test pair-missing-value {a parameter without its value stops and draws nothing} -body {
    try_pair nx
} -match glob -result {1 0 {*name value pairs*}}

test pair-dashed-name {a parameter written with a dash is accepted} -body {
    lrange [try_pair -nx 2] 0 1
} -result {0 1}

cleanupTests
file delete -force $scratch
