# Table of branch currents (benches/branch_currents.tcl, checks/branch_currents.txt)

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches branch_currents.tcl]
source [file join $root checks current.tcl]

set table_file [file join $root checks branch_currents.txt]
set runs [file join $root build tests branch_currents.[pid]]
file delete -force $runs
file mkdir $runs

set lines [split [check::read_text $table_file "table of branch currents"] \n]
set table [current::read_table [join $lines \n]]

proc current_of {cell net} {
    dict get $::table $cell $net
}

# Picking the largest
test largest-later {the larger value wins when it comes second} -body {
    branches::largest {tt 1.6852 slow 2.0302}
} -result {2.0302 slow}

test largest-earlier {the larger value wins when it comes first} -body {
    branches::largest {slow 2.0302 tt 1.6852}
} -result {2.0302 slow}

test largest-nothing {no value at all stops} -body {
    branches::largest {}
} -returnCodes error -result {no corner gave a value}

# Reading what ngspice printed
test read-values {values are read in order, as magnitudes} -body {
    branches::read_values "branch1 = 2.0e-03\nbranch0 = -1.5e-03\n" 2
} -result {0.0015 0.002}

test read-value-missing {a value that ngspice did not print stops} -body {
    branches::read_values "branch0 = 1.0e-03\n" 2
} -returnCodes error -result {ngspice printed branch1 0 times, not once}

test read-value-garbled {a value that is not a number stops} -body {
    branches::read_values "branch0 = 1.0e-03x\n" 1
} -returnCodes error -result {ngspice printed branch0 as '1.0e-03x', which is not a number}

test read-value-twice {a value printed twice stops} -body {
    branches::read_values "branch0 = 1.0e-03\nbranch0 = 2.0e-03\n" 1
} -returnCodes error -result {ngspice printed branch0 2 times, not once}

test rows-short-corner {a corner that gave too few currents stops} -body {
    branches::rows {tt {1.0 2.0}}
} -returnCodes error -result {corner tt gave 2 currents, not 16}

test rows-pick-corner {each net takes its largest corner, and the fixed nets follow with their reasons} -body {
    set count [expr {[llength $branches::simulated] / 3}]
    set low [lrepeat $count 1.0]
    set high [lreplace $low 0 0 3.0]
    set rows [branches::rows [list tt $low slow $high fast $low]]
    list [lindex $rows 0] [lindex $rows 1] [lrange $rows $count [expr {$count + 1}]]
} -result {{hbt_pair   C1   3.000000 slow} {hbt_pair   B1   1.000000 tt} {{# hbt_pair VSS: only the dummies lie on it} {hbt_pair   VSS  0.000000 fixed}}}

# Terms of the simulated nets
test terms-once {no net adds a device's current twice} -body {
    set repeated {}
    foreach {cell net terms} $branches::simulated {
        if {[llength [lsort -unique $terms]] != [llength $terms]} {
            lappend repeated "$cell $net"
        }
    }
    set repeated
} -result {}

test terms-return {each VSS row adds exactly the devices of its cell's other rows} -body {
    set others [dict create]
    foreach {cell net terms} $branches::simulated {
        if {$net ne "VSS"} {
            dict lappend others $cell {*}$terms
        }
    }
    set unequal {}
    foreach {cell net terms} $branches::simulated {
        if {$net eq "VSS" && [lsort $terms] ne [lsort -unique [dict get $others $cell]]} {
            lappend unequal $cell
        }
    }
    set unequal
} -result {}

# Commit mark, read in a scratch repository of its own
proc git_in {repository args} {
    exec git -C $repository -c init.defaultBranch=main -c user.name=test -c user.email=test@localhost \
        -c commit.gpgsign=false {*}$args 2>@1
}

test commit-mark {the commit is marked where a file differs from it, but not for the table alone} -setup {
    set saved_root $root
    set repository [file join $runs repository]
    write_file [file join $repository checks branch_currents.txt] "old\n"
    write_file [file join $repository notes.txt] "old\n"
    git_in $repository init -q
    git_in $repository add -A
    git_in $repository commit -q -m first
    set head [git_in $repository rev-parse --short=12 HEAD]
    set root $repository
} -body {
    set marks [list [branches::commit]]
    write_file [file join $repository checks branch_currents.txt] "new\n"
    lappend marks [branches::commit]
    write_file [file join $repository notes.txt] "new\n"
    lappend marks [branches::commit]
    string map [list $head HEAD] $marks
} -cleanup {
    set root $saved_root
} -result {HEAD HEAD {HEAD with uncommitted changes}}

# Run the generator from a copy of its scripts, so that a run which got past the
# usage check would write the copy's table and not the committed one
test usage-two-outputs {two output files stop with the usage, and the committed table is left alone} -setup {
    set tree [file join $runs tree]
    file mkdir $tree
    file copy [file join $root benches] [file join $root model] $tree
    set before [check::read_text $table_file table]
} -body {
    set code [catch {exec tclsh [file join $tree benches branch_currents.tcl] \
        [file join $runs one.txt] [file join $runs two.txt] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code $output [expr {[check::read_text $table_file table] eq $before}]
} -result {1 {branch_currents: usage: tclsh benches/branch_currents.tcl ?OUTPUT?} 1}

# How ngspice gives the currents of the kit's subcircuits: the PSP instance of
# a MOS takes m as its mult and its ids is the current of all m units, and the
# VBIC instance of one npn13G2 gives its own ic, ib and ie
test device-readings {ids of 15 units and an npn13G2's ic, ib and ie match the sources in series} -body {
    set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
    set folder [file join $runs readings]
    write_spiceinit $folder {psp103}
    set output [run_ngspice [join [list \
        "Device readings" \
        ".lib $models/cornerMOSlv.lib mos_tt" \
        ".lib $models/cornerHBT.lib hbt_typ" \
        "Vd d 0 0.5" \
        "Vsense d ds 0" \
        "Vg g 0 0.55" \
        "XM ds g 0 0 sg13_lv_nmos w=4.5u l=0.25u ng=2 m=15" \
        "Vunit du 0 0.5" \
        "XU du g 0 0 sg13_lv_nmos w=4.5u l=0.25u ng=2 m=1" \
        "Vc c 0 1.2" \
        "Vb b 0 0.85" \
        "Ve e 0 0" \
        "XQ c b e 0 npn13G2 Nx=2" \
        ".control" \
        "op" \
        "print i(vsense) @n.xm.nsg13_lv_nmos\[ids\] i(vunit)" \
        "print i(vc) i(vb) i(ve) @q.xq.qnpn13g2\[ic\] @q.xq.qnpn13g2\[ib\] @q.xq.qnpn13g2\[ie\]" \
        ".endc" \
        ".end"] \n] $folder]
    set readings [dict create]
    foreach {key name} {
        sense i(vsense) ids @n.xm.nsg13_lv_nmos[ids] unit i(vunit) vc i(vc) vb i(vb) ve i(ve)
        ic @q.xq.qnpn13g2[ic] ib @q.xq.qnpn13g2[ib] ie @q.xq.qnpn13g2[ie]
    } {
        foreach line [split $output \n] {
            if {[string first "$name = " $line] == 0} {
                dict set readings $key [lindex $line 2]
            }
        }
    }
    dict with readings {}
    list [within $ids $sense 1e-4] [within $ids [expr {-15 * $unit}] 1e-3] \
        [within $ic [expr {-$vc}] 1e-4] [within $ib [expr {-$vb}] 1e-4] [within $ie [expr {-$ve}] 1e-4]
} -result {1 1 1 1 1}

# The committed table
test table-header {the table says how it was made} -body {
    list [lindex $lines 0] [regexp {^# Run: tclsh benches/branch_currents.tcl on commit [0-9a-f]{12}$} [lindex $lines 1]]
} -result {{# Generated by make branch-currents (benches/branch_currents.tcl) from the supply bench; do not edit by hand.} 1}

test table-nets {the table holds every net of the generator once} -body {
    set expected {}
    foreach {cell net -} [concat $branches::simulated $branches::fixed] {
        lappend expected "$cell $net"
    }
    set found {}
    dict for {cell nets} $table {
        foreach net [dict keys $nets] {
            lappend found "$cell $net"
        }
    }
    expr {[lsort $found] eq [lsort $expected]}
} -result 1

# A high-pass tail is 15 units of the 100 uA mirror unit, PTAT, so at 85 °C
# 15 * 100 uA * 358.15 / 300.15 = 1.790 mA
test hp-tail-hand {each high-pass tail lies within 3% of 1.790 mA} -body {
    list [verdict [current_of hp_tails EP] 1.790 0.03 "mA, EP"] [verdict [current_of hp_tails EN] 1.790 0.03 "mA, EN"]
} -match glob -result {within* within*}

# The tails are PTAT, so at slow_cold (-40 °C) they carry about 233.15 / 358.15 = 0.65
# of their current at slow (85 °C), and 0.60 as simulated. At 27 °C slow_cold would
# give 0.80.
test tails-cold-corner {the high-pass tail at slow_cold carries 0.55 to 0.70 of its current at slow} -body {
    build_target build/netlist/equalizer.spice
    build_target build/benches/supply.spice
    set index [lsearch -exact [lmap {cell net -} $branches::simulated {list $cell $net}] {hp_tails EP}]
    foreach name {slow slow_cold} {
        set currents [branches::corner_currents $name [dict get $branches::corners $name] [file join $runs corners]]
        set tail($name) [lindex $currents $index]
    }
    set ratio [expr {$tail(slow_cold) / $tail(slow)}]
    puts [format "hp_tails EP: %.4f mA at slow, %.4f mA at slow_cold, ratio %.3f" $tail(slow) $tail(slow_cold) $ratio]
    expr {$ratio > 0.55 && $ratio < 0.70}
} -result 1

test hp-tails-return {VSS of the high-pass tails carries EP and EN together} -body {
    within [current_of hp_tails VSS] [expr {[current_of hp_tails EP] + [current_of hp_tails EN]}] 1e-4
} -result 1

test lp-tails-return {VSS of the low-pass tails carries E1P, E1N, EA and EB together} -body {
    within [current_of lp_tails VSS] [expr {[current_of lp_tails E1P] + [current_of lp_tails E1N] +
        [current_of lp_tails EA] + [current_of lp_tails EB]}] 1e-4
} -result 1

test pair-emitters-are-tails {the emitters of A and B carry their tails' currents, read from other devices} -body {
    list [within [current_of hbt_pair E1] [current_of hp_tails EP] 1e-3] \
        [within [current_of hbt_pair E2] [current_of hp_tails EN] 1e-3] \
        [expr {[current_of hbt_pair C1] < [current_of hbt_pair E1]}]
} -result {1 1 1}

test table-up-to-date {the generator gives the committed rows again} -body {
    build_target build/netlist/equalizer.spice
    build_target build/benches/supply.spice
    set fresh [file join $runs branch_currents.txt]
    exec tclsh [file join $root benches branch_currents.tcl] $fresh
    set fresh_table [current::read_table [check::read_text $fresh table]]
    set differ {}
    dict for {cell nets} $fresh_table {
        dict for {net value} $nets {
            if {![dict exists $table $cell $net]} {
                lappend differ "$cell $net: $value, not in the table"
            } elseif {abs($value - [dict get $table $cell $net]) > 1e-4 * max($value, 1e-3)} {
                lappend differ "$cell $net: $value against [dict get $table $cell $net]"
            }
        }
    }
    set differ
} -result {}

cleanupTests
