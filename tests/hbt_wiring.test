# Wiring resistance of the HBT pair (checks/hbt_wiring.tcl)

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests magic_stub.tcl]
package require deltazeros
set check [file join $root checks hbt_wiring.tcl]
source $check

set magic [file join $pdk_root ihp-sg13g2 libs.tech magic]
set extract [file join $magic ihp-sg13g2-extract.tech]
set cifout [file join $magic ihp-sg13g2-cifout.tech]
set runs [file join $root build tests hbt_wiring.[pid]]
file delete -force $runs
file mkdir $runs

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
set sheet [wiring::sheet_resistances [read_text $extract]]
set rules [check::cut_rules [read_text $cifout]]

# The reference cell's plan, from the same parameter file as its layout
source [file join $root cells hbt_pair params.tcl]
set options [dz::options test $dz::hbt_pair_defaults $hbt_pair_params]
set plan [dz::hbt_pair_plan $options]

# Run the check as a program and return its exit code and output
proc run_check {args} {
    set code [catch {exec tclsh $::check {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# A net of one layer with one tap on the left piece at x, the port at 0
proc one_tap_net {x} {
    dict create layer metal2 width 1.0 pieces {{0 0 10 1} {12 0 20 1}} joins {11 11} cross {} \
        taps [list [list 0 $x {}]]
}

# A plan whose C, B and E nets of A and B have their single taps at the given x
proc tap_plan {ca cb ba bb ea eb} {
    set wiring {}
    foreach net {CA CB BA BB EA EB} x [list $ca $cb $ba $bb $ea $eb] {
        dict set wiring $net [one_tap_net $x]
    }
    dict create wiring $wiring
}

# One ohm a square on metal2, so that a path's resistance is its length in um
set unit_sheet [dict create metal2 1.0]

# The kit's values
test kit-sheet-resistances {typical sheet and via resistances from the kit's extraction rules} -body {
    lmap key {metal1 metal2 metal4 metal5 via1 via3} {dict get $sheet $key}
} -result {0.11 0.088 0.088 0.088 9.0 9.0}

test kit-cut-rules {border, size, space, large space and large width of a via2 cut from Magic's GDS output rules} -body {
    dict get $rules via2
} -result {0.005 0.19 0.22 0.29 1.42}

test cuts-in-boxes {a track's via, a crossover's via, and a large via both ways at the threshold} -body {
    set rule [dict get $rules via3]
    list [check::cuts $rule 0 0 0.48 0.48] [check::cuts $rule 0 0 1.68 0.48] \
        [check::cuts $rule 0 0 3.58 1.435] [check::cuts $rule 0 0 1.435 3.58] [check::cuts $rule 0 0 3.58 1.42]
} -result {1 4 24 24 27}

# One path worked by hand: the emitter of the left A unit of the reference cell
# (nx 2, ABBA, one dummy, E tracks 1.4 um, strap 3.7 um), from the PCell's Metal2
# plate to the left end of E1.
#   via2 over the plate, inset 0.06 um: 3.58 um by 1.435 um, wider than 1.42 um both ways,
#     so a large via with cuts of 0.19 um at 0.29 um: 8 by 3 = 24 cuts, 9/24 = 0.375 ohm
#   Metal3 strap 3.7 um wide, from the plate's middle (y -0.0075) to the middle of
#     the inner E track (y 9.08), 9.0875 um: 0.088 * 9.0875 / 3.7 = 0.216135 ohm
#   via3 where the strap meets the 1.4 um track: 3.58 um by 1.28 um, under 1.42 um one way,
#     so cuts at 0.22 um: 9 by 3 = 27 cuts, 9/27 = 0.333333 ohm
#   Metal4 track 1.4 um wide from the plate's middle (0.925 right of the first
#     emitter) to the bus's left end (0.975 left of it), 1.9 um: 0.088 * 1.9 / 1.4 = 0.119429 ohm
#   total 0.375 + 0.216135 + 0.333333 + 0.119429 = 1.043897 ohm
test hand-emitter-path {the left A unit's emitter path matches the hand value} -body {
    set paths [wiring::paths [dict get $plan wiring EA] $sheet $rules]
    list [llength $paths] [format %.4f [lindex $paths 0]] [within [lindex $paths 0] 1.043897 0.001]
} -result {2 1.0439 1}

test right-unit-crosses {the right A unit's path also runs through the crossover} -body {
    set paths [wiring::paths [dict get $plan wiring EA] $sheet $rules]
    expr {[lindex $paths 1] > [lindex $paths 0] + [wiring::path [dict get $plan wiring EA cross] $sheet $rules]}
} -result 1

# A and B of the reference cell, joined at the left ends of their labelled pieces, should
# differ by at most 10%, the bound of the capacitance row. They differ by 20 to 25%,
# because the B units sit one pitch further along the bus from that end (tests/misses).
test reference-resistance-balanced {A and B of the reference cell differ by at most 10% in effective resistance} -body {
    expr {[dict get [wiring::figures $plan $sheet $rules] r_imbalance_pct] <= 10.0}
} -result 1

test interleaved-pattern-balanced {ABBABAAB, whose A and B units lie equally far along the bus, differs by under 1%} -body {
    set interleaved [dz::hbt_pair_plan [dz::options test $dz::hbt_pair_defaults {nx 1 pattern ABBABAAB dummies 1}]]
    expr {[dict get [wiring::figures $interleaved $sheet $rules] r_imbalance_pct] < 1.0}
} -result 1

# Effective resistance worked by hand: two units with taps of 1 ohm, 2 and 6 um along a
# bus of 1 ohm a square and 1 um wide from the port. With the current i in each, the
# near unit sits at 1 i + 2 * 2 i and the far one at 1 i + 2 * 2 i + 4 i, a mean of
# 7 i, which is 3.5 ohm times the total current 2 i.
test hand-effective {two units on one bus give 3.5 ohm} -body {
    set net [dict create layer metal2 width 1.0 pieces {{0 0 10 1} {12 0 20 1}} joins {11 11} cross {} \
        taps {{0 2 {{wire metal2 1 1}}} {0 6 {{wire metal2 1 1}}}}]
    wiring::effective $net $unit_sheet {}
} -result 3.5

test effective-order-free {the units may come in either order} -body {
    set net [dict create layer metal2 width 1.0 pieces {{0 0 10 1} {12 0 20 1}} joins {11 11} cross {} \
        taps {{0 6 {{wire metal2 1 1}}} {0 2 {{wire metal2 1 1}}}}]
    wiring::effective $net $unit_sheet {}
} -result 3.5

test effective-through-crossover {a unit on the right adds the crossover and both pieces' runs} -body {
    set net [dict create layer metal2 width 1.0 pieces {{0 0 10 1} {12 0 20 1}} joins {10 12} \
        cross {{wire metal2 3 1}} taps {{1 15 {}}}]
    wiring::effective $net $unit_sheet {}
} -result 16.0

# The plan against the drawn cell: every via box holds as many cuts in the GDS as the check
# counts, and every wire that the plan paints is covered by its layer
set gds_layers {metal1 8/0 metal2 10/0 metal3 30/0 metal4 50/0 metal5 67/0 via1 19/0 via2 29/0 via3 49/0 via4 66/0}
proc plan_vias {plan} {
    set vias {}
    dict for {net wiring} [dict get $plan wiring] {
        set elements [dict get $wiring cross]
        foreach tap [dict get $wiring taps] {
            lappend elements {*}[lindex $tap 2]
        }
        foreach element $elements {
            if {[lindex $element 0] eq "via"} {
                lappend vias [lrange $element 1 5]
            }
        }
    }
    lsort -unique $vias
}

test gds-via-cuts {the drawn cell holds the cuts that the check counts in each via box} -body {
    build_target build/gds/hbt_pair.gds
    set vias [plan_vias $plan]
    set lines [lmap via $vias {
        lassign $via layer x1 y1 x2 y2
        format "%s %.3f %.3f %.3f %.3f" [dict get $gds_layers $layer] [expr {$x1 - 0.01}] [expr {$y1 - 0.01}] [expr {$x2 + 0.01}] [expr {$y2 + 0.01}]
    }]
    set output [exec $python [file join $root tests gds_boxes.py] [file join $root build gds hbt_pair.gds] \
        [write_file [file join $runs vias.txt] [join $lines \n]\n]]
    set differ {}
    foreach via $vias line [split $output \n] {
        set expected [check::cuts [dict get $rules [lindex $via 0]] {*}[lrange $via 1 4]]
        if {[lindex $line 1] != $expected} {
            lappend differ "$via: [lindex $line 1] drawn, $expected counted"
        }
    }
    list [llength $vias] $differ
} -result {28 {}}

test gds-wires-drawn {every metal box of the plan is covered by its layer in the drawn cell} -body {
    build_target build/gds/hbt_pair.gds
    set boxes [lmap shape [dict get $plan shapes] {
        if {![string match metal* [lindex $shape 0]]} continue
        set shape
    }]
    set lines [lmap shape $boxes {
        format "%s %.3f %.3f %.3f %.3f" [dict get $gds_layers [lindex $shape 0]] {*}[lrange $shape 1 4]
    }]
    set output [exec $python [file join $root tests gds_boxes.py] [file join $root build gds hbt_pair.gds] \
        [write_file [file join $runs wires.txt] [join $lines \n]\n]]
    set missing {}
    foreach shape $boxes line [split $output \n] {
        if {[lindex $line 0] != 1} {
            lappend missing $shape
        }
    }
    list [expr {[llength $boxes] > 20}] $missing
} -result {1 {}}

# The figures, with A and B unequal in both orders
test b-larger {a B path 10.1% longer than A's gives 10.10%} -body {
    set figures [wiring::figures [tap_plan 5 5 5 5 5 5.505] $unit_sheet {}]
    list [format %.4f [dict get $figures re_a_ohm]] [format %.4f [dict get $figures re_b_ohm]] [format %.2f [dict get $figures r_imbalance_pct]]
} -result {5.0000 5.5050 10.10}

test a-larger {an A path 10.1% longer than B's gives 10.10%} -body {
    set figures [wiring::figures [tap_plan 5.505 5 5 5 5 5] $unit_sheet {}]
    list [format %.4f [dict get $figures rc_a_ohm]] [format %.4f [dict get $figures rc_b_ohm]] [format %.2f [dict get $figures r_imbalance_pct]]
} -result {5.5050 5.0000 10.10}

test worst-is-collector {a 20% collector difference wins over a 5% emitter one} -body {
    format %.2f [dict get [wiring::figures [tap_plan 6 5 5 5 5.25 5] $unit_sheet {}] r_imbalance_pct]
} -result 20.00

test worst-is-emitter {a 20% emitter difference wins over a 5% collector one} -body {
    format %.2f [dict get [wiring::figures [tap_plan 5.25 5 5 5 5 6] $unit_sheet {}] r_imbalance_pct]
} -result 20.00

test net-without-resistance {a net whose paths have no resistance stops} -body {
    wiring::figures [tap_plan 0 5 5 5 5 5] $unit_sheet {}
} -returnCodes error -result {hbt_wiring: net C of A or B has no resistance}

test tap-outside-bus {a tap left of its bus's end stops} -body {
    wiring::paths [one_tap_net -1] $unit_sheet {}
} -returnCodes error -result {hbt_wiring: a tap at x -1 lies outside its bus}

# Inputs that cannot be read
test garbled-sheet {a sheet resistance that is no number stops} -body {
    wiring::sheet_resistances "variants (),(lvs)\n resist (allm1)/metal1 1x0\n"
} -returnCodes error -result {hbt_wiring: the value of metal1 is '1x0', which is not a resistance in milliohms}

test missing-sheet {a typical block without metal5 stops} -body {
    set text [string map {"resist (allm5)/metal5" "resist (allm9)/metal9"} [read_text $extract]]
    wiring::sheet_resistances $text
} -returnCodes error -result {hbt_wiring: the typical block has no resistance for metal5}

test corner-block-ignored {the high-resistance corner's block does not count as typical} -body {
    set text "variants (hrhc),(hrlc)\n resist (allm1)/metal1 135\nvariants (),(lvs)\n resist (allm1)/metal1 110\n"
    catch {wiring::sheet_resistances $text} message
    set message
} -result {hbt_wiring: the typical block has no resistance for metal2}

test garbled-cut-rule {a cut rule that is no length stops} -body {
    check::cut_rules " layer VIA1 via1\n and-not via1large\n squares-grid 5 1.9e2 220\n"
} -returnCodes error -result {hbt_wiring: the cut rule of via1 is 'squares-grid 5 1.9e2 220', which is not three lengths in nm}

test missing-cut-rule {GDS output rules without VIA4 stop} -body {
    check::cut_rules [string map {"layer VIA4" "layer VIAX"} [read_text $cifout]]
} -returnCodes error -result {hbt_wiring: the GDS output rules have no normal cut rule for via4}

test missing-large-rule {GDS output rules without via3large stop} -body {
    check::cut_rules [string map {"layer via3large" "layer viaXlarge"} [read_text $cifout]]
} -returnCodes error -result {hbt_wiring: the GDS output rules have no threshold cut rule for via3}

test missing-tech-file {a tech file that is not there fails the program} -body {
    run_check [file join $root cells hbt_pair params.tcl] [file join $runs absent.tech] $cifout
} -match glob -result {1 {hbt_wiring: cannot read the extraction rules */absent.tech}}

test missing-params {a parameter file that is not there fails the program} -body {
    run_check [file join $runs absent.tcl]
} -match glob -result {1 {hbt_wiring: cannot read the parameter file */absent.tcl}}

test params-without-variable {a parameter file that sets nothing fails the program} -body {
    run_check [write_file [file join $runs empty.tcl] "# nothing\n"]
} -match glob -result {1 {hbt_wiring: the parameter file */empty.tcl does not set hbt_pair_params}}

test program-prints {the program prints every figure of the reference cell} -body {
    lassign [run_check] code output
    list $code [llength [split $output \n]] [expr {[read_figure $output re_a_ohm] > 0}] [lindex [split $output \n] end 0]
} -result {0 11 1 r_imbalance_pct}

cleanupTests
