# MiM bank parameters

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests magic_stub.tcl]
package require deltazeros

# Stand in for the kit generators, which only Magic has
namespace eval sg13g2 {
    proc cap_cmim_defaults {} {return {}}
    proc sg13_lv_nmos_defaults {} {return {}}
}
proc dz::mim_bank_cell {generator parameters frame} {
    lappend ::drawn [list makecell $generator {*}$parameters]
    return [namespace tail $generator]_stub
}

# Call the bank and report the error and whether anything was drawn
proc try_bank {args} {
    reset_drawn
    set dz::conductors {}
    set code [catch {dz::mim_bank {*}$args} message]
    return [list $code [expr {[llength $::drawn] > 0}] $message]
}

proc drawn_calls {command} {
    lsearch -all -inline -index 0 $::drawn $command
}

proc placed {cell} {
    llength [lsearch -all -index 1 [drawn_calls getcell] $cell]
}

# Note where the ring begins, so that the bank's own shapes can be told apart
rename dz::close_ring dz::close_ring_drawn
proc dz::close_ring {args} {
    set ::ring_start [llength $::drawn]
    tailcall dz::close_ring_drawn {*}$args
}

# Count the shapes on each layer, painted before the ring or recorded in the plan
proc layer_counts {layers} {
    set counts {}
    foreach layer [lsort $layers] {
        dict incr counts $layer
    }
    return $counts
}

proc painted_before_ring {} {
    layer_counts [lmap call [lrange $::drawn 0 $::ring_start-1] {
        if {[lindex $call 0] ne "paint"} continue
        lindex $call 1
    }]
}

proc recorded {} {
    layer_counts [lmap record $dz::conductors {lindex $record 0}]
}

# Sorted unique values of one field of the plan's records for a net
proc plan_field {net index} {
    lsort -unique [lmap record $dz::conductors {
        if {[lindex $record 5] ne $net} continue
        lindex $record $index
    }]
}

# Drawing
test bank-draws-default {a valid bank paints every routing layer, the vias and the ring} -body {
    try_bank
    painted_layers
} -result {metal1 metal2 metal3 metal4 metal5 metal6 psubdiff psubdiffcont via1 via2 via3 via4 via5}

test bank-places-units {four bits in one dummy ring place 36 units and four switches} -body {
    try_bank
    list [placed cap_cmim_stub] [placed sg13_lv_nmos_stub]
} -result {36 4}

test bank-places-without-dummies {without dummies, 16 units remain, the spare one included} -body {
    try_bank dummies 0
    placed cap_cmim_stub
} -result 16

test bank-places-two-rings {six bits in two dummy rings place 12 by 12 units} -body {
    try_bank bits 6 dummies 2
    placed cap_cmim_stub
} -result 144

test bank-switch-fingers {bit k has switch_nf times 2^k fingers} -body {
    try_bank switch_nf 3
    lmap call [lsearch -all -inline -index 1 [drawn_calls makecell] sg13g2::sg13_lv_nmos] {
        dict get [lrange $call 2 end] nf
    }
} -result {3 6 12 24}

test bank-unit-size {the units take w and l} -body {
    try_bank w 3.5 l 2.4
    set call [lindex [lsearch -all -inline -index 1 [drawn_calls makecell] sg13g2::cap_cmim] 0]
    list [dict get [lrange $call 2 end] w] [dict get [lrange $call 2 end] l]
} -result {3.5 2.4}

test bank-labels-ports {gates, the top plate and the ring are labelled on metal} -body {
    try_bank
    lmap call [drawn_calls label] {lrange $call 1 end}
} -result {{P0 c metal1} {P1 c metal1} {P2 c metal1} {P3 c metal1} {TOP c metal6} {VSS c metal1}}

test bank-renames-nets {net names replace the port labels} -body {
    try_bank bits 2 top CT gate TRIM vss GND
    lmap call [drawn_calls label] {lindex $call 1}
} -result {TRIM0 TRIM1 CT GND}

test bank-returns-ports {the result holds the bbox and a box for each port} -body {
    set result [dz::mim_bank]
    list [dict get $result bbox] [lsort [dict keys [dict get $result ports]]]
} -result {{0.000 0.000 29.600 36.575} {P0 P1 P2 P3 TOP VSS}}

test bank-moves-to-origin {x and y set the outer corner of the ring} -body {
    lrange [dict get [dz::mim_bank x 5 y -3] bbox] 0 1
} -result {5.000 -3.000}

# Drawing plan
test plan-every-shape {every wire and via of the bank, the ring aside, is recorded once} -body {
    try_bank
    set painted [painted_before_ring]
    expr {$painted eq [recorded] ? "same: $painted" : "painted $painted, recorded [recorded]"}
} -match glob -result {same: metal1 * via5 *}

test plan-every-shape-small {a six-bit bank of small units with two dummy rings records every shape too} -body {
    try_bank w 1.15 l 1.15 bits 6 dummies 2 switch_w 1.0 switch_nf 1
    expr {[painted_before_ring] eq [recorded]}
} -result 1

test plan-nets {the plan names the top plate, each gate, each bit's bottom plate and the ring's net} -body {
    try_bank
    lsort -unique [lmap record $dz::conductors {lindex $record 5}]
} -result {P0 P1 P2 P3 TOP VSS bottom0 bottom1 bottom2 bottom3}

test plan-net-layers {each net lies on the layers that carry it} -body {
    try_bank
    lmap net {TOP P2 VSS bottom0 bottom3} {plan_field $net 0}
} -result {metal6 metal1 {metal1 metal5 metal6 via1 via2 via3 via4 via5} {metal1 metal2 metal3 metal4 metal5 via2 via3 via4} {metal1 metal2 metal3 metal4 metal5 via2 via3 via4}}

test plan-renamed-nets {the plan takes the bank's own net names} -body {
    try_bank bits 2 top CT gate TRIM vss GND
    lsort -unique [lmap record $dz::conductors {lindex $record 5}]
} -result {CT GND TRIM0 TRIM1 bottom0 bottom1}

test plan-divisors {bit 3's 16 fingers share its strips, and its two columns share the drops} -body {
    try_bank
    lmap layer {metal1 metal2 metal3 metal4 metal5 via2 via3 via4} {
        lsort -unique -integer [lmap record $dz::conductors {
            if {[lindex $record 5] ne "bottom3" || [lindex $record 0] ne $layer} continue
            lindex $record 6
        }]
    }
} -result {8 {1 9} 1 2 2 1 2 2}

test plan-divisors-one-finger {one finger a unit: bit 0 has one source and one drain strip, bit 3 four and five} -body {
    try_bank switch_nf 1
    lmap net {bottom0 bottom3} {
        list [plan_field $net 6] [lsort -unique -integer [lmap record $dz::conductors {
            if {[lindex $record 5] ne $net || [lindex $record 0] ne "metal1"} continue
            lindex $record 6
        }]]
    }
} -result {{1 1} {{1 2 4 5} 4}}

test plan-axes {rows of the top plate run along x, its columns along y, and vias take -} -body {
    try_bank
    set top_axes {}
    set via_axes {}
    foreach record $dz::conductors {
        lassign $record layer x1 y1 x2 y2 net divisor axis
        if {$net eq "TOP"} {
            dict incr top_axes $axis
        }
        if {[string match via* $layer]} {
            dict set via_axes $axis 1
        }
    }
    list $top_axes [dict keys $via_axes]
} -result {{x 4 y 3} -}

test plan-moves-with-bank {the plan's boxes move with x and y} -body {
    try_bank
    set before [lindex $dz::conductors 0]
    try_bank x 5 y -3
    set after [lindex $dz::conductors 0]
    list [lindex $before 0] [format %.3f [expr {[lindex $after 1] - [lindex $before 1]}]] \
        [format %.3f [expr {[lindex $after 2] - [lindex $before 2]}]]
} -result {metal5 5.000 -3.000}

test plan-drops {each bit's groups of units in a column, one to six bits} -body {
    lmap bits {1 2 4 6} {dz::mim_bank_drops $bits}
} -result {{0 1} {0 1 1 1} {0 1 1 1 2 1 3 2} {0 1 1 1 2 1 3 1 4 2 5 4}}

test bank-assignment {column 0 holds bits 1 and 0 and the spare, each higher bit whole columns} -body {
    set grid [dz::mim_bank_assignment 4]
    list [lmap row {0 1 2 3} {dict get $grid [list 0 $row]}] \
        [lmap column {1 2 3} {dict get $grid [list $column 0]}]
} -result {{1 1 0 D} {2 3 3}}

test bank-assignment-weights {every bit k holds 2^k units for one to six bits} -body {
    set counts {}
    for {set bits 1} {$bits <= 6} {incr bits} {
        set count [dict create D 0]
        dict for {position unit} [dz::mim_bank_assignment $bits] {
            dict incr count $unit
        }
        lappend counts [lmap bit [lsort [dict keys $count]] {dict get $count $bit}]
    }
    set counts
} -result {{1 1} {1 2 1} {1 2 4 1} {1 2 4 8 1} {1 2 4 8 16 1} {1 2 4 8 16 32 1}}

# Unit size limits, each on the 0.01 um grid. The other side stays at 2 um,
# so the least area holds.
foreach name {w l} {
    test bank-$name-at-minimum "$name 1.14 um is allowed" -body {
        lrange [try_bank $name 1.14] 0 1
    } -result {0 1}

    test bank-$name-below-minimum "$name just under 1.14 um stops and draws nothing" -body {
        try_bank $name 1.13
    } -match glob -result "1 0 {dz::mim_bank: $name is 1.13, outside the allowed range 1.14 to 20.0 um}"

    test bank-$name-at-maximum "$name 20 um is allowed" -body {
        lrange [try_bank $name 20.0] 0 1
    } -result {0 1}

    test bank-$name-above-maximum "$name just over 20 um stops and draws nothing" -body {
        try_bank $name 20.01
    } -match glob -result "1 0 {*$name is 20.01, outside the allowed range 1.14 to 20.0 um}"

    test bank-$name-off-grid "$name off the 0.01 um grid stops and draws nothing" -body {
        try_bank $name 2.005
    } -match glob -result "1 0 {*$name is 2.005, which is not a multiple of 0.01 um}"

    test bank-$name-garbled "$name that is no number stops and draws nothing" -body {
        try_bank $name 2um
    } -match glob -result "1 0 {*$name is '2um', which is not a number (allowed 1.14 to 20.0 um)}"
}

# Least unit area of 1.30 um2. No two sizes on the grid give 1.30 exactly, so
# the nearest on either side are taken, with the short side in both places.
test bank-area-square-below {a square unit of 1.14 um (1.2996 um2) stops and draws nothing} -body {
    try_bank w 1.14 l 1.14
} -result {1 0 {dz::mim_bank: a unit of 1.14 by 1.14 um is 1.2996 um2, under the kit's least MIM area of 1.30 um2 (MIM.f)}}

test bank-area-just-above {a unit of 1.14 by 1.15 um (1.311 um2) is allowed in both orders} -body {
    list [lrange [try_bank w 1.14 l 1.15] 0 1] [lrange [try_bank w 1.15 l 1.14] 0 1]
} -result {{0 1} {0 1}}

test bank-area-square-least {the least square unit on the grid, 1.15 um, is allowed} -body {
    lrange [try_bank w 1.15 l 1.15] 0 1
} -result {0 1}

# Contact of a small unit
proc cap_options {args} {
    try_bank {*}$args
    set call [lindex [lsearch -all -inline -index 1 [drawn_calls makecell] sg13g2::cap_cmim] 0]
    lrange $call 2 end
}

test bank-small-unit-contact {a unit under 1.54 um gets its whole MIM as the TopVia1 area} -body {
    list [dict get [cap_options w 1.53 l 3.0] cap_surround] [dict get [cap_options w 3.0 l 1.15] cap_surround]
} -result {0 0}

test bank-unit-keeps-contact {from 1.54 um up the generator keeps its own TopVia1 area} -body {
    list [dict exists [cap_options w 1.54 l 1.54] cap_surround] [dict exists [cap_options] cap_surround]
} -result {0 0}

test bank-generator-floor {the generator is told the least width and length} -body {
    set options [cap_options w 1.14 l 1.15]
    list [dict get $options w] [dict get $options l] [dict get $options wmin] [dict get $options lmin]
} -result {1.14 1.15 1.14 1.14}

# bits limits
test bank-bits-at-minimum {one bit is allowed} -body {
    lrange [try_bank bits 1] 0 1
} -result {0 1}

test bank-bits-below-minimum {bits 0 stops and draws nothing} -body {
    try_bank bits 0
} -match glob -result {1 0 {*bits is 0, outside the allowed range 1 to 6}}

test bank-bits-at-maximum {six bits are allowed} -body {
    lrange [try_bank bits 6] 0 1
} -result {0 1}

test bank-bits-above-maximum {bits 7 stops and draws nothing} -body {
    try_bank bits 7
} -match glob -result {1 0 {*bits is 7, outside the allowed range 1 to 6}}

test bank-bits-fraction {a fractional bits stops and draws nothing} -body {
    try_bank bits 3.5
} -match glob -result {1 0 {*bits is '3.5', which is not an integer (allowed 1 to 6)}}

test bank-bits-empty {an empty bits stops and draws nothing} -body {
    try_bank bits {}
} -match glob -result {1 0 {*bits is '', which is not an integer*}}

# Switch finger width limits
test bank-switch-w-at-minimum {a finger of 0.5 um is allowed} -body {
    lrange [try_bank switch_w 0.5] 0 1
} -result {0 1}

test bank-switch-w-below-minimum {a finger just under 0.5 um stops and draws nothing} -body {
    try_bank switch_w 0.49
} -match glob -result {1 0 {*switch_w is 0.49, outside the allowed range 0.5 to 5.0 um}}

test bank-switch-w-at-maximum {a finger of 5 um is allowed} -body {
    lrange [try_bank switch_w 5.0] 0 1
} -result {0 1}

test bank-switch-w-above-maximum {a finger just over 5 um stops and draws nothing} -body {
    try_bank switch_w 5.01
} -match glob -result {1 0 {*switch_w is 5.01, outside the allowed range 0.5 to 5.0 um}}

test bank-switch-w-off-grid {a finger off the 0.01 um grid stops and draws nothing} -body {
    try_bank switch_w 1.005
} -match glob -result {1 0 {*switch_w is 1.005, which is not a multiple of 0.01 um}}

test bank-switch-w-garbled {a finger width that is no number stops and draws nothing} -body {
    try_bank switch_w wide
} -match glob -result {1 0 {*switch_w is 'wide', which is not a number*}}

# Switch finger count limits
test bank-switch-nf-at-minimum {one finger for bit 0 is allowed} -body {
    lrange [try_bank switch_nf 1] 0 1
} -result {0 1}

test bank-switch-nf-below-minimum {no fingers stops and draws nothing} -body {
    try_bank switch_nf 0
} -match glob -result {1 0 {*switch_nf is 0, outside the allowed range 1 to 4}}

test bank-switch-nf-at-maximum {four fingers for bit 0 are allowed} -body {
    lrange [try_bank switch_nf 4] 0 1
} -result {0 1}

test bank-switch-nf-above-maximum {five fingers stop and draw nothing} -body {
    try_bank switch_nf 5
} -match glob -result {1 0 {*switch_nf is 5, outside the allowed range 1 to 4}}

test bank-switch-nf-garbled {a finger count 'two' stops and draws nothing} -body {
    try_bank switch_nf two
} -match glob -result {1 0 {*switch_nf is 'two', which is not an integer*}}

# Dummy rings
test bank-dummies-at-minimum {no dummy ring is allowed} -body {
    lrange [try_bank dummies 0] 0 1
} -result {0 1}

test bank-dummies-below-minimum {dummies -1 stops and draws nothing} -body {
    try_bank dummies -1
} -match glob -result {1 0 {*dummies is -1, outside the allowed range 0 to 2}}

test bank-dummies-at-maximum {two dummy rings are allowed} -body {
    lrange [try_bank dummies 2] 0 1
} -result {0 1}

test bank-dummies-above-maximum {dummies 3 stops and draws nothing} -body {
    try_bank dummies 3
} -match glob -result {1 0 {*dummies is 3, outside the allowed range 0 to 2}}

test bank-dummies-garbled {dummies 'one' stops and draws nothing} -body {
    try_bank dummies one
} -match glob -result {1 0 {*dummies is 'one', which is not an integer*}}

# Ring width limits
test bank-width-at-minimum {a ring width of 0.36 um is allowed} -body {
    lrange [try_bank width 0.36] 0 1
} -result {0 1}

test bank-width-below-minimum {a ring width just under 0.36 um stops and draws nothing} -body {
    try_bank width 0.355
} -match glob -result {1 0 {*width is 0.355, outside the allowed range 0.36 to 5.0 um}}

test bank-width-at-maximum {a ring width of 5 um is allowed} -body {
    lrange [try_bank width 5.0] 0 1
} -result {0 1}

test bank-width-above-maximum {a ring width just over 5 um stops and draws nothing} -body {
    try_bank width 5.005
} -match glob -result {1 0 {*width is 5.005, outside the allowed range 0.36 to 5.0 um}}

test bank-width-garbled {a ring width that is no number stops and draws nothing} -body {
    try_bank width thick
} -match glob -result {1 0 {*width is 'thick', which is not a number*}}

# Position limits, with the default bank 29.6 um by 36.575 um
test bank-x-at-minimum {x -1000 is allowed} -body {
    lrange [try_bank x -1000] 0 1
} -result {0 1}

test bank-x-below-minimum {x just under -1000 stops and draws nothing} -body {
    try_bank x -1000.005
} -match glob -result {1 0 {*x is -1000.005, outside the allowed range -1000 to 1000 um}}

test bank-x-at-maximum {x where the ring ends at 1000 um is allowed} -body {
    lrange [try_bank x 970.4] 0 1
} -result {0 1}

test bank-x-above-maximum {x that puts the ring past 1000 um stops and draws nothing} -body {
    try_bank x 970.405
} -match glob -result {1 0 {*x is 970.405, outside the allowed range -1000 to 970.400 um}}

test bank-x-garbled {an x that is no number stops and draws nothing} -body {
    try_bank x left
} -match glob -result {1 0 {*x is 'left', which is not a number*}}

test bank-y-below-minimum {y just under -1000 stops and draws nothing} -body {
    try_bank y -1000.005
} -match glob -result {1 0 {*y is -1000.005, outside the allowed range -1000 to 1000 um}}

test bank-y-at-maximum {y where the ring ends at 1000 um is allowed} -body {
    lrange [try_bank y 963.425] 0 1
} -result {0 1}

test bank-y-above-maximum {y that puts the ring past 1000 um stops and draws nothing} -body {
    try_bank y 963.43
} -match glob -result {1 0 {*y is 963.43, outside the allowed range -1000 to 963.425 um}}

# The width is the greater of the array and the switch row, so test both orders.
# With six bits and four 5 um fingers for bit 0 the switch row sets the width
# (136.72 um with the ring) for 2 um units, and the array sets it for 20 um units.
test bank-x-switch-row-wider {the switch row sets the limit where it is wider than the array} -body {
    list [lrange [try_bank bits 6 switch_nf 4 switch_w 5.0 x 863.28] 0 1] \
        [try_bank bits 6 switch_nf 4 switch_w 5.0 x 863.285]
} -match glob -result {{0 1} {1 0 {*x is 863.285, outside the allowed range -1000 to 863.280 um}}}

test bank-x-array-wider {the array sets the limit where it is wider than the switch row} -body {
    list [dict get [dz::mim_bank bits 6 switch_nf 4 switch_w 5.0 w 20.0] bbox] \
        [lrange [try_bank bits 6 switch_nf 4 switch_w 5.0 w 20.0 x 772.8] 0 1] \
        [try_bank bits 6 switch_nf 4 switch_w 5.0 w 20.0 x 772.805]
} -match glob -result {{0.000 0.000 227.200 59.175} {0 1} {1 0 {*x is 772.805, outside the allowed range -1000 to 772.800 um}}}

# Nets
test bank-net-garbled {a net name with a space stops and draws nothing} -body {
    try_bank top {T P}
} -match glob -result {1 0 {*top is 'T P', which is not a plain net name*}}

test bank-gate-garbled {a gate prefix that starts with a digit stops and draws nothing} -body {
    try_bank gate 1P
} -match glob -result {1 0 {*gate is '1P', which is not a plain net name*}}

test bank-net-repeated {top and ring on one net stop and draw nothing} -body {
    try_bank vss TOP
} -match glob -result {1 0 {*vss is 'TOP', which is already the net of top}}

test bank-net-repeated-case {nets that differ only in case stop} -body {
    try_bank top vss
} -match glob -result {1 0 {*vss is 'VSS', which is already the net of top}}

test bank-gate-on-top {a gate name that equals the top net stops} -body {
    try_bank top P2
} -match glob -result {1 0 {*gate 2 is 'P2', which is already the net of top}}

test bank-gate-past-bits {a top net named like a gate beyond the last bit is allowed} -body {
    lrange [try_bank bits 2 top P2] 0 1
} -result {0 1}

# Missing or garbled parameters
test bank-unknown-parameter {an unknown parameter is named and nothing is drawn} -body {
    try_bank units 4
} -match glob -result {1 0 {*unknown parameter 'units'*}}

test bank-missing-value {a parameter without its value stops and draws nothing} -body {
    try_bank bits
} -match glob -result {1 0 {*name value pairs*}}

test bank-dashed-name {a parameter written with a dash is accepted} -body {
    lrange [try_bank -bits 3] 0 1
} -result {0 1}

# Netlist for LVS
test netlist-reference {the reference cell's netlist has the kit device lines, dummies included} -body {
    dz::mim_bank_netlist mim_bank {w 2.0 l 2.0 bits 4 switch_w 2.0 switch_nf 2 dummies 1}
} -result {.subckt mim_bank TOP P0 P1 P2 P3 VSS
XC0 TOP bottom0 cap_cmim w=2u l=2u m=1
XC1 TOP bottom1 cap_cmim w=2u l=2u m=2
XC2 TOP bottom2 cap_cmim w=2u l=2u m=4
XC3 TOP bottom3 cap_cmim w=2u l=2u m=8
XCD VSS VSS cap_cmim w=2u l=2u m=21
XM0 bottom0 P0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM1 bottom1 P1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM2 bottom2 P2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XM3 bottom3 P3 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16 m=1
.ends
}

test netlist-defaults {options left out take the defaults} -body {
    expr {[dz::mim_bank_netlist cell {}] eq [dz::mim_bank_netlist cell {bits 4 w 2.0}]}
} -result 1

test netlist-sizes {odd sizes, nets and no dummy ring} -body {
    dz::mim_bank_netlist bank {w 3.55 l 12.4 bits 1 switch_w 0.75 switch_nf 3 dummies 0 top CT gate G vss GND}
} -result {.subckt bank CT G0 GND
XC0 CT bottom0 cap_cmim w=3.55u l=12.4u m=1
XCD GND GND cap_cmim w=3.55u l=12.4u m=1
XM0 bottom0 G0 GND GND sg13_lv_nmos w=2.25u l=0.13u ng=3 m=1
.ends
}

test netlist-bad-option {the netlist refuses what the drawing refuses} -body {
    dz::mim_bank_netlist bank {bits 9}
} -returnCodes error -result {dz::mim_bank: bits is 9, outside the allowed range 1 to 6}

test netlist-matches-schematic {the reference schematic's netlist has the same device lines} -body {
    build_netlist mim_bank
    set handle [open [file join $root build netlist mim_bank.spice]]
    set lines [lsearch -all -inline -regexp [split [read $handle] \n] {^[X.]}]
    close $handle
    set expected [split [string trim [dz::mim_bank_netlist mim_bank {}]] \n]
    expr {$lines eq $expected ? "same" : "differs:\n[join $lines \n]"}
} -result same

# Random parameter sets
test random-draws-pass {200 random draws all pass the check} -body {
    expr {srand(11)}
    set failures {}
    for {set draw 0} {$draw < 200} {incr draw} {
        set options [dz::mim_bank_random]
        if {[catch {dz::mim_bank_check $options} message]} {
            lappend failures "$options: $message"
        }
    }
    set failures
} -result {}

test random-draws-vary {random draws cover every allowed bit count and dummy count} -body {
    expr {srand(5)}
    set bits {}
    set dummies {}
    for {set draw 0} {$draw < 200} {incr draw} {
        set options [dz::mim_bank_random]
        dict set bits [dict get $options bits] 1
        dict set dummies [dict get $options dummies] 1
    }
    list [lsort -integer [dict keys $bits]] [lsort -integer [dict keys $dummies]]
} -result {{1 2 3 4 5 6} {0 1 2}}

test random-draws-small {random draws take units below 2 um on each side and near the least area} -body {
    expr {srand(7)}
    set small_w 0
    set small_l 0
    set least 100.0
    for {set draw 0} {$draw < 200} {incr draw} {
        set options [dz::mim_bank_random]
        set w [dict get $options w]
        set l [dict get $options l]
        if {$w < 2.0} {incr small_w}
        if {$l < 2.0} {incr small_l}
        set least [expr {min($least, $w * $l)}]
    }
    list [expr {$small_w >= 20}] [expr {$small_l >= 20}] [expr {$least >= 1.30 && $least < 2.0}]
} -result {1 1 1}

# Take the low end of every step, so that l is the least that the least w allows
test random-draws-least-area {the least w draws the least l that keeps the least area, 1.14 by 1.15 um} -setup {
    rename dz::random_step dz::random_step_drawn
    proc dz::random_step {low high} {
        format %.2f $low
    }
} -body {
    set options [dz::mim_bank_random]
    list [dict get $options w] [dict get $options l] [catch {dz::mim_bank_check $options} message] $message
} -cleanup {
    rename dz::random_step {}
    rename dz::random_step_drawn dz::random_step
} -result {1.14 1.15 0 {}}

test random-draws-draw {random draws draw without error} -body {
    expr {srand(3)}
    set failures {}
    for {set draw 0} {$draw < 20} {incr draw} {
        set options [dz::mim_bank_random]
        if {[catch {dz::mim_bank {*}$options} message]} {
            lappend failures "$options: $message"
        }
    }
    set failures
} -result {}

cleanupTests
