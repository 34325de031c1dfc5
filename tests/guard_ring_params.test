# Guard ring parameters

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests magic_stub.tcl]
package require deltazeros

# Call the ring and report the error and what was drawn
proc try_ring {args} {
    reset_drawn
    set code [catch {dz::guard_ring {*}$args} message]
    return [list $code [expr {[llength $::drawn] > 0}] $message]
}

test ring-draws-default {a valid ring paints diffusion, contacts and metal} -body {
    reset_drawn
    dz::guard_ring 0 0 2 3
    painted_layers
} -result {metal1 psubdiff psubdiffcont}

test ring-returns-bbox {the outer box is the inner box grown by the width} -body {
    dict get [dz::guard_ring 0 0 2 3 width 0.5] bbox
} -result {-0.5 -0.5 2.5 3.5}

test ring-width-at-minimum {a width of 0.36 um is allowed} -body {
    lrange [try_ring 0 0 2 2 width 0.36] 0 1
} -result {0 1}

test ring-width-below-minimum {a width just under 0.36 um stops and draws nothing} -body {
    try_ring 0 0 2 2 width 0.355
} -match glob -result {1 0 {*width is 0.355, outside the allowed range 0.36 to 5.0 um}}

test ring-width-at-maximum {a width of 5 um is allowed} -body {
    lrange [try_ring 0 0 2 2 width 5.0] 0 1
} -result {0 1}

test ring-width-above-maximum {a width just over 5 um stops and draws nothing} -body {
    try_ring 0 0 2 2 width 5.005
} -match glob -result {1 0 {*width is 5.005, outside the allowed range*}}

test ring-width-garbled {a width that is no number stops and draws nothing} -body {
    try_ring 0 0 2 2 width wide
} -match glob -result {1 0 {*width is 'wide', which is not a number*}}

test ring-inner-too-narrow {an inner box under 0.5 um wide stops} -body {
    try_ring 0 0 0.495 2
} -match glob -result {1 0 {*smaller than the allowed 0.5 um by 0.5 um}}

test ring-inner-too-low {an inner box under 0.5 um high stops} -body {
    try_ring 0 0 2 0.495
} -match glob -result {1 0 {*smaller than the allowed 0.5 um by 0.5 um}}

test ring-inner-at-minimum {an inner box of exactly 0.5 um by 0.5 um is allowed} -body {
    lrange [try_ring 0 0 0.5 0.5] 0 1
} -result {0 1}

# Corner limits, each corner at its end of the range and just past it
test ring-corners-at-limits {inner corners at -1000 and 1000 um are allowed} -body {
    list [lrange [try_ring -1000 0 2 2] 0 1] [lrange [try_ring 0 -1000 2 2] 0 1] \
        [lrange [try_ring 0 0 1000 2] 0 1] [lrange [try_ring 0 0 2 1000] 0 1]
} -result {{0 1} {0 1} {0 1} {0 1}}

test ring-x1-below-minimum {x1 just under -1000 stops and draws nothing} -body {
    try_ring -1000.005 0 2 2
} -match glob -result {1 0 {*x1 is -1000.005, outside the allowed range -1000 to 1000 um}}

test ring-y1-below-minimum {y1 just under -1000 stops and draws nothing} -body {
    try_ring 0 -1000.005 2 2
} -match glob -result {1 0 {*y1 is -1000.005, outside the allowed range -1000 to 1000 um}}

test ring-x2-above-maximum {x2 just over 1000 stops and draws nothing} -body {
    try_ring 0 0 1000.005 2
} -match glob -result {1 0 {*x2 is 1000.005, outside the allowed range -1000 to 1000 um}}

test ring-y2-above-maximum {y2 just over 1000 stops and draws nothing} -body {
    try_ring 0 0 2 1000.005
} -match glob -result {1 0 {*y2 is 1000.005, outside the allowed range -1000 to 1000 um}}

test ring-x2-below-minimum {x2 just under -1000 stops, before the box size is judged} -body {
    try_ring -1000 0 -1000.005 2
} -match glob -result {1 0 {*x2 is -1000.005, outside the allowed range -1000 to 1000 um}}

test ring-y1-above-maximum {y1 just over 1000 stops, before the box size is judged} -body {
    try_ring 0 1000.005 2 1001
} -match glob -result {1 0 {*y1 is 1000.005, outside the allowed range -1000 to 1000 um}}

test ring-x1-above-maximum {x1 just over 1000 stops, before the box size is judged} -body {
    try_ring 1000.005 0 1001 2
} -match glob -result {1 0 {*x1 is 1000.005, outside the allowed range -1000 to 1000 um}}

test ring-y2-below-minimum {y2 just under -1000 stops, before the box size is judged} -body {
    try_ring 0 -1000 2 -1000.005
} -match glob -result {1 0 {*y2 is -1000.005, outside the allowed range -1000 to 1000 um}}

test ring-net-garbled {a net name with a space stops} -body {
    try_ring 0 0 2 2 net {V SS}
} -match glob -result {1 0 {*net 'V SS' is not a plain net name*}}

test ring-unknown-parameter {an unknown parameter is named in the message} -body {
    try_ring 0 0 2 2 spacing 1
} -match glob -result {1 0 {*unknown parameter 'spacing'*}}

test ring-missing-corner {a missing corner coordinate stops} -body {
    try_ring 0 0 2
} -match glob -result {1 0 {*}}

test ring-odd-options {an option without a value stops} -body {
    try_ring 0 0 2 2 width
} -match glob -result {1 0 {*name value pairs*}}

test ring-labels-net {the ring metal carries the net as a port} -body {
    reset_drawn
    dz::guard_ring 0 0 2 2 net GND
    lsearch -inline -index 0 $::drawn label
} -result {label GND c metal1}

cleanupTests
