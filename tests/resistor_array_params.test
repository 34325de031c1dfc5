# Resistor array parameters

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests magic_stub.tcl]
package require deltazeros

# Record the kit generators too, since the stub loads no kit
namespace eval ::sg13g2 {}
proc ::sg13g2::rppd_defaults {} {
    return {w 0.50 l 2.00 m 1 nx 1 bar 1 guard 1 doports 1}
}
namespace eval ::magic {}
proc ::magic::gencell_makecell {generator args} {
    lappend ::drawn [list gencell $generator {*}$args]
    return [namespace tail $generator]_stub
}

# Answer 'port last' with no ports, so dz::place_device reads no labels
proc ::port {args} {
    lappend ::drawn [list port {*}$args]
    if {$args eq "last"} {
        return 0
    }
    return ""
}

# Keep the box of every paint call
proc ::paint {layer} {
    lappend ::drawn [list paint $layer {*}$::stub_box]
    return ""
}

proc try_array {args} {
    reset_drawn
    set code [catch {dz::resistor_array {*}$args} message]
    return [list $code [expr {[llength $::drawn] > 0}] $message]
}

proc drawn_calls {command} {
    lsearch -all -inline -index 0 $::drawn $command
}

proc placed_cells {} {
    lmap call [drawn_calls getcell] {lindex $call 1}
}

# Parameters of the first generator call for a device
proc generator_options {generator} {
    set call [lsearch -inline -index 1 [drawn_calls gencell] $generator]
    lrange $call 2 end
}

set reference {w 1.0 l 4.0 units 2 pattern ABCCBA dummies 1 switched C switch_w 5.0 switch_l 0.13}

# Drawing
test array-draws-default {a valid array paints its straps, buses, vias and ring} -body {
    try_array
    painted_layers
} -result {metal1 metal2 psubdiff psubdiffcont via1}

test array-places-default {ABBA with two units each and one dummy at each end places six units} -body {
    try_array
    placed_cells
} -result {rppd_stub rppd_stub rppd_stub rppd_stub rppd_stub rppd_stub}

test array-places-reference {the reference cell places eight units and two switches} -body {
    try_array {*}$reference
    placed_cells
} -result {rppd_stub rppd_stub rppd_stub rppd_stub sg13_lv_nmos_stub rppd_stub sg13_lv_nmos_stub rppd_stub rppd_stub rppd_stub}

test array-unit-options {units are drawn without contact bars, their own guard ring or Metal2 pads} -body {
    try_array w 2.0 l 6.0
    set options [generator_options sg13g2::rppd]
    list [dict get $options w] [dict get $options l] [dict get $options bar] [dict get $options guard] [dict get $options vias]
} -result {2.0 6.0 0 0 0}

test array-switch-options {switches take the given size and one finger} -body {
    try_array {*}$reference switch_w 3.0 switch_l 0.2
    set options [generator_options sg13g2::sg13_lv_nmos]
    list [dict get $options w] [dict get $options l] [dict get $options nf]
} -result {3.0 0.2 1}

test array-repeats-pattern {AB with three units each repeats the pattern three times} -body {
    dict get [dz::resistor_array pattern AB units 3] row
} -result DABABABD

test array-labels-ports {ports are labelled A1 A2 B1 B2 C1 C2 GC on metal2, then VSS on metal1} -body {
    try_array {*}$reference
    lmap call [drawn_calls label] {lrange $call 1 end}
} -result {{A1 c metal2} {A2 c metal2} {B1 c metal2} {B2 c metal2} {C1 c metal2} {C2 c metal2} {GC c metal2} {VSS c metal1}}

test array-renames-nets {nets and vss replace the port labels} -body {
    try_array {*}$reference nets {A1 EP A2 EN GC Z0} vss GND
    lmap call [drawn_calls label] {lindex $call 1}
} -result {EP EN B1 B2 C1 C2 Z0 GND}

test array-returns-ports {the result holds the bbox and a box for each port} -body {
    set result [dz::resistor_array]
    list [dict get $result bbox] [dict keys [dict get $result ports]] [dict get $result row]
} -result {{0.000 0.000 13.700 10.860} {A1 A2 B1 B2 VSS} DABBAD}

test array-integer-width {w given as the integer 1 draws the same array as 1.0} -body {
    list [dict get [dz::resistor_array w 1] bbox] [dict get [dz::resistor_array w 1.0] bbox]
} -result {{0.000 0.000 13.700 10.860} {0.000 0.000 13.700 10.860}}

test array-moves-to-origin {x and y set the outer corner of the ring} -body {
    lrange [dict get [dz::resistor_array x 5 y -3] bbox] 0 1
} -result {5.000 -3.000}

test array-ties-dummies {each dummy is strapped into the ring at the top and the bottom} -body {
    try_array dummies 2
    set straps [lsearch -all -inline -index 1 [drawn_calls paint] metal1]
    list [llength [lsearch -all -index 5 $straps 10.360]] [llength [lsearch -all -index 3 $straps 0.500]]
} -result {4 4}

# w
test array-w-at-minimum {w 0.5 um is allowed} -body {
    lrange [try_array w 0.5] 0 1
} -result {0 1}

test array-w-below-minimum {w 0.49 um stops and draws nothing} -body {
    try_array w 0.49
} -result {1 0 {dz::resistor_array: w is 0.49, outside the allowed range 0.5 to 10.0 um}}

test array-w-at-maximum {w 10 um is allowed} -body {
    lrange [try_array w 10.0] 0 1
} -result {0 1}

test array-w-above-maximum {w 10.01 um stops and draws nothing} -body {
    try_array w 10.01
} -result {1 0 {dz::resistor_array: w is 10.01, outside the allowed range 0.5 to 10.0 um}}

test array-w-garbled {w 1um stops and draws nothing} -body {
    try_array w 1um
} -match glob -result {1 0 {*w is '1um', which is not a number (allowed 0.5 to 10.0 um)}}

test array-w-off-grid {w 1.005 um stops and draws nothing} -body {
    try_array w 1.005
} -match glob -result {1 0 {*w is 1.005, which is not a multiple of 0.01 um}}

# l
test array-l-at-minimum {l 0.5 um is allowed} -body {
    lrange [try_array l 0.5] 0 1
} -result {0 1}

test array-l-below-minimum {l 0.49 um stops and draws nothing} -body {
    try_array l 0.49
} -match glob -result {1 0 {*l is 0.49, outside the allowed range 0.5 to 50.0 um}}

test array-l-at-maximum {l 50 um is allowed} -body {
    lrange [try_array l 50.0] 0 1
} -result {0 1}

test array-l-above-maximum {l 50.01 um stops and draws nothing} -body {
    try_array l 50.01
} -match glob -result {1 0 {*l is 50.01, outside the allowed range 0.5 to 50.0 um}}

test array-l-garbled {an empty l stops and draws nothing} -body {
    try_array l {}
} -match glob -result {1 0 {*l is '', which is not a number*}}

test array-l-off-grid {l 4.001 um stops and draws nothing} -body {
    try_array l 4.001
} -match glob -result {1 0 {*l is 4.001, which is not a multiple of 0.01 um}}

# units
test array-units-at-minimum {one unit each of AB is allowed} -body {
    lrange [try_array pattern AB units 1] 0 1
} -result {0 1}

test array-units-below-minimum {units 0 stops and draws nothing} -body {
    try_array pattern AB units 0
} -match glob -result {1 0 {*units is 0, outside the allowed range 1 to 16}}

test array-units-at-maximum {16 units of one resistor are allowed} -body {
    lrange [try_array pattern A units 16] 0 1
} -result {0 1}

test array-units-above-maximum {units 17 stops and draws nothing} -body {
    try_array pattern A units 17
} -match glob -result {1 0 {*units is 17, outside the allowed range 1 to 16}}

test array-units-garbled {units 1.5 stops and draws nothing} -body {
    try_array pattern A units 1.5
} -match glob -result {1 0 {*units is '1.5', which is not an integer (allowed 1 to 16)}}

test array-units-not-repeat {three units of ABBA stop, since ABBA holds two of each} -body {
    try_array pattern ABBA units 3
} -match glob -result {1 0 {*units is 3, which is not a multiple of 2, the units of each letter in pattern 'ABBA'}}

# pattern
test array-pattern-at-maximum {a 16 unit pattern is allowed} -body {
    lrange [try_array pattern ABBAABBAABBAABBA units 8 dummies 0] 0 1
} -result {0 1}

test array-pattern-above-maximum {a 17 unit pattern stops and draws nothing} -body {
    try_array pattern AAAAAAAAAAAAAAAAA units 17
} -match glob -result {1 0 {*pattern 'AAAAAAAAAAAAAAAAA' has 17 units, outside the allowed range 1 to 16}}

test array-pattern-one-letter {a single resistor A is allowed} -body {
    lrange [try_array pattern A units 1] 0 1
} -result {0 1}

test array-pattern-six-letters {six resistors A to F are allowed} -body {
    lrange [try_array pattern ABCDEF units 1] 0 1
} -result {0 1}

test array-pattern-empty {an empty pattern stops} -body {
    try_array pattern {}
} -match glob -result {1 0 {*pattern is '', which is not a string of the letters A to F}}

test array-pattern-lower-case {lower-case abba stops} -body {
    try_array pattern abba
} -match glob -result {1 0 {*pattern is 'abba', which is not a string of the letters A to F}}

test array-pattern-letter-g {a seventh letter G stops} -body {
    try_array pattern ABCDEFG units 1
} -match glob -result {1 0 {*pattern is 'ABCDEFG', which is not a string of the letters A to F}}

test array-pattern-skips-letter {ACCA leaves out B and stops} -body {
    try_array pattern ACCA
} -match glob -result {1 0 {*pattern 'ACCA' uses the letters AC, it must use AB with none left out}}

test array-pattern-more-a {AAB with more A than B stops} -body {
    try_array pattern AAB
} -match glob -result {1 0 {*pattern 'AAB' has 2 A, 1 B units, every letter must occur equally often}}

test array-pattern-more-b {ABB with more B than A stops} -body {
    try_array pattern ABB
} -match glob -result {1 0 {*pattern 'ABB' has 1 A, 2 B units, every letter must occur equally often}}

test array-pattern-more-last {ABCC with most units on the last letter stops} -body {
    try_array pattern ABCC
} -match glob -result {1 0 {*pattern 'ABCC' has 1 A, 1 B, 2 C units, every letter must occur equally often}}

# dummies
test array-dummies-at-minimum {no dummies is allowed} -body {
    lrange [try_array dummies 0] 0 1
} -result {0 1}

test array-dummies-below-minimum {dummies -1 stops and draws nothing} -body {
    try_array dummies -1
} -match glob -result {1 0 {*dummies is -1, outside the allowed range 0 to 2}}

test array-dummies-at-maximum {two dummies at each end are allowed} -body {
    lrange [try_array dummies 2] 0 1
} -result {0 1}

test array-dummies-above-maximum {dummies 3 stops and draws nothing} -body {
    try_array dummies 3
} -match glob -result {1 0 {*dummies is 3, outside the allowed range 0 to 2}}

test array-dummies-garbled {dummies 'one' stops and draws nothing} -body {
    try_array dummies one
} -match glob -result {1 0 {*dummies is 'one', which is not an integer*}}

# Row length
test array-row-at-maximum {a row of 32 units with dummies is allowed} -body {
    lrange [try_array pattern ABCD units 7 dummies 2] 0 1
} -result {0 1}

test array-row-above-maximum {a row of 34 units stops and draws nothing} -body {
    try_array pattern ABCD units 8 dummies 1
} -match glob -result {1 0 {*units 8 of 4 resistors and 1 dummies at each end make a row of 34 units, more than the allowed 32}}

test array-row-dummies-over {the same row of 34 units stops when the dummies make it long} -body {
    try_array pattern AB units 15 dummies 2
} -match glob -result {1 0 {*make a row of 34 units, more than the allowed 32}}

# switched
test array-switched-none {an array without switches is allowed} -body {
    lrange [try_array switched {}] 0 1
} -result {0 1}

test array-switched-both-orders {switched AB and BA draw the same switches} -body {
    try_array switched AB
    set first [drawn_calls getcell]
    try_array switched BA
    expr {$first eq [drawn_calls getcell] && [llength $first] == 10}
} -result 1

test array-switched-missing-last {switched AC names C, which ABBA lacks} -body {
    try_array switched AC
} -match glob -result {1 0 {*switched names C, which is not in pattern 'ABBA'}}

test array-switched-missing-first {switched CA names C, which ABBA lacks} -body {
    try_array switched CA
} -match glob -result {1 0 {*switched names C, which is not in pattern 'ABBA'}}

test array-switched-twice {switched AA stops} -body {
    try_array switched AA
} -match glob -result {1 0 {*switched names A more than once}}

test array-switched-garbled {switched 'a' stops} -body {
    try_array switched a
} -match glob -result {1 0 {*switched is 'a', which is not a string of the letters A to F}}

# switch_w
test array-switch-w-at-minimum {switch_w 0.5 um is allowed} -body {
    lrange [try_array {*}$reference switch_w 0.5] 0 1
} -result {0 1}

test array-switch-w-below-minimum {switch_w 0.49 um stops} -body {
    try_array {*}$reference switch_w 0.49
} -match glob -result {1 0 {*switch_w is 0.49, outside the allowed range 0.5 to 10.0 um}}

test array-switch-w-at-maximum {switch_w 10 um is allowed} -body {
    lrange [try_array {*}$reference switch_w 10.0] 0 1
} -result {0 1}

test array-switch-w-above-maximum {switch_w 10.01 um stops} -body {
    try_array {*}$reference switch_w 10.01
} -match glob -result {1 0 {*switch_w is 10.01, outside the allowed range 0.5 to 10.0 um}}

test array-switch-w-garbled {switch_w 'wide' stops} -body {
    try_array {*}$reference switch_w wide
} -match glob -result {1 0 {*switch_w is 'wide', which is not a number*}}

test array-switch-w-checked-unswitched {switch_w is checked when nothing is switched} -body {
    try_array switch_w 0
} -match glob -result {1 0 {*switch_w is 0, outside the allowed range 0.5 to 10.0 um}}

# switch_l
test array-switch-l-at-minimum {switch_l 0.13 um is allowed} -body {
    lrange [try_array {*}$reference switch_l 0.13] 0 1
} -result {0 1}

test array-switch-l-below-minimum {switch_l 0.12 um stops} -body {
    try_array {*}$reference switch_l 0.12
} -match glob -result {1 0 {*switch_l is 0.12, outside the allowed range 0.13 to 1.0 um}}

test array-switch-l-at-maximum {switch_l 1 um is allowed} -body {
    lrange [try_array {*}$reference switch_l 1.0] 0 1
} -result {0 1}

test array-switch-l-above-maximum {switch_l 1.01 um stops} -body {
    try_array {*}$reference switch_l 1.01
} -match glob -result {1 0 {*switch_l is 1.01, outside the allowed range 0.13 to 1.0 um}}

test array-switch-l-off-grid {switch_l 0.135 um stops} -body {
    try_array {*}$reference switch_l 0.135
} -match glob -result {1 0 {*switch_l is 0.135, which is not a multiple of 0.01 um}}

# Ring width
test array-width-at-minimum {a ring width of 0.36 um is allowed} -body {
    lrange [try_array width 0.36] 0 1
} -result {0 1}

test array-width-below-minimum {a ring width of 0.355 um stops} -body {
    try_array width 0.355
} -match glob -result {1 0 {*width is 0.355, outside the allowed range 0.36 to 5.0 um}}

test array-width-at-maximum {a ring width of 5 um is allowed} -body {
    lrange [try_array width 5.0] 0 1
} -result {0 1}

test array-width-above-maximum {a ring width of 5.005 um stops} -body {
    try_array width 5.005
} -match glob -result {1 0 {*width is 5.005, outside the allowed range 0.36 to 5.0 um}}

test array-width-garbled {a ring width 'thin' stops} -body {
    try_array width thin
} -match glob -result {1 0 {*width is 'thin', which is not a number*}}

# Terminal track and strap limits
foreach {name lowest highest} {track 0.4 4.0 strap 0.4 5.0} {
    set below [format %.2f [expr {$lowest - 0.01}]]
    set above [format %.2f [expr {$highest + 0.01}]]

    test array-$name-at-minimum "a $name of $lowest um is allowed" -body {
        lrange [try_array {*}$reference $name $lowest] 0 1
    } -result {0 1}

    test array-$name-below-minimum "a $name of $below um stops and draws nothing" -body {
        try_array {*}$reference $name $below
    } -match glob -result [list 1 0 "*$name is $below, outside the allowed range $lowest to $highest um"]

    test array-$name-at-maximum "a $name of $highest um is allowed" -body {
        lrange [try_array {*}$reference $name $highest] 0 1
    } -result {0 1}

    test array-$name-above-maximum "a $name of $above um stops and draws nothing" -body {
        try_array {*}$reference $name $above
    } -match glob -result [list 1 0 "*$name is $above, outside the allowed range $lowest to $highest um"]

    test array-$name-off-grid "a $name off the 0.01 um grid stops and draws nothing" -body {
        try_array $name 1.005
    } -match glob -result [list 1 0 "*$name is 1.005, which is not a multiple of 0.01 um"]

    test array-$name-garbled "a $name that is no number stops and draws nothing" -body {
        try_array $name {}
    } -match glob -result [list 1 0 "*$name is '', which is not a number*"]
}

test array-track-sets-buses {the terminal buses take the track width and the gate bus stays 0.6 um} -body {
    set buses [dict get [dz::resistor_array_geometry [dict merge $dz::resistor_array_defaults $reference {track 1.5}]] buses]
    lmap port {A1 A2 C1 C2 GC} {
        lassign [dict get $buses $port] x1 y1 x2 y2
        format "%s %.2f" $port [expr {$y2 - $y1}]
    }
} -result {{A1 1.50} {A2 1.50} {C1 1.50} {C2 1.50} {GC 0.60}}

test array-strap-sets-pitch {a strap wider than the unit's space widens the pitch, and the default keeps it} -body {
    lmap strap {0.6 1.6 3.0} {
        format %.3f [dict get [dz::resistor_array_geometry [dict merge $dz::resistor_array_defaults [list strap $strap]]] pitch]
    }
} -result {1.900 1.900 3.300}

# The source strap's left edge stands 0.52 um right of the middle of the switch (0.81 um
# wide): the gate strap's 0.3 um and the 0.22 um of M1.e, more than 0.405 + 0.1 um. It must
# clear the next column's strap by 0.27 um: 0.52 + s + 0.27 + s / 2, 2.29 um for s 1.0
test array-strap-sets-switched-pitch {with switches, the source strap beside each switch widens the pitch with the strap} -body {
    lmap strap {0.6 1.0 3.0} {
        format %.3f [dict get [dz::resistor_array_geometry [dict merge $dz::resistor_array_defaults $reference [list strap $strap]]] pitch]
    }
} -result {1.900 2.290 5.290}

# A long switch and a narrow strap: 0.84 um to the switch's middle, 0.94 um to the source
# strap, 0.4 um of strap and 0.25 um to the next column's switch
test array-switch-body-sets-pitch {a switch of l 1.0 um with straps of 0.4 um sets a pitch of 2.43 um} -body {
    format %.3f [dict get [dz::resistor_array_geometry [dict merge $dz::resistor_array_defaults $reference {w 0.5 strap 0.4 switch_l 1.0}]] pitch]
} -result 2.430

# Metal1 boxes of the switch in the first switched column: its gate strap, which ends
# 0.23 um above the switch, and its source strap, which ends 0.8 um above it
proc switch_straps {args} {
    reset_drawn
    dz::resistor_array {*}$args
    set options [dict merge $dz::resistor_array_defaults $args]
    set geometry [dz::resistor_array_geometry $options]
    set paints [lmap call [drawn_calls paint] {
        if {[lindex $call 1] ne "metal1"} continue
        lrange $call 2 5
    }]
    set switch_y [dict get $geometry switch_y]
    lassign [dz::ring_shift [dict get $geometry inner] 0 0 [dict get $options width]] - shift_y
    set tops [lmap box $paints {expr {[lindex $box 3] - $shift_y - $switch_y}}]
    set gate {}
    foreach box $paints top $tops {
        if {abs($top - 0.23) < 1e-6} {
            set gate $box
            break
        }
    }
    if {$gate eq ""} {
        error "no gate strap among the metal1 boxes"
    }

    # The nearest strap right of the gate strap, taller than the source's jog
    set source {}
    foreach box $paints top $tops {
        lassign $box x1 y1 x2 y2
        if {abs($top - 0.80) > 1e-6 || $y2 - $y1 < 0.5 || $x1 < [lindex $gate 2] - 1e-6} continue
        if {$source eq "" || $x1 < [lindex $source 0]} {
            set source $box
        }
    }
    if {$source eq ""} {
        error "no source strap among the metal1 boxes"
    }
    return [list $gate $source]
}

# M1.e asks 0.22 um beside a Metal1 line wider than 0.3 um over a run of more than 1 um.
# The gate strap is 0.6 um wide, the source strap the strap's width, and both run down
# past the lower tracks. The switch's own 0.1 um sets the space from switch_l 0.17 um.
test array-gate-source-space {the source strap stands 0.22 um from the gate strap at switch_l 0.13 and 0.16, and 0.225 um at 0.17} -body {
    lmap switch_l {0.13 0.16 0.17} {
        lassign [switch_straps {*}$reference switch_l $switch_l] gate source
        format %.3f [expr {[lindex $source 0] - [lindex $gate 2]}]
    }
} -result {0.220 0.220 0.225}

test array-gate-source-run {the two straps run side by side for more than 1 um, so M1.e applies to them} -body {
    lassign [switch_straps {*}$reference] gate source
    set run [expr {min([lindex $gate 3], [lindex $source 3]) - max([lindex $gate 1], [lindex $source 1])}]
    list [format %.3f [expr {[lindex $gate 2] - [lindex $gate 0]}]] [format %.3f [expr {[lindex $source 2] - [lindex $source 0]}]] [expr {$run > 1.0}]
} -result {0.600 0.600 1}

test array-source-strap-end {in a switched last column the bus ends with the source strap, 0.35 um inside the ring} -body {
    set options [dict merge $dz::resistor_array_defaults $reference {w 0.5 pattern AB units 1 dummies 0 switched B}]
    lassign [switch_straps {*}$options] gate source
    set geometry [dz::resistor_array_geometry $options]
    lassign [dz::ring_shift [dict get $geometry inner] 0 0 [dict get $options width]] shift_x
    set bus_x2 [expr {[lindex [dict get $geometry buses B2] 2] + $shift_x}]
    set inner_x2 [expr {[lindex [dict get $geometry inner] 2] + $shift_x}]
    list [format %.3f [expr {$bus_x2 - [lindex $source 2]}]] [format %.3f [expr {$inner_x2 - [lindex $source 2]}]]
} -result {0.000 0.350}

# Switches within reach of the ring's tie: four switched resistors of ABCD put the top of
# the switches' active 0.4 + 4 * 1.0 + 4 * (track + 0.4) + 0.37 + switch_w um above the
# ring, 20.00 um at track 2.0 and switch_w 5.63
test array-switch-reach-at-limit {track 2.0 and switch_w 5.63 put the top of four switched resistors' active 20.00 um above the ring, which is allowed} -body {
    lrange [try_array pattern ABCD units 1 switched ABCD track 2.0 switch_w 5.63] 0 1
} -result {0 1}

test array-switch-reach-past-width {switch_w 5.64 puts it 20.01 um above the ring, which stops and draws nothing} -body {
    try_array pattern ABCD units 1 switched ABCD track 2.0 switch_w 5.64
} -match glob -result {1 0 {*track 2.0 with 4 resistors and 4 switched and switch_w 5.64 puts the top of the switches' active 20.01 um above the ring, more than the 20.0 um of LU.b}}

test array-switch-reach-past-track {track 2.01 puts it 20.04 um above the ring, which stops and draws nothing} -body {
    try_array pattern ABCD units 1 switched ABCD track 2.01 switch_w 5.63
} -match glob -result {1 0 {*track 2.01 with 4 resistors and 4 switched and switch_w 5.63 puts the top of the switches' active 20.04 um above the ring, more than the 20.0 um of LU.b}}

# One switched resistor of six with switches of 5 um: 0.4 + 1.0 + 6 * (track + 0.4) + 0.37 + 5.0 um
test array-switch-reach-one-within {track 1.80 puts the top of one switched resistor's active of six 19.97 um above the ring, which is allowed} -body {
    lrange [try_array pattern ABCDEF units 1 switched A track 1.80] 0 1
} -result {0 1}

test array-switch-reach-one-past {track 1.81 puts it 20.03 um above the ring, which stops and draws nothing} -body {
    try_array pattern ABCDEF units 1 switched A track 1.81
} -match glob -result {1 0 {*track 1.81 with 6 resistors and 1 switched and switch_w 5.0 puts the top of the switches' active 20.03 um above the ring, more than the 20.0 um of LU.b}}

# 0.4 + 3 * 1.0 + 4 * 3.12 + 0.37 + 3.75 um adds up to a hair over 20 in floating point
test array-switch-reach-rounding {track 2.72 and switch_w 3.75 with three switched resistors of ABCD reach exactly 20.00 um, which is allowed} -body {
    lrange [try_array pattern ABCD units 1 switched ABC track 2.72 switch_w 3.75] 0 1
} -result {0 1}

# The bottom of the active within reach is not enough: 0.4 + 2 * 1.0 + 3 * 3.28 = 12.24 um
# to the switch, and 20.66 um to the top of an active of 8.05 um
test array-switch-reach-tall-active {switches of 8.05 um on tracks of 2.88 um of three resistors put the top of their active 20.66 um above the ring, which stops} -body {
    try_array w 5.27 l 45.88 units 8 pattern ABCCBA dummies 0 switched BC switch_w 8.05 switch_l 0.78 track 2.88 strap 4.94
} -match glob -result {1 0 {*puts the top of the switches' active 20.66 um above the ring, more than the 20.0 um of LU.b}}

# The check takes the switch's active from 0.37 um above its bottom edge for switch_w, as
# Magic's generator draws it. In the built reference cell the active of each switch must
# end there: Activ (1/0) covers 0.01 um inside each end and nothing 0.01 um beyond.
test array-switch-active-drawn {the reference cell's switches hold their active from 0.37 um above the switch for switch_w} -body {
    build_target build/gds/resistor_array.gds
    set options [dict merge $dz::resistor_array_defaults $reference]
    set geometry [dz::resistor_array_geometry $options]
    lassign [dz::ring_shift [dict get $geometry inner] 0 0 [dict get $options width]] shift_x shift_y
    set bottom [expr {$shift_y + [dict get $geometry switch_y] + 0.37}]
    set top [expr {$bottom + [dict get $options switch_w]}]
    set lines {}
    foreach k {3 4} {
        set middle [expr {$shift_x + [lindex [dict get $geometry centers] $k]}]
        set x1 [expr {$middle - 0.2}]
        set x2 [expr {$middle + 0.2}]
        foreach {y1 y2} [list [expr {$bottom - 0.01}] $bottom $bottom [expr {$bottom + 0.01}] \
                [expr {$top - 0.01}] $top $top [expr {$top + 0.01}]] {
            lappend lines [format "1/0 %.3f %.3f %.3f %.3f" $x1 $y1 $x2 $y2]
        }
    }
    set path [write_file [file join $root build tests resistor_array_active.[pid].txt] [join $lines \n]\n]
    set output [exec $python [file join $root tests gds_boxes.py] [file join $root build gds resistor_array.gds] $path]
    file delete $path
    lmap line [split $output \n] {lindex $line 0}
} -result {0 1 1 0 0 1 1 0}

test array-switch-reach-unswitched {without switches the same tracks are allowed} -body {
    lrange [try_array pattern ABCD units 1 track 4.0] 0 1
} -result {0 1}

# Conductors of the DC branches
proc recorded_conductors {args} {
    set dz::conductors {}
    reset_drawn
    dz::resistor_array {*}$args
    return $dz::conductors
}

test array-records-conductors {every terminal's bus, straps, pads and vias are recorded on its net, each unit's as one share of two} -body {
    set counts [dict create]
    foreach conductor [recorded_conductors {*}$reference] {
        lassign $conductor layer - - - - net divisor axis
        dict incr counts "$net $layer $divisor $axis"
    }
    lsort [lmap {key count} $counts {list {*}$key $count}]
} -result {{A1 metal1 2 y 4} {A1 metal2 1 x 1} {A1 via1 2 - 2} {A2 metal1 2 y 4} {A2 metal2 1 x 1} {A2 via1 2 - 2} {B1 metal1 2 y 4} {B1 metal2 1 x 1} {B1 via1 2 - 2} {B2 metal1 2 y 4} {B2 metal2 1 x 1} {B2 via1 2 - 2} {C1 metal1 2 y 4} {C1 metal2 1 x 1} {C1 via1 2 - 2} {C2 metal1 2 x 4} {C2 metal1 2 y 6} {C2 metal2 1 x 1} {C2 via1 2 - 2}}

test array-records-renamed-nets {the conductors carry the nets as renamed, and no gate or dummy is recorded} -body {
    lsort -unique [lmap conductor [recorded_conductors {*}$reference nets {A1 EP A2 EN GC Z0} vss GND] {lindex $conductor 5}]
} -result {B1 B2 C1 C2 EN EP}

test array-records-shares {with four units a resistor each unit's shapes carry a quarter} -body {
    lsort -unique [lmap conductor [recorded_conductors pattern AB units 4] {lindex $conductor 6}]
} -result {1 4}

test array-records-strap-cuts {each strap's via1 array is the strap by the track inside the enclosure} -body {
    lsort -unique [lmap conductor [recorded_conductors strap 1.2 track 1.0] {
        lassign $conductor layer x1 y1 x2 y2
        if {$layer ne "via1"} continue
        format "%.2f %.2f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]
    }]
} -result {{1.08 0.88}}

# Position, with the default array 13.7 um by 10.86 um
test array-x-at-minimum {x -1000 is allowed} -body {
    lrange [try_array x -1000] 0 1
} -result {0 1}

test array-x-below-minimum {x just under -1000 stops} -body {
    try_array x -1000.005
} -match glob -result {1 0 {*x is -1000.005, outside the allowed range -1000 to 1000 um}}

test array-x-at-maximum {x where the ring ends at 1000 um is allowed} -body {
    lrange [try_array x 986.3] 0 1
} -result {0 1}

test array-x-above-maximum {x that puts the ring past 1000 um stops} -body {
    try_array x 986.305
} -match glob -result {1 0 {*x is 986.305, outside the allowed range -1000 to 986.300 um}}

test array-x-garbled {x 'left' stops} -body {
    try_array x left
} -match glob -result {1 0 {*x is 'left', which is not a number*}}

test array-y-below-minimum {y just under -1000 stops} -body {
    try_array y -1000.005
} -match glob -result {1 0 {*y is -1000.005, outside the allowed range -1000 to 1000 um}}

test array-y-at-maximum {y where the ring ends at 1000 um is allowed} -body {
    lrange [try_array y 989.14] 0 1
} -result {0 1}

test array-y-above-maximum {y that puts the ring past 1000 um stops} -body {
    try_array y 989.145
} -match glob -result {1 0 {*y is 989.145, outside the allowed range -1000 to 989.140 um}}

# Nets
test array-net-garbled {a net name with a space stops} -body {
    try_array nets {A1 {E P}}
} -match glob -result {1 0 {*the net of A1 is 'E P', which is not a plain net name*}}

test array-vss-garbled {a vss beginning with a digit stops} -body {
    try_array vss 0
} -match glob -result {1 0 {*vss is '0', which is not a plain net name*}}

test array-net-repeated-later {B1 renamed to the name of A1 stops on B1} -body {
    try_array nets {B1 A1}
} -match glob -result {1 0 {*the net of B1 is 'A1', which is already the net of A1}}

test array-net-repeated-earlier {A1 renamed to the name of B1 stops on B1} -body {
    try_array nets {A1 B1}
} -match glob -result {1 0 {*the net of B1 is 'B1', which is already the net of A1}}

test array-net-repeated-case {vss that differs from a port only in case stops} -body {
    try_array vss a2
} -match glob -result {1 0 {*vss is 'a2', which is already the net of A2}}

test array-net-unknown-port {renaming a port that the array lacks stops} -body {
    try_array nets {GA EN}
} -match glob -result {1 0 {*nets renames 'GA', which is not a port of this array (ports are A1, A2, B1, B2)}}

test array-net-odd-list {a nets list without its last net stops} -body {
    try_array nets {A1 EP A2}
} -match glob -result {1 0 {*nets is 'A1 EP A2', which is not a list of port and net pairs}}

test array-net-unbalanced {a nets value with an open brace stops} -body {
    lassign [try_array nets "A1 \{EP"] code drawn message
    list $code $drawn [string match "*nets is 'A1 \{EP', which is not a list of port and net pairs" $message]
} -result {1 0 1}

test array-net-reserved {a net named like an inner switch node stops} -body {
    try_array nets {A2 sw3}
} -match glob -result {1 0 {*the net of A2 is 'sw3', a name kept for the nodes between units and switches}}

# Missing or unknown parameters
test array-unknown-parameter {an unknown parameter is named and nothing is drawn} -body {
    try_array fingers 2
} -match glob -result {1 0 {*unknown parameter 'fingers'*}}

test array-missing-value {a parameter without its value stops and draws nothing} -body {
    try_array w
} -match glob -result {1 0 {*name value pairs*}}

test array-missing-value-later {a last parameter without its value stops} -body {
    try_array w 1.0 units
} -match glob -result {1 0 {*name value pairs*}}

test array-dashed-name {a parameter written with a dash is accepted} -body {
    lrange [try_array -units 4] 0 1
} -result {0 1}

# Netlist
test array-netlist-reference {the reference cell's netlist has its dummies, units and switches} -body {
    dz::resistor_array_netlist resistor_array $reference
} -result {.subckt resistor_array A1 A2 B1 B2 C1 C2 GC VSS
XR1 VSS VSS VSS rppd w=1e-6 l=4e-6 m=1 b=0
XR2 A1 A2 VSS rppd w=1e-6 l=4e-6 m=1 b=0
XR3 B1 B2 VSS rppd w=1e-6 l=4e-6 m=1 b=0
XR4 C1 sw4 VSS rppd w=1e-6 l=4e-6 m=1 b=0
XM4 sw4 GC C2 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XR5 C1 sw5 VSS rppd w=1e-6 l=4e-6 m=1 b=0
XM5 sw5 GC C2 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XR6 B1 B2 VSS rppd w=1e-6 l=4e-6 m=1 b=0
XR7 A1 A2 VSS rppd w=1e-6 l=4e-6 m=1 b=0
XR8 VSS VSS VSS rppd w=1e-6 l=4e-6 m=1 b=0
.ends
}

test array-netlist-defaults {options left out take the defaults} -body {
    dz::resistor_array_netlist ra {}
} -result {.subckt ra A1 A2 B1 B2 VSS
XR1 VSS VSS VSS rppd w=1e-6 l=4e-6 m=1 b=0
XR2 A1 A2 VSS rppd w=1e-6 l=4e-6 m=1 b=0
XR3 B1 B2 VSS rppd w=1e-6 l=4e-6 m=1 b=0
XR4 B1 B2 VSS rppd w=1e-6 l=4e-6 m=1 b=0
XR5 A1 A2 VSS rppd w=1e-6 l=4e-6 m=1 b=0
XR6 VSS VSS VSS rppd w=1e-6 l=4e-6 m=1 b=0
.ends
}

test array-netlist-renamed {renamed nets reach the ports and the device lines} -body {
    dz::resistor_array_netlist rs {pattern A units 1 dummies 0 switched A switch_w 2.5 switch_l 0.2 w 0.5 l 1.25 nets {A1 EP A2 EN GA Z0} vss GND}
} -result {.subckt rs EP EN Z0 GND
XR1 EP sw1 GND rppd w=0.5e-6 l=1.25e-6 m=1 b=0
XM1 sw1 Z0 EN GND sg13_lv_nmos w=2.5u l=0.2u ng=1 m=1
.ends
}

test array-netlist-checks-options {a bad option stops the netlist too} -body {
    dz::resistor_array_netlist ra {w 0.2}
} -returnCodes error -result {dz::resistor_array: w is 0.2, outside the allowed range 0.5 to 10.0 um}

test array-netlist-device-count {every unit and every switch of a random array has one line} -body {
    expr {srand(7)}
    set options [dz::resistor_array_random]
    set lines [split [string trim [dz::resistor_array_netlist ra $options]] \n]
    set resistors [llength [lsearch -all $lines {XR* rppd *}]]
    set switches [llength [lsearch -all $lines {XM* sg13_lv_nmos *}]]
    set letters [llength [dz::resistor_array_letters [dict get $options pattern]]]
    set expected_switches [expr {[string length [dict get $options switched]] * [dict get $options units]}]
    list [expr {$resistors == $letters * [dict get $options units] + 2 * [dict get $options dummies]}] \
        [expr {$switches == $expected_switches}]
} -result {1 1}

# Random parameter sets
puts "drawing 200 random parameter sets"
test array-random-valid {200 random parameter sets all pass the check} -body {
    expr {srand(2024)}
    set failures {}
    for {set draw 0} {$draw < 200} {incr draw} {
        set options [dz::resistor_array_random]
        if {[catch {dz::resistor_array_check [dict merge $dz::resistor_array_defaults $options]} message]} {
            lappend failures "$options: $message"
        }
    }
    set failures
} -result {}

test array-random-span {random draws reach both ends of the row, w, l, switch, track and strap ranges} -body {
    expr {srand(99)}
    set rows {}
    foreach name {w l switch_w switch_l width track strap} {
        set least($name) 1e9
        set most($name) -1e9
    }
    for {set draw 0} {$draw < 200} {incr draw} {
        set options [dz::resistor_array_random]
        lappend rows [string length [dict get [dz::resistor_array_geometry $options] row]]
        foreach name {w l switch_w switch_l width track strap} {
            set least($name) [expr {min($least($name), [dict get $options $name])}]
            set most($name) [expr {max($most($name), [dict get $options $name])}]
        }
    }
    list [expr {[tcl::mathfunc::min {*}$rows] <= 4}] [expr {[tcl::mathfunc::max {*}$rows] >= 28}] \
        [expr {$least(w) < 1.0 && $most(w) > 9.0}] [expr {$least(l) < 3.0 && $most(l) > 45.0}] \
        [expr {$least(switch_w) < 1.0 && $most(switch_w) > 9.0}] \
        [expr {$least(switch_l) < 0.2 && $most(switch_l) > 0.9}] \
        [expr {$least(width) < 0.6 && $most(width) > 4.5}] \
        [expr {$least(track) < 0.6 && $most(track) > 3.6}] \
        [expr {$least(strap) < 0.8 && $most(strap) > 4.5}]
} -result {1 1 1 1 1 1 1 1 1}

test array-random-covers {random draws reach switches, dummies and several patterns} -body {
    expr {srand(5)}
    set patterns {}
    set switched 0
    set dummies {}
    for {set draw 0} {$draw < 200} {incr draw} {
        set options [dz::resistor_array_random]
        dict set patterns [dict get $options pattern] 1
        if {[dict get $options switched] ne ""} {
            incr switched
        }
        dict set dummies [dict get $options dummies] 1
    }
    list [expr {[dict size $patterns] >= 8}] [expr {$switched > 50}] [lsort [dict keys $dummies]]
} -result {1 1 {0 1 2}}

# Draw every length at the top of its range, so each switched track lands on the reach
test array-random-track-limit {a switched track drawn at the top of its range meets LU.b, and 0.01 um more does not} -setup {
    rename dz::random_step saved_random_step
    proc dz::random_step {low high} {format %.2f $high}
} -body {
    expr {srand(17)}
    set failures {}
    set tried 0
    for {set draw 0} {$draw < 100} {incr draw} {
        set options [dict merge $dz::resistor_array_defaults [dz::resistor_array_random]]
        if {[dict get $options switched] eq "" || [dict get $options track] >= 4.0} continue
        incr tried
        if {[catch {dz::resistor_array_check $options} message]} {
            lappend failures "at [dict get $options track]: $message"
        }
        dict set options track [format %.2f [expr {[dict get $options track] + 0.01}]]
        if {![catch {dz::resistor_array_check $options} message] || ![string match *LU.b* $message]} {
            lappend failures "past [dict get $options track]: [dict get $options pattern] [dict get $options switched] $message"
        }
    }
    list [expr {$tried > 10}] [lrange $failures 0 2]
} -cleanup {
    rename dz::random_step {}
    rename saved_random_step dz::random_step
} -result {1 {}}

test array-random-repeats {the same seed gives the same draw} -body {
    expr {srand(11)}
    set first [dz::resistor_array_random]
    expr {srand(11)}
    expr {$first eq [dz::resistor_array_random]}
} -result 1

test array-random-draws-in-stub {a random set draws without error} -body {
    expr {srand(3)}
    lrange [try_array {*}[dz::resistor_array_random]] 0 1
} -result {0 1}

cleanupTests
