# Parameter sweep

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Load the sweep's procedures without running it
set argv0 sweep.test
source [file join $root scripts sweep.tcl]
load_library

set scratch [file join $root build tests sweep]
file delete -force $scratch
file mkdir $scratch

# Stand-in device files for every pair size
foreach nx {1 2 3 4 5 6 7 8 9 10} {
    close [open [file join $scratch npn13g2_nx$nx.gds] w]
}

# Write a report with the given drc and lvs items
proc report {drc lvs} {
    set items {}
    foreach {check entries} [list drc $drc lvs $lvs] {
        set list [join [lmap entry $entries {
            lassign $entry name status
            format {{"name": "%s", "status": "%s", "text": "seen"}} $name $status
        }] ", "]
        lappend items [format {"%s": {"status": "pass", "items": [%s]}} $check $list]
    }
    write_file [file join $::scratch report.json] "{\"verdict\": \"PARTIAL\", \"checks\": {[join $items {, }]}}"
}

# Seeds
test sweep-seeds-differ {neighbouring seeds give unrelated srand values} -body {
    set values [lmap seed {1 2 3} {mixed_seed $seed}]
    list [llength [lsort -unique $values]] [expr {abs([lindex $values 1] - [lindex $values 0]) > 1000}]
} -result {3 1}

test sweep-seeds-in-range {srand values lie within 1 and 2^31 - 2} -body {
    set outside 0
    foreach seed {0 1 7 1000 99999999} {
        set value [mixed_seed $seed]
        if {$value < 1 || $value > 2147483646} {
            incr outside
        }
    }
    set outside
} -result 0

test sweep-seeds-repeat {one seed gives one set} -body {
    expr {srand([mixed_seed 42])}
    set first [dz::hbt_pair_random]
    expr {srand([mixed_seed 42])}
    expr {$first eq [dz::hbt_pair_random]}
} -result 1

# Random values
test sweep-step-ends {random lengths reach both ends and stay on the 0.01 um grid} -body {
    expr {srand(3)}
    set values {}
    for {set index 0} {$index < 500} {incr index} {
        lappend values [dz::random_step 0.36 0.40]
    }
    set off_grid [llength [lmap value $values {
        if {abs($value * 100 - round($value * 100)) < 1e-9} continue
        set value
    }]]
    list [lsort -real -unique $values] $off_grid
} -result {{0.36 0.37 0.38 0.39 0.40} 0}

test sweep-integer-ends {random whole numbers reach both ends and nothing beyond} -body {
    expr {srand(4)}
    set values {}
    for {set index 0} {$index < 200} {incr index} {
        lappend values [dz::random_integer -1 2]
    }
    lsort -integer -unique $values
} -result {-1 0 1 2}

test sweep-step-single {a range of one value gives that value} -body {
    dz::random_step -34 -34
} -result -34.00

# Random sets
test sweep-pairs-valid {200 random pairs pass the pair's own check} -body {
    expr {srand(5)}
    set refused {}
    for {set index 0} {$index < 200} {incr index} {
        set options [dict merge $dz::hbt_pair_defaults [dz::hbt_pair_random] [list devices $scratch]]
        if {[catch {dz::hbt_pair_check $options} message]} {
            lappend refused $message
        }
    }
    set refused
} -result {}

test sweep-pairs-spread {random pairs reach every allowed nx and dummy count} -body {
    expr {srand(6)}
    set seen [dict create]
    for {set index 0} {$index < 200} {incr index} {
        set options [dz::hbt_pair_random]
        dict set seen nx[dict get $options nx] 1
        dict set seen dummies[dict get $options dummies] 1
    }
    dict size $seen
} -result 13

test sweep-ring-in-range {random ring sets stay inside the ring's ranges} -body {
    expr {srand(7)}
    set outside 0
    for {set index 0} {$index < 200} {incr index} {
        lassign [guard_ring_set] options
        dict with options {}
        if {$ring_width < 0.36 || $ring_width > 5.0 || $device_w < 0.3 || $margin < 0.3} {
            incr outside
        }
    }
    set outside
} -result 0

test sweep-ring-script {the ring set sources the reference layout with its sizes} -body {
    expr {srand(8)}
    lassign [guard_ring_set] options script ports netlist
    list [llength [split [string trim $script] \n]] [file tail [lindex [split [string trim $script] \n] end]] $ports \
        [string match "XM1 D G S VSS sg13_lv_nmos w=[dict get $options device_w]u *" $netlist]
} -result {4 layout.tcl {D G S VSS} 1}

# Pair netlist
test sweep-pair-netlist {the pair's netlist has a device for every unit, dummies on VSS} -body {
    dz::hbt_pair_netlist pair {nx 4 pattern BAAB dummies 1}
} -result {.subckt pair C1 B1 E1 C2 B2 E2 VSS
XQ1 VSS VSS VSS VSS npn13G2 Nx=4
XQ2 C2 B2 E2 VSS npn13G2 Nx=4
XQ3 C1 B1 E1 VSS npn13G2 Nx=4
XQ4 C1 B1 E1 VSS npn13G2 Nx=4
XQ5 C2 B2 E2 VSS npn13G2 Nx=4
XQ6 VSS VSS VSS VSS npn13G2 Nx=4
.ends
}

test sweep-pair-netlist-nets {renamed nets reach the netlist} -body {
    lindex [split [dz::hbt_pair_netlist pair {pattern ABBA dummies 0 c1 CP vss GND}] \n] 0
} -result {.subckt pair CP B1 E1 C2 B2 E2 GND}

test sweep-pair-netlist-unknown {an unknown option stops} -body {
    dz::hbt_pair_netlist pair {fingers 2}
} -returnCodes error -match glob -result {dz::hbt_pair_netlist: unknown parameter 'fingers'*}

# Report reading
test sweep-report-read {each cell's drc and lvs results are read} -body {
    report {{a pass} {b fail}} {{a fail} {b pass}}
    set results [read_results [file join $scratch report.json] {a b}]
    list [dict get $results a drc] [dict get $results b drc] [dict get $results a lvs]
} -result {{pass seen} {fail seen} {fail seen}}

test sweep-report-rule-items {a drc item named CELL/RULE fails its cell, with the rule in the text} -body {
    write_file [file join $scratch report.json] {{"checks": {"drc": {"items": [{"name": "a", "status": "pass", "text": "no violation"}, {"name": "b/M1.d", "status": "fail", "text": "2 of 'Min. Metal1 area'"}, {"name": "b/M2.a", "status": "fail", "text": "1 of 'Min. Metal2 width'"}]}, "lvs": {"items": [{"name": "a", "status": "pass"}, {"name": "b", "status": "pass"}]}}}}
    set results [read_results [file join $scratch report.json] {a b}]
    list [dict get $results a drc] [dict get $results b drc] [dict get $results b lvs]
} -result {{pass {no violation}} {fail {M1.d: 2 of 'Min. Metal1 area'; M2.a: 1 of 'Min. Metal2 width'}} {pass {}}}

test sweep-report-rule-after-pass {a failing CELL/RULE item after a passing CELL item still fails the cell} -body {
    write_file [file join $scratch report.json] {{"checks": {"drc": {"items": [{"name": "b", "status": "pass"}, {"name": "b/M1.d", "status": "fail", "text": "seen"}]}, "lvs": {"items": [{"name": "b", "status": "pass"}]}}}}
    lindex [dict get [read_results [file join $scratch report.json] {b}] b drc] 0
} -result fail

test sweep-report-missing {a missing report stops} -body {
    read_results [file join $scratch none.json] {a}
} -returnCodes error -match glob -result {no report at *}

test sweep-report-garbled {a report that is no JSON stops} -body {
    write_file [file join $scratch report.json] "\x7b\"checks\": \[\n"
    read_results [file join $scratch report.json] {a}
} -returnCodes error -match glob -result {the report * cannot be read*}

test sweep-report-no-lvs {a report without lvs items stops} -body {
    write_file [file join $scratch report.json] {{"checks": {"drc": {"items": [{"name": "a", "status": "pass"}]}}}}
    read_results [file join $scratch report.json] {a}
} -returnCodes error -result {the report has no lvs items}

test sweep-report-missing-cell {a report that leaves a built cell out stops} -body {
    report {{a pass}} {{a pass}}
    read_results [file join $scratch report.json] {a b}
} -returnCodes error -result {the report has no drc result for b}

test sweep-report-no-status {an item without a status stops} -body {
    write_file [file join $scratch report.json] {{"checks": {"drc": {"items": [{"name": "a"}]}, "lvs": {"items": []}}}}
    read_results [file join $scratch report.json] {a}
} -returnCodes error -result {a drc item of the report has no name or status}

# Arguments
proc run_sweep {args} {
    if {[catch {exec [info nameofexecutable] [file join $::root scripts sweep.tcl] {*}$args 2>@1} output options]} {
        return [list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]]
    }
    return [list 0 [lindex [split $output \n] 0]]
}

test sweep-args-missing {a sweep without COUNT stops with exit 2} -body {
    run_sweep 1
} -result {2 {sweep: SEED and COUNT are needed}}

test sweep-args-garbled-seed {a seed that is no number stops} -body {
    run_sweep x 1
} -result {2 {sweep: SEED is 'x', it must be a whole number of 0 or more}}

test sweep-args-count-zero {a count of 0 stops} -body {
    run_sweep 1 0
} -result {2 {sweep: COUNT is '0', it must be a whole number from 1 to 100}}

test sweep-args-count-over {a count of 101 stops} -body {
    run_sweep 1 101
} -result {2 {sweep: COUNT is '101', it must be a whole number from 1 to 100}}

test sweep-args-primitive {an unknown primitive stops} -body {
    run_sweep 1 1 nokit_cell
} -result {2 {sweep: 'nokit_cell' is no primitive, the primitives are guard_ring, hbt_pair, resistor_array, mim_bank, mirror}}

# Read the sweep's last line and tell whether every set passed
proc every_set_passed {summary count} {
    if {![regexp {^sweep: (\d+) of (\d+) sets passed drc and lvs \(seed \d+, count \d+\)$} $summary -> passed total]} {
        error "the sweep's last line is '$summary'"
    }
    if {$total != $count} {
        error "the sweep judged $total sets, where $count were drawn"
    }
    expr {$passed == $total}
}

test sweep-summary-none {a sweep in which no set passed is not a pass} -body {
    every_set_passed "sweep: 0 of 5 sets passed drc and lvs (seed 1, count 1)" 5
} -result 0

test sweep-summary-one-short {a sweep with one failing set is not a pass} -body {
    every_set_passed "sweep: 4 of 5 sets passed drc and lvs (seed 1, count 1)" 5
} -result 0

test sweep-summary-all {a sweep in which every set passed is a pass} -body {
    every_set_passed "sweep: 5 of 5 sets passed drc and lvs (seed 1, count 1)" 5
} -result 1

test sweep-summary-fewer-sets {a sweep that judged fewer sets than drawn stops} -body {
    every_set_passed "sweep: 4 of 4 sets passed drc and lvs (seed 1, count 1)" 5
} -returnCodes error -result {the sweep judged 4 sets, where 5 were drawn}

test sweep-summary-garbled {a last line that is no summary stops} -body {
    every_set_passed "sweep: the report has no drc result for a" 5
} -returnCodes error -result {the sweep's last line is 'sweep: the report has no drc result for a'}

# Run one whole sweep, one set of each primitive, every one of which must pass
test sweep-runs {make sweep SEED=1 COUNT=1 builds, judges and scores one set of each primitive, and all five pass} -body {
    set output [exec make -C $root -s sweep SEED=1 COUNT=1 2>@1]
    puts $output
    every_set_passed [lindex [split [string trim $output] \n] end] 5
} -result 1

cleanupTests
