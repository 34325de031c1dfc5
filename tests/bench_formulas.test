# Bench formulas against independent values

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $root tests cases]
set runs [file join $root build tests bench_formulas]
set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]

# Give the path of a kit library, or stop if it cannot be read
proc kit_library {name} {
    set path [file join $::models $name]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

# Run a bench or a small deck in its own folder with the kit's compiled models
proc run_deck {deck name} {
    set folder [file join $::runs $name]
    write_spiceinit $folder {psp103 psp103_nqs r3_cmc}
    run_ngspice $deck $folder
}

file delete -force $runs
file mkdir $runs

# Verdict
test verdict-outside {a figure at twice its reference is reported outside} -body {
    verdict 2.0 1.0 0.2 "by hand"
} -result {outside: 2 against 1 by hand}

# Offset of the HBT pair with a known offset. The stand-in needs 5 mV more on
# the base of device A, which the bench must print as +5 mV. A's collector
# then sits 5 mV higher, so its Early effect and heating differ a little.
test vbe-diff-known-offset {a pair whose device A needs 5 mV more base voltage reads +5 mV within 2%} -body {
    set header [list ".temp 27" ".param vdd=1.5" ".lib [kit_library cornerHBT.lib] hbt_typ"]
    set deck [bench_deck [file join $root benches hbt_pair.spice] \
        [file join $cases hbt_pair_offset.spice] hbt_pair $header]
    puts "running benches/hbt_pair.spice on a pair with a 5 mV offset at tt, 27 C"
    set offset [read_figure [run_deck $deck hbt_pair_offset] vbe_diff_mv]
    verdict $offset 5.0 0.02 "mV in series with the base of A"
} -match glob -result {within: *}

# Mismatch of a resistor array with ideal resistors, A 1010 ohm and B 1000 ohm
test mismatch-known-ratio {an array with A 1% above B reads +1.0% within 0.1%} -body {
    set header [list ".temp 27" ".lib [kit_library cornerRES.lib] res_typ" ".lib [kit_library cornerMOSlv.lib] mos_tt"]
    set deck [bench_deck [file join $root benches resistor_array.spice] \
        [file join $cases resistor_array_ratio.spice] resistor_array $header]
    puts "running benches/resistor_array.spice on ideal resistors"
    set mismatch [read_figure [run_deck $deck resistor_array_ratio] mismatch_pct]
    verdict $mismatch 1.0 0.001 "% from 1010 and 1000 ohm"
} -match glob -result {within: *}

# Ratio error of a mirror whose output has 41 units against 10 in the
# reference. The bench holds the reference drain at the replica's voltage
# only to within v(g)/1e4, about 36 uV, which moves the figure by less than
# 0.2%. 2% catches a factor of 2.
test mirror-error-known-ratio {a mirror with 4.1 times the reference at its output reads +2.5% within 2%} -body {
    set header [list ".temp 27" ".param vdd=1.5 vd=0.2" ".lib [kit_library cornerMOSlv.lib] mos_tt"]
    set deck [bench_deck [file join $root benches mirror.spice] \
        [file join $cases mirror_ratio.spice] mirror $header]
    puts "running benches/mirror.spice on a mirror of ratio 4.1 at tt, 27 C, drains at 0.2 V"
    set error_pct [read_figure [run_deck $deck mirror_ratio] ratio_error_pct]
    verdict $error_pct 2.5 0.02 "% from m=41 over m=10"
} -match glob -result {within: *}

# Switch resistance of the resistor array against one switch alone. The
# 50 uA into C splits over two unit and switch branches, so each switch
# carries 25 uA with its source at 0.45 V. In the array the C units' lower
# ends sit one switch drop, about 4 mV, above those of A, which the single
# switch cannot see. At tt the two agree within 0.01%, and 2% catches a
# factor of 2.
puts "building the resistor_array schematic netlist"
test ron-single-switch {the array's switch resistance at tt is within 2% of one switch alone at 25 uA} -body {
    build_netlist resistor_array
    set header [list ".temp 27" ".lib [kit_library cornerRES.lib] res_typ" ".lib [kit_library cornerMOSlv.lib] mos_tt"]
    set deck [bench_deck [file join $root benches resistor_array.spice] \
        [file join $root build netlist resistor_array.spice] resistor_array $header]
    puts "running benches/resistor_array.spice at tt, 27 C"
    set array [read_figure [run_deck $deck resistor_array] ron_ohm]

    puts "running one 5 um array switch alone at tt, 27 C, 25 uA"
    set switch [list "Array switch at its on bias" ".temp 27" \
        ".lib [kit_library cornerMOSlv.lib] mos_tt" \
        "Vsource source 0 0.45" \
        "Vgate gate source 1.05" \
        "Idrain 0 drain 25u" \
        "XM drain gate source 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1" \
        ".control" "op" "let ron_ohm = (v(drain)-v(source))/25u" "print ron_ohm" ".endc" ".end"]
    set alone [read_figure [run_deck [join $switch \n] array_switch] ron_ohm]
    verdict $array $alone 0.02 "ohm from one switch alone"
} -match glob -result {within: *}

cleanupTests
