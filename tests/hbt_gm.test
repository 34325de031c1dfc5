# HBT pair transconductance

source [file join [file dirname [file normalize [info script]]] common.tcl]

set bench [file join $root benches hbt_pair.spice]
set netlist [file join $root build netlist hbt_pair.spice]
set runs [file join $root build tests hbt_gm]
set hbt_models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models cornerHBT.lib]

# Work out 1/(VT/IC + RE) in mS
proc hand_gm_ms {current temp_c emitter_resistance} {
    set vt [expr {1.380649e-23 * ($temp_c + 273.15) / 1.602176634e-19}]
    return [expr {1000.0 / ($vt / $current + $emitter_resistance)}]
}

# Put the kit's HBT models and the cell under the bench's title line
proc plain_deck {bench_file netlist_file temp vdd} {
    if {![file readable $::hbt_models]} {
        error "cannot read $::hbt_models"
    }
    bench_deck $bench_file $netlist_file hbt_pair [list ".temp $temp" ".param vdd=$vdd" ".lib $::hbt_models hbt_typ"]
}

file delete -force $runs
file mkdir $runs

# Figure reading
test read-figure-ngspice {a value as ngspice prints it is read} -body {
    read_figure "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ngm_ms = 3.664430e+01\n" gm_ms
} -result 36.6443

test read-figure-other-names {lines for other names are left alone} -body {
    read_figure "vbe_diff_mv = -3.3e-13\ngm_ms = 12\ngm_ms_x = 5" gm_ms
} -result 12.0

test read-figure-missing {output without the figure stops} -body {
    read_figure "vbe_diff_mv = 1.0\n" gm_ms
} -returnCodes error -result {no 'gm_ms = ' line in the output}

test read-figure-empty {empty output stops} -body {
    read_figure "" gm_ms
} -returnCodes error -result {no 'gm_ms = ' line in the output}

test read-figure-garbled {a value that is no number stops} -body {
    read_figure "gm_ms = 3.66e+0l" gm_ms
} -returnCodes error -result {gm_ms is '3.66e+0l', which is not a number}

test read-figure-nan {a nan stops} -body {
    read_figure "gm_ms = nan" gm_ms
} -returnCodes error -result {gm_ms is 'nan', which is not a number}

test read-figure-no-value {a name with nothing after it stops} -body {
    read_figure "gm_ms = " gm_ms
} -returnCodes error -result {gm_ms is '', which is not a number}

test read-figure-twice {a figure printed twice stops} -body {
    read_figure "gm_ms = 36.6\ngm_ms = 33.8" gm_ms
} -returnCodes error -result {gm_ms is printed 2 times}

# Hand value and tolerance
test hand-gm-value {1/(VT/IC + RE) at 1.5 mA, 27 C and 7.13 ohm is 41.03 mS} -body {
    format %.2f [hand_gm_ms 1.5e-3 27 7.13]
} -result 41.03

test within-low-edge {a value 14.9% under the reference is within 15%} -body {
    within 85.1 100.0 0.15
} -result 1

test within-past-low-edge {a value 15.1% under the reference is outside 15%} -body {
    within 84.9 100.0 0.15
} -result 0

test within-high-edge {a value 14.9% over the reference is within 15%} -body {
    within 114.9 100.0 0.15
} -result 1

test within-past-high-edge {a value 15.1% over the reference is outside 15%} -body {
    within 115.1 100.0 0.15
} -result 0

test within-garbled {a value that is no number stops} -body {
    within 36.6mS 41.0 0.15
} -returnCodes error -result {value is '36.6mS', which is not a number}

test within-zero-reference {a zero reference stops} -body {
    within 1.0 0 0.15
} -returnCodes error -result {the reference is zero}

# Deck and simulator input
test netlist-without-schematic {a cell without a schematic stops with make's reason} -body {
    build_netlist nocell
} -returnCodes error -match glob -result {cannot build build/netlist/nocell.spice: *No rule to make target*}

test deck-missing-netlist {a missing netlist stops} -body {
    plain_deck $bench [file join $runs absent hbt_pair.spice] 27 1.5
} -returnCodes error -match glob -result {cannot read */absent/hbt_pair.spice}

test deck-netlist-without-cell {a netlist without .subckt hbt_pair stops} -body {
    set path [write_file [file join $runs no_cell hbt_pair.spice] ".subckt other A B\n.ends\n"]
    plain_deck $bench $path 27 1.5
} -returnCodes error -match glob -result {*has no .subckt hbt_pair}

test deck-bench-without-title {a bench that begins with a dot card stops} -body {
    set stand_in [write_file [file join $runs untitled cell.spice] ".subckt hbt_pair C1 B1 E1 C2 B2 E2 VSS\n.ends\n"]
    set path [write_file [file join $runs untitled bench.spice] ".param vdd=1.5\n.end\n"]
    plain_deck $path $stand_in 27 1.5
} -returnCodes error -match glob -result {*does not begin with a title line}

test run-garbled-cell {a cell with a garbled device line makes the run fail} -body {
    set path [write_file [file join $runs garbled hbt_pair.spice] \
        ".subckt hbt_pair C1 B1 E1 C2 B2 E2 VSS\nXQ1 C1 B1 E1 VSS npn13G2 Nx=\n.ends\n"]
    run_ngspice [plain_deck $bench $path 27 1.5] [file join $runs garbled]
} -returnCodes error -match glob -result {ngspice *}

# Transconductance against the hand value. 15% catches a factor of 2 either
# way. The bench reads about 11% under the hand value, because the formula
# leaves out the high-injection knee (ikf), which lowers the intrinsic gm by
# about 12%, as well as nf = 1.018 and the device's own heating of about 5 K.
puts "building the hbt_pair schematic netlist"
test gm-hand-value {gm of device A at tt is within 15% of 1/(VT/IC + RE)} -body {
    build_netlist hbt_pair
    puts "running benches/hbt_pair.spice at tt, 27 C"
    set output [run_ngspice [plain_deck $bench $netlist 27 1.5] [file join $runs tt]]
    set gm [read_figure $output gm_ms]
    set hand [hand_gm_ms 1.5e-3 27 7.13]
    set verdict [expr {[within $gm $hand 0.15] ? "within" : "outside"}]
    format "%s: %.2f mS against %.2f mS by hand" $verdict $gm $hand
} -match glob -result {within: *}

cleanupTests
