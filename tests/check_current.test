# DC current density check (checks/current.tcl)

source [file join [file dirname [file normalize [info script]]] common.tcl]
set check [file join $root checks current.tcl]
source $check

set cases [file join $root tests cases current]
set kit_lef [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set cifout [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2-cifout.tech]
set runs [file join $root build tests check_current.[pid]]
file delete -force $runs
file mkdir $runs

set cifout_text [check::read_text $cifout "GDS output rules"]
set rules [check::cut_rules $cifout_text]

# Read the kit's rules with the first match of old changed to new
proc changed_rules {old new} {
    if {![regsub $old $::cifout_text $new text]} {
        error "the GDS output rules hold no '$old'"
    }
    check::cut_rules $text
}

# Run the check as a program on the test cases and return its exit code and output
proc run_check {cells args} {
    set options [dict create -table [file join $::cases currents.txt] -lef [file join $::cases kit.lef] \
        -cifout $::cifout -plans $::cases]
    foreach {name value} $args {
        dict set options $name $value
    }
    set code [catch {exec tclsh $::check {*}$options {*}$cells 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# The least margin that the program printed for a cell, and where it lies
proc least {output cell} {
    if {![regexp -line "^$cell: \\d+ conductors, least margin (\\S+)% on (.*)$" $output -> margin where]} {
        error "no least margin for $cell in: $output"
    }
    list $margin $where
}

# The program's FAIL lines
proc failures {output} {
    lsearch -all -inline [split $output \n] "FAIL *"
}

# Limits of the kit
test kit-limits {the kit's tech LEF gives the densities of every layer of the check} -body {
    set layers [current::lef_layers [check::read_text $kit_lef "tech LEF"]]
    lmap layer {metal1 metal2 metal5 metal6 via1 via4 via5} {current::density $layers $layer}
} -result {1.0 2.0 2.0 15.0 0.4 0.4 1.4}

test kit-topvia-rule {border, size and space of a TopVia1 cut from Magic's GDS output rules, without a large variant} -body {
    dict get $rules via5
} -result {0.1 0.42 0.42 0.42 {}}

# Rules that the check cannot trust
test cut-rules-large-size {large via1 cuts of another size stop} -body {
    changed_rules {squares-grid 5 190 290} {squares-grid 5 200 290}
} -returnCodes error -result {current: the large cuts of via1 differ from the others in border or size}

test cut-rules-large-border {large via1 cuts with another border stop} -body {
    changed_rules {squares-grid 5 190 290} {squares-grid 10 190 290}
} -returnCodes error -result {current: the large cuts of via1 differ from the others in border or size}

test cut-rules-shrink-zero {a large-via threshold of zero stops} -body {
    changed_rules {shrink 710} {shrink 0}
} -returnCodes error -result {current: the large-via rule of via1 is 'shrink 0', which is not a length in nm}

test cut-rules-border-zero {a TopVia1 border of zero is read} -body {
    dict get [changed_rules {squares-grid 100 420 420} {squares-grid 0 420 420}] via5
} -result {0.0 0.42 0.42 0.42 {}}

test cut-rules-border-negative {a negative TopVia1 border stops} -body {
    changed_rules {squares-grid 100 420 420} {squares-grid -1 420 420}
} -returnCodes error -result {current: the cut rule of via5 is 'squares-grid -1 420 420', which is not three lengths in nm}

# One segment worked by hand: a Metal2 bus 0.9 um wide at 2 mA/um may carry
# 1.8 mA; with 1.79 mA its margin is 1 - 1.79/1.8 = 0.56%, with 1.81 mA -0.56%
test bus-within {a bus just within its limit passes with 0.56% to spare} -body {
    lassign [run_check bus_within] code output
    list $code [least $output bus_within] [failures $output]
} -result {0 {0.56 {metal2 box 0.000 0.000 10.450 0.900 net BUS: 1.7900 mA, limit 1.8000 mA}} {}}

test bus-past {a bus just past its limit fails, naming the cell, layer, box, net, current and limit} -body {
    lassign [run_check bus_past] code output
    list $code [lindex [least $output bus_past] 0] [failures $output]
} -result {1 -0.56 {{FAIL bus_past metal2 box 0.000 0.000 10.450 0.900 net BUS: 1.8100 mA, limit 1.8000 mA} {FAIL bus_past: 1 conductors carry more than their limit}}}

# Allow for rounding only, so a bus 0.0056% past its limit fails
test bus-slightly-past {the same bus with 1.8001 mA, 0.1 uA past its limit, fails} -body {
    lassign [run_check bus_slightly_past] code output
    list $code [lindex [least $output bus_slightly_past] 0] [failures $output]
} -result {1 -0.01 {{FAIL bus_slightly_past metal2 box 0.000 0.000 10.450 0.900 net BUS: 1.8001 mA, limit 1.8000 mA} {FAIL bus_slightly_past: 1 conductors carry more than their limit}}}

# One via box worked by hand from Magic's rules for VIA2 (squares-grid 5 190 220,
# and 290 between cuts where the box is over 1.42 um both ways): the 1.5 by 1.5 um
# box is large, so (1.5 - 2 * 0.005 + 0.29) / (0.19 + 0.29) = 3.71 gives 3 cuts a
# side and 9 in all, 3.6 mA at 0.4 mA a cut (at 220 it would be 16 cuts)
test via-hand-cuts {the large via2 box holds 9 cuts} -body {
    check::cuts [dict get $rules via2] 0 0 1.5 1.5
} -result 9

# A via2 box of 1.05 um is under the 1.42 um threshold, so it keeps the space of
# 0.22 um: (1.05 - 0.01 + 0.22) / 0.41 = 3.07 gives 9 cuts (at 0.29 it would be 4)
test via-under-threshold {a via2 box under the large-via threshold holds 9 cuts at the plain space} -body {
    check::cuts [dict get $rules via2] 0 0 1.05 1.05
} -result 9

# The border comes off both sides: along a TopVia1 box of 1.40 um
# (1.40 - 0.2 + 0.42) / 0.84 = 1.93 cuts fit, and across a via1 box of 0.195 um
# (0.195 - 0.01 + 0.22) / 0.41 = 0.99
test via-border-both-sides {a via5 box of 1.40 by 0.62 um holds 1 cut, and a via1 box of 0.195 um none} -body {
    list [check::cuts [dict get $rules via5] 0 0 1.40 0.62] [check::cuts [dict get $rules via1] 0 0 0.195 0.195]
} -result {1 0}

test via-single-cut {a box of one cut and its borders holds exactly that cut} -body {
    list [check::cuts [dict get $rules via1] 0 0 0.2 0.2] [check::cuts [dict get $rules via5] 0 0 0.62 0.62]
} -result {1 1}

test topvia-single-past {a via5 box of 1.40 by 0.62 um holds 1 cut and fails with 1.41 mA} -body {
    lassign [run_check topvia_single_past] code output
    list $code [failures $output]
} -result {1 {{FAIL topvia_single_past via5 box 0.000 0.000 1.400 0.620 net TOP: 1.4100 mA, limit 1.4000 mA} {FAIL topvia_single_past: 1 conductors carry more than their limit}}}

test via-within {a via just within the limit of its 9 cuts passes} -body {
    lassign [run_check via_within] code output
    list $code [least $output via_within]
} -result {0 {0.28 {via2 box 0.000 0.000 1.500 1.500 net BUS: 3.5900 mA, limit 3.6000 mA}}}

test via-past {a via just past the limit of its 9 cuts fails} -body {
    lassign [run_check via_past] code output
    list $code [failures $output]
} -result {1 {{FAIL via_past via2 box 0.000 0.000 1.500 1.500 net BUS: 3.6100 mA, limit 3.6000 mA} {FAIL via_past: 1 conductors carry more than their limit}}}

# Two branches of 1 um Metal2: A with 1.0 mA (50%), B with 1.5 mA (25%) or 2.5 mA (-25%)
test least-lighter-first {the least margin names the heavier branch when it comes second} -body {
    lassign [run_check pair_ab] code output
    list $code [least $output pair_ab]
} -result {0 {25.00 {metal2 box 0.000 2.000 5.000 3.000 net B: 1.5000 mA, limit 2.0000 mA}}}

test least-heavier-first {the least margin names the heavier branch when it comes first} -body {
    lassign [run_check pair_ba] code output
    list $code [least $output pair_ba]
} -result {0 {25.00 {metal2 box 0.000 2.000 5.000 3.000 net B: 1.5000 mA, limit 2.0000 mA}}}

test failing-second {only the branch past its limit fails when it comes second} -body {
    lassign [run_check unequal_ab] code output
    list $code [lindex [least $output unequal_ab] 0] [lindex [failures $output] 0]
} -result {1 -25.00 {FAIL unequal_ab metal2 box 0.000 2.000 5.000 3.000 net B: 2.5000 mA, limit 2.0000 mA}}

test failing-first {only the branch past its limit fails when it comes first} -body {
    lassign [run_check unequal_ba] code output
    list $code [lindex [least $output unequal_ba] 0] [failures $output]
} -result {1 -25.00 {{FAIL unequal_ba metal2 box 0.000 2.000 5.000 3.000 net B: 2.5000 mA, limit 2.0000 mA} {FAIL unequal_ba: 1 conductors carry more than their limit}}}

# A tap of a net of 7.2 mA on Metal1 0.5 um wide (0.5 mA): one of 15 carries
# 0.48 mA (4%), one of 14 carries 0.514 mA
test tap-share-within {a tap of one of 15 units carries 1/15 of its net} -body {
    lassign [run_check tap_within] code output
    list $code [least $output tap_within]
} -result {0 {4.00 {metal1 box 0.000 0.000 0.500 4.000 net OUT: 0.4800 mA, limit 0.5000 mA}}}

test tap-share-past {a tap of one of 14 units fails} -body {
    lassign [run_check tap_past] code output
    list $code [lindex [least $output tap_past] 0]
} -result {1 -2.86}

# A box of 2 by 0.5 um and one of 0.5 by 2 um with 1.2 mA: 0.5 um across the
# current carries 1 mA, 2 um carries 4 mA
test axis-wide-x {a wide box along x is 0.5 um wide and fails} -body {
    lassign [run_check axis_wide_x] code output
    list $code [least $output axis_wide_x]
} -result {1 {-20.00 {metal2 box 0.000 0.000 2.000 0.500 net W: 1.2000 mA, limit 1.0000 mA}}}

test axis-wide-y {a wide box along y is 2 um wide and passes} -body {
    lassign [run_check axis_wide_y] code output
    list $code [least $output axis_wide_y]
} -result {0 {70.00 {metal2 box 0.000 0.000 2.000 0.500 net W: 1.2000 mA, limit 4.0000 mA}}}

test axis-tall-x {a tall box along x is 2 um wide and passes} -body {
    lassign [run_check axis_tall_x] code output
    list $code [lindex [least $output axis_tall_x] 0]
} -result {0 70.00}

test axis-tall-y {a tall box along y is 0.5 um wide and fails} -body {
    lassign [run_check axis_tall_y] code output
    list $code [lindex [least $output axis_tall_y] 0]
} -result {1 -20.00}

# TopMetal1 and TopVia1 by Magic's names metal6 and via5. The TopVia1 box of
# 2 by 1.26 um holds (2 - 0.2 + 0.42) / 0.84 = 2.64, so 2 by
# (1.26 - 0.2 + 0.42) / 0.84 = 1.76, so 1: 2 cuts, 2.8 mA at 1.4 mA a cut.
test topmetal-by-name {a metal6 rail 2 um wide is held to TopMetal1's 15 mA/um} -body {
    lassign [run_check topmetal] code output
    list $code [least $output topmetal]
} -result {0 {3.33 {metal6 box 0.000 0.000 20.000 2.000 net TOP: 29.0000 mA, limit 30.0000 mA}}}

test topvia-within {a via5 box of 2 cuts just within TopVia1's limit passes} -body {
    lassign [run_check topvia_within] code output
    list $code [least $output topvia_within]
} -result {0 {0.36 {via5 box 0.000 0.000 2.000 1.260 net TOP: 2.7900 mA, limit 2.8000 mA}}}

test topvia-past {a via5 box of 2 cuts just past TopVia1's limit fails} -body {
    lassign [run_check topvia_past] code output
    list $code [lindex [least $output topvia_past] 0]
} -result {1 -0.36}

test topmetal-unlisted {a LEF without TopMetal1 fails a metal6 rail} -body {
    run_check topmetal -lef [file join $cases no_topmetal.lef]
} -result {1 {read the limits from */no_topmetal.lef and the currents from */currents.txt
FAIL topmetal: the LEF does not list layer TopMetal1 (metal6)
check-current: FAIL on topmetal}} -match glob

# Cells that cannot be judged fail, and the others are still judged
test several-cells {a failing cell, a cell without a plan and a passing one give one line each and exit 1} -body {
    lassign [run_check {bus_past absent bus_within}] code output
    list $code [lrange [split $output \n] end-2 end]
} -match glob -result {1 {{FAIL absent: cannot read the plan of absent */absent.plan} {bus_within: 1 conductors, least margin 0.56% on *} {check-current: FAIL on bus_past, absent}}}

test no-cut {a via box too small for a cut fails} -body {
    run_check no_cut
} -match glob -result {1 {*FAIL no_cut: the via1 box 0.000 0.000 0.150 0.150 of no_cut holds no cut*}}

test net-missing {a net that the table lacks for the cell fails} -body {
    run_check lacks_net
} -match glob -result {1 {*FAIL lacks_net: the table gives no current for net GHOST of lacks_net*}}

test cell-missing {a cell that the table does not name fails} -body {
    run_check bus_within -table [file join $cases drawn.txt]
} -match glob -result {1 {*FAIL bus_within: the table has no row for bus_within*}}

test empty-plan {a plan without a conductor fails} -body {
    run_check empty
} -match glob -result {1 {*FAIL empty: the plan of empty holds no conductor*}}

test garbled-plan-number {a plan line with a coordinate that is not a number fails} -body {
    run_check garbled_number
} -match glob -result {1 {*FAIL garbled_number: line 4 of the plan of garbled_number is not 'layer x1 y1 x2 y2 net divisor axis': 'metal2 0.000 2.000 5.OOO 3.000 BUS 1 x'*}}

test garbled-plan-fields {a plan line without its axis fails} -body {
    run_check garbled_fields
} -match glob -result {1 {*FAIL garbled_fields: line 3 of the plan of garbled_fields is not *}}

test unknown-layer {a plan layer without a LEF name fails} -body {
    run_check unknown_layer
} -match glob -result {1 {*FAIL unknown_layer: line 3 of the plan of unknown_layer names layer metal7, which has no LEF name*}}

test plan-checks {boxes without area, bad divisors and axes that do not fit the layer are refused} -body {
    lmap line {
        "metal2 1 0 1 1 N 1 x" "metal2 0 0 1 1 N 0 x" "metal2 0 0 1 1 N 1.5 x"
        "metal2 0 0 1 1 N 1 -" "via1 0 0 1 1 N 1 x"
    } {
        catch {current::read_plan $line cell} message
        set message
    }
} -result {{current: line 1 of the plan of cell is a box without area: 'metal2 1 0 1 1 N 1 x'} {current: line 1 of the plan of cell has the divisor '0', not a whole number of at least 1} {current: line 1 of the plan of cell has the divisor '1.5', not a whole number of at least 1} {current: line 1 of the plan of cell gives metal2 the axis '-'} {current: line 1 of the plan of cell gives via1 the axis 'x'}}

test plan-flat-height {a box without height is refused} -body {
    current::read_plan "metal2 0 1 1 1 N 1 x" cell
} -returnCodes error -result {current: line 1 of the plan of cell is a box without area: 'metal2 0 1 1 1 N 1 x'}

test plan-nine-fields {a plan line with a field too many is refused} -body {
    current::read_plan "metal2 0 0 1 1 N 1 x extra" cell
} -returnCodes error -result {current: line 1 of the plan of cell is not 'layer x1 y1 x2 y2 net divisor axis': 'metal2 0 0 1 1 N 1 x extra'}

# Tables that cannot be read
test table-without-current {a row without its current fails} -body {
    run_check bus_within -table [file join $cases no_current.txt]
} -match glob -result {1 {current: line 2 of the table is not 'cell net current_ma corner': 'bus_within BUS slow'}}

test table-garbled-current {a current that is not a number fails} -body {
    run_check bus_within -table [file join $cases garbled_current.txt]
} -match glob -result {1 {current: line 2 of the table gives bus_within BUS the current '1.7x9', which is not a current in mA}}

test table-twice {a net given twice fails} -body {
    current::read_table "cell NET 1.0 slow\ncell NET 1.2 fast\n"
} -returnCodes error -result {current: the table gives cell NET twice (line 2)}

test table-negative {a negative current fails} -body {
    current::read_table "cell NET -1.0 slow\n"
} -returnCodes error -result {current: line 1 of the table gives cell NET the current '-1.0', which is not a current in mA}

test table-zero-current {a current of zero, as on a fixed net, is read} -body {
    current::read_table "cell NET 0 fixed\n"
} -result {cell {NET 0.0}}

test table-five-fields {a row with a field too many fails} -body {
    current::read_table "cell NET 1.0 slow extra\n"
} -returnCodes error -result {current: line 1 of the table is not 'cell net current_ma corner': 'cell NET 1.0 slow extra'}

# LEFs that cannot be read
test lef-garbled-density {a density that is not a number fails} -body {
    run_check bus_within -lef [file join $cases garbled_density.lef]
} -result {1 {current: line 36 of layer Metal2 in the LEF is garbled: 'DCCURRENTDENSITY AVERAGE 2mA ;'}}

test lef-no-end {a layer without END fails} -body {
    run_check bus_within -lef [file join $cases no_end.lef]
} -result {1 {current: layer Via2 of the LEF has no END before layer Metal3 (line 43)}}

test lef-no-end-at-close {a last layer without END fails} -body {
    current::lef_layers "LAYER Metal1\n  TYPE ROUTING ;\n  DCCURRENTDENSITY AVERAGE 1 ;\n"
} -returnCodes error -result {current: layer Metal1 of the LEF has no END}

test lef-no-density {a layer without DCCURRENTDENSITY fails the cells that use it} -body {
    set layers [current::lef_layers [check::read_text [file join $cases no_density.lef] LEF]]
    list [current::density $layers metal2] [catch {current::density $layers metal3} message] $message
} -result {2.0 1 {current: layer Metal3 of the LEF gives no DCCURRENTDENSITY}}

test lef-wrong-type {a wire on a layer that the LEF gives as a cut layer fails} -body {
    set layers [current::lef_layers [check::read_text [file join $cases wrong_type.lef] LEF]]
    catch {current::density $layers metal4} message
    set message
} -result {current: layer Metal4 of the LEF is not of TYPE ROUTING}

test lef-density-twice {a layer with two densities fails} -body {
    current::lef_layers "LAYER Metal1\n  DCCURRENTDENSITY AVERAGE 1 ;\n  DCCURRENTDENSITY AVERAGE 2 ;\nEND Metal1\n"
} -returnCodes error -result {current: layer Metal1 of the LEF gives DCCURRENTDENSITY twice (line 3)}

test lef-layer-twice {a layer listed twice fails} -body {
    current::lef_layers "LAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\nLAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\n"
} -returnCodes error -result {current: the LEF lists layer Metal1 twice (line 4)}

test lef-end-other-layer {a layer closed with another layer's name fails} -body {
    current::lef_layers "LAYER Metal1\n  TYPE ROUTING ;\n  DCCURRENTDENSITY AVERAGE 1 ;\nEND Metal2\n"
} -returnCodes error -result {current: layer Metal1 of the LEF has no END (line 4 reads 'END Metal2')}

test lef-zero-density {a density of zero fails} -body {
    current::lef_layers "LAYER Metal1\n  TYPE ROUTING ;\n  DCCURRENTDENSITY AVERAGE 0 ;\nEND Metal1\n"
} -returnCodes error -result {current: line 3 of layer Metal1 in the LEF is garbled: 'DCCURRENTDENSITY AVERAGE 0 ;'}

test lef-block-open {a block other than a layer without END fails} -body {
    current::lef_layers "UNITS\n  DATABASE MICRONS 1000 ;\n"
} -returnCodes error -result {current: block UNITS of the LEF has no END}

test lef-block-by-name {a VIA block is passed over to the END that names it} -body {
    set layers [current::lef_layers "VIA Via1_plain\n  LAYER Via1 ;\nEND Via1_plain\nLAYER Metal1\n  TYPE ROUTING ;\n  DCCURRENTDENSITY AVERAGE 1 ;\nEND Metal1\n"]
    list [dict keys $layers] [current::density $layers metal1]
} -result {Metal1 1.0}

# Give each layer its own density, so that every Magic name must find its own LEF layer
set own_densities ""
foreach {name type value} {
    Metal1 ROUTING 1 Via1 CUT 0.1 Metal2 ROUTING 2 Via2 CUT 0.2 Metal3 ROUTING 3 Via3 CUT 0.3
    Metal4 ROUTING 4 Via4 CUT 0.4 Metal5 ROUTING 5 TopVia1 CUT 1.4 TopMetal1 ROUTING 15
} {
    append own_densities "LAYER $name\n  TYPE $type ;\n  DCCURRENTDENSITY AVERAGE $value ;\nEND $name\n"
}

test lef-names-each-layer {each of Magic's layers reads the density of its own LEF layer} -body {
    set layers [current::lef_layers $own_densities]
    lmap layer {metal1 metal2 metal3 metal4 metal5 metal6 via1 via2 via3 via4 via5} {current::density $layers $layer}
} -result {1.0 2.0 3.0 4.0 5.0 15.0 0.1 0.2 0.3 0.4 1.4}

test lef-blocks-passed {LAYER lines inside VIA and VIARULE blocks are not layers} -body {
    dict keys [current::lef_layers [check::read_text [file join $cases kit.lef] LEF]]
} -result {Cont Metal1 Via1 Metal2 Via2 Metal3 Via3 Metal4 Via4 Metal5 TopVia1 TopMetal1}

# Files that are not there
test missing-lef {a LEF that is not there fails} -body {
    run_check bus_within -lef [file join $runs absent.lef]
} -match glob -result {1 {current: cannot read the tech LEF */absent.lef}}

test missing-table {a table that is not there fails} -body {
    run_check bus_within -table [file join $runs absent.txt]
} -match glob -result {1 {current: cannot read the table of branch currents */absent.txt}}

test missing-cut-rules {GDS output rules that are not there fail} -body {
    run_check bus_within -cifout [file join $runs absent.tech]
} -match glob -result {1 {current: cannot read the GDS output rules */absent.tech}}

test no-cell {a run without a cell fails} -body {
    run_check {}
} -result {1 {current: no cell is named}}

# The drawn case: dz::conduct paints each box and build_cell writes its plan.
# Magic must write the cuts that the check counts, and the check must read the plan.
set gds_layers {via2 29/0 via5 125/0}
test drawn-case {Magic writes the counted cuts, and the check reads the plan that build_cell wrote} -body {
    set gds [file join $runs drawn.gds]
    set plan [file join $runs plans drawn.plan]
    set kit_magic [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    exec env DZ_ROOT=$root DZ_CELL=drawn DZ_LAYOUT=[file join $cases layout.tcl] DZ_GDS=$gds DZ_PLAN=$plan \
        magic -dnull -noconsole -rcfile $kit_magic [file join $root lib build_cell.tcl] </dev/null
    set conductors [current::read_plan [check::read_text $plan plan] drawn]
    set lines {}
    set counted {}
    foreach conductor $conductors {
        lassign $conductor layer x1 y1 x2 y2
        if {![dict exists $gds_layers $layer]} continue
        lappend lines [format "%s %.3f %.3f %.3f %.3f" [dict get $gds_layers $layer] \
            [expr {$x1 - 0.01}] [expr {$y1 - 0.01}] [expr {$x2 + 0.01}] [expr {$y2 + 0.01}]]
        lappend counted [check::cuts [dict get $rules $layer] $x1 $y1 $x2 $y2]
    }
    set drawn [lmap line [split [exec $python [file join $root tests gds_boxes.py] $gds \
        [write_file [file join $runs drawn_vias.txt] [join $lines \n]\n]] \n] {lindex $line 1}]
    lassign [run_check drawn -plans [file join $runs plans] -table [file join $cases drawn.txt] -lef $kit_lef] code output
    list [llength $conductors] $counted $drawn $code [least $output drawn]
} -result {4 {9 2} {9 2} 0 {0.36 {via5 box 0.000 10.000 2.000 11.260 net TOP: 2.7900 mA, limit 2.8000 mA}}}

cleanupTests
