# Resistor array value against the sheet resistance

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests magic_stub.tcl]
package require deltazeros

set bench [file join $root benches resistor_array.spice]
set netlist [file join $root build netlist resistor_array.spice]
set runs [file join $root build tests resistor_array_value]
set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
set osdi [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi]

# Work out a resistor of parallel rppd units from the kit's sheet and end resistance
proc hand_resistance {w l units} {
    set sheet 260.0
    set end 35.0
    return [expr {($sheet * $l / $w + 2 * $end / $w) / $units}]
}

# Device lines of a netlist, without comments and the port line
proc device_lines {text} {
    lsearch -all -inline -regexp [split $text \n] {^[XxRrMm]}
}

# Put the kit's resistor and MOS models and the cell under the bench's title line
proc plain_deck {bench_file netlist_file temp} {
    set libraries [list [file join $::models cornerRES.lib] res_typ [file join $::models cornerMOSlv.lib] mos_tt]
    foreach {library corner} $libraries {
        if {![file readable $library]} {
            error "cannot read $library"
        }
    }
    bench_deck $bench_file $netlist_file resistor_array [list ".temp $temp" \
        ".lib [lindex $libraries 0] res_typ" ".lib [lindex $libraries 2] mos_tt"]
}

file delete -force $runs
file mkdir $runs

# Hand value
test array-hand-value {a resistor of two w 1 um, l 4 um units is 555 ohm by the hand formula} -body {
    format %.1f [hand_resistance 1.0 4.0 2]
} -result 555.0

test array-hand-value-one-unit {one such unit alone is 1110 ohm by the hand formula} -body {
    format %.1f [hand_resistance 1.0 4.0 1]
} -result 1110.0

# Deck input
test array-deck-missing-netlist {a missing netlist stops} -body {
    plain_deck $bench [file join $runs absent resistor_array.spice] 27
} -returnCodes error -match glob -result {cannot read */absent/resistor_array.spice}

test array-deck-netlist-without-cell {a netlist without .subckt resistor_array stops} -body {
    set path [write_file [file join $runs no_cell resistor_array.spice] ".subckt other A B\n.ends\n"]
    plain_deck $bench $path 27
} -returnCodes error -match glob -result {*has no .subckt resistor_array}

test array-deck-bench-without-title {a bench that begins with a dot card stops} -body {
    set stand_in [write_file [file join $runs untitled cell.spice] ".subckt resistor_array A1 A2 B1 B2 C1 C2 GC VSS\n.ends\n"]
    set path [write_file [file join $runs untitled bench.spice] ".op\n.end\n"]
    plain_deck $path $stand_in 27
} -returnCodes error -match glob -result {*does not begin with a title line}

test array-run-unknown-device {a cell with an unknown device makes the run fail} -body {
    set folder [file join $runs unknown]
    set path [write_file [file join $folder resistor_array.spice] \
        ".subckt resistor_array A1 A2 B1 B2 C1 C2 GC VSS\nXR1 A1 A2 VSS rppq w=1e-6 l=4e-6 m=1 b=0\n.ends\n"]
    write_spiceinit $folder {psp103 psp103_nqs r3_cmc}
    run_ngspice [plain_deck $bench $path 27] $folder
} -returnCodes error -match glob -result {ngspice *}

# Schematic against the library's netlist
puts "building the resistor_array schematic netlist"
test array-netlist-matches-schematic {the schematic and dz::resistor_array_netlist list the same devices} -body {
    build_netlist resistor_array
    set handle [open $netlist]
    set schematic [device_lines [read $handle]]
    close $handle
    set options {w 1.0 l 4.0 units 2 pattern ABCCBA dummies 1 switched C switch_w 5.0 switch_l 0.13}
    set library [device_lines [dz::resistor_array_netlist resistor_array $options]]
    list [llength $schematic] [expr {[lsort $schematic] eq [lsort $library]}]
} -result {10 1}

# Resistance against the hand value. 5% catches a factor of 2, a lost unit
# (1098 ohm) or an extra one (366 ohm). The bench reads about 1.1% under the
# hand value, because the kit's model widens the body by 12 nm in all.
set output ""
test array-resistance-hand-value {R(A) at tt is within 5% of the hand value} -body {
    puts "running benches/resistor_array.spice at tt, 27 C"
    set folder [file join $runs tt]
    file mkdir $folder
    write_spiceinit $folder {psp103 psp103_nqs r3_cmc}
    set ::output [run_ngspice [plain_deck $bench $netlist 27] $folder]
    set value [read_figure $::output ra_ohm]
    set hand [hand_resistance 1.0 4.0 2]
    set verdict [expr {[within $value $hand 0.05] ? "within" : "outside"}]
    format "%s: %.2f ohm against %.2f ohm from the hand formula" $verdict $value $hand
} -match glob -result {within: *}

test array-ratio-hand-value {R(A)/R(B) on the schematic is 1 within 0.1%} -body {
    within [read_figure $output ratio_ab] 1.0 0.001
} -result 1

test array-switch-positive {the switch adds resistance, so C reads above A} -body {
    expr {[read_figure $output rc_ohm] > [read_figure $output ra_ohm]}
} -result 1

cleanupTests
