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

test mirror-labels-ports {ports are labelled on the tracks in the order OUT REP REF G, then VSS on the ring} -body {
    try_mirror
    labels
} -result {{OUT c metal3} {REP c metal3} {REF c metal3} {G c metal3} {VSS c metal1}}

test mirror-renames-nets {net names replace the port labels} -body {
    try_mirror g BIAS ref IBIAS out TAIL rep TAIL_REPLICA vss GND
    lmap label [labels] {lindex $label 0}
} -result {TAIL TAIL_REPLICA IBIAS BIAS GND}

test mirror-returns-ports {the result holds the bbox, a box for each port and the row} -body {
    set result [dz::mirror]
    list [dict get $result bbox] [dict keys [dict get $result ports]] [dict get $result units]
} -result {{0.000 0.000 27.860 8.850} {OUT REP REF G VSS} XAPAPRPAPAX}

test mirror-moves-to-origin {x and y set the outer corner of the ring} -body {
    lrange [dict get [dz::mirror x 5 y -3] bbox] 0 1
} -result {5.000 -3.000}

test mirror-via-per-drain {each drain strip of an active unit gets a via1, and the gate one more} -body {
    try_mirror fingers 4
    llength [lsearch -all -index 1 [drawn_calls paint] via1]
} -result 19

test mirror-odd-fingers {three fingers give two drain strips for each active unit} -body {
    try_mirror fingers 3
    llength [lsearch -all -index 1 [drawn_calls paint] via1]
} -result 19

test mirror-two-outputs {two outputs get a track each, A nearest the row} -body {
    try_mirror ratio 2 pattern ABRBA replica 0 out {OUTA OUTB}
    lmap label [labels] {lindex $label 0}
} -result {OUTA OUTB REF G VSS}

test mirror-four-outputs {output D is drawn as an output and not as a dummy} -body {
    set result [dz::mirror ratio 2 pattern ABCDPRPDCBA out {O1 O2 O3 O4}]
    list [dict get $result units] [dict keys [dict get $result ports]]
} -result {XABCDPRPDCBAX {O1 O2 O3 O4 REP REF G VSS}}

test mirror-without-replica {without a replica no REP track is drawn} -body {
    try_mirror pattern AARAA replica 0
    lmap label [labels] {lindex $label 0}
} -result {OUT REF G VSS}

test mirror-generator-outline {a unit whose outline differs from dz::nmos_geometry stops the drawing} -body {
    set stub_outline {0 0 2.1 2.55}
    try_mirror
} -cleanup {
    set stub_outline {}
} -match glob -result {1 1 {dz::mirror: the generator drew a unit of * 3.200 3.650, where dz::nmos_geometry expects * 3.160 3.650}}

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
} -match glob -result {1 1 {dz::mirror: the generator put S1 at x 2.163, where dz::nmos_geometry expects 2.130}}

test mirror-generator-gate-moved {a gate line away from dz::nmos_geometry stops the drawing} -body {
    set stub_labels {D0 {0.15 1.0 0.155 1.005} G {0.4 2.2 0.405 2.205} S1 {1.03 1.0 1.035 1.005}}
    try_mirror
} -cleanup {
    set stub_labels {}
} -match glob -result {1 1 {dz::mirror: the generator put G at y 3.303, where dz::nmos_geometry expects 3.500}}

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
} -match glob -result {1 0 {*ratio is 0, outside the allowed range 1 to 8}}

test mirror-ratio-at-maximum {ratio 8 is allowed} -body {
    lrange [try_mirror ratio 8 pattern AAAARAAAA replica 0] 0 1
} -result {0 1}

test mirror-ratio-above-maximum {ratio 9 stops and draws nothing} -body {
    try_mirror ratio 9 pattern AAAARAAAAA replica 0
} -match glob -result {1 0 {*ratio is 9, outside the allowed range 1 to 8}}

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

# Position limits, with the default mirror 27.86 um by 8.85 um
test mirror-x-at-minimum {x -1000 is allowed} -body {
    lrange [try_mirror x -1000] 0 1
} -result {0 1}

test mirror-x-below-minimum {x just under -1000 stops and draws nothing} -body {
    try_mirror x -1000.005
} -match glob -result {1 0 {*x is -1000.005, outside the allowed range -1000 to 1000 um}}

test mirror-x-at-maximum {x where the ring ends at 1000 um is allowed} -body {
    lrange [try_mirror x 972.14] 0 1
} -result {0 1}

test mirror-x-above-maximum {x that puts the ring past 1000 um stops and draws nothing} -body {
    try_mirror x 972.145
} -match glob -result {1 0 {*x is 972.145, outside the allowed range -1000 to 972.140 um}}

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
    lrange [try_mirror y 991.15] 0 1
} -result {0 1}

test mirror-y-above-maximum {y that puts the ring past 1000 um stops and draws nothing} -body {
    try_mirror y 991.155
} -match glob -result {1 0 {*y is 991.155, outside the allowed range -1000 to 991.150 um}}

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

test mirror-pattern-letter {a letter outside R, P and A to D stops} -body {
    try_mirror pattern AAERAA
} -match glob -result {1 0 {*pattern is 'AAERAA', which is not a string of R, P and A to D}}

test mirror-pattern-lower-case {lower-case letters stop} -body {
    try_mirror pattern apaprpapa
} -match glob -result {1 0 {*pattern is 'apaprpapa', which is not a string of R, P and A to D}}

test mirror-pattern-empty {an empty pattern stops} -body {
    try_mirror pattern {}
} -match glob -result {1 0 {*pattern is '', which is not a string of R, P and A to D}}

test mirror-pattern-without-reference {a pattern without R stops} -body {
    try_mirror pattern PAAP replica 1
} -match glob -result {1 0 {*pattern 'PAAP' has no reference unit R}}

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

# Common centroid
test mirror-pattern-reference-off-centre {AARA stops, naming the reference} -body {
    try_mirror pattern AARA ratio 3 replica 0
} -match glob -result {1 0 {*pattern 'AARA' is not common-centroid: the units of R are centred at 2, the row at 1.5}}

test mirror-pattern-outputs-off-centre {AABRABB stops, naming the first output off the centre} -body {
    try_mirror pattern AABRABB ratio 3 replica 0 out {OUTA OUTB}
} -match glob -result {1 0 {*pattern 'AABRABB' is not common-centroid: the units of A are centred at 1.66667, the row at 3}}

test mirror-pattern-outputs-off-centre-swapped {BBARBAA stops, naming A, now right of the centre} -body {
    try_mirror pattern BBARBAA ratio 3 replica 0 out {OUTA OUTB}
} -match glob -result {1 0 {*pattern 'BBARBAA' is not common-centroid: the units of A are centred at 4.33333, the row at 3}}

test mirror-pattern-replica-beside-output {PPPPRAAAA stops, naming the replica} -body {
    try_mirror pattern PPPPRAAAA
} -match glob -result {1 0 {*pattern 'PPPPRAAAA' is not common-centroid: the units of P are centred at 1.5, the row at 4}}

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

test mirror-random-spread {200 draws reach every ratio, output count, replica and dummy setting} -body {
    expr {srand(9)}
    set seen {}
    for {set i 0} {$i < 200} {incr i} {
        set options [dz::mirror_random]
        dict set seen ratio [dict get $options ratio] 1
        dict set seen outputs [llength [dict get $options out]] 1
        dict set seen replica [dict get $options replica] 1
        dict set seen dummies [dict get $options dummies] 1
        dict set seen fingers [dict get $options fingers] 1
    }
    lmap key {ratio outputs replica dummies fingers} {lsort [dict keys [dict get $seen $key]]}
} -result {{1 2 3 4 5 6 7 8} {1 2 3 4} {0 1} {0 1 2} {1 2 3 4 5 6 7 8}}

test mirror-random-seeded {the same seed gives the same draw} -body {
    expr {srand(5)}
    set first [dz::mirror_random]
    expr {srand(5)}
    string equal $first [dz::mirror_random]
} -result 1

cleanupTests
