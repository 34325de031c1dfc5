# MiM bank capacitance

source [file join [file dirname [file normalize [info script]]] common.tcl]

set bench [file join $root benches mim_bank.spice]
set post [file join $root benches mim_bank_post.tcl]
set netlist [file join $root build netlist mim_bank.spice]
set runs [file join $root build tests mim_bank]
set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
set osdi [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi]

# Work out a unit's capacitance in fF from the kit's cmim_core card:
# 1.5 fF/um^2 of area and 40e-18 F/m of perimeter, which is 0.04 fF/um
proc hand_unit_ff {w l} {
    expr {1.5 * $w * $l + 0.04 * 2 * ($w + $l)}
}

# Put the kit's MOS and capacitor models and the cell under the bench's title line
proc plain_deck {bench_file netlist_file temp vdd} {
    bench_deck $bench_file $netlist_file mim_bank [list \
        ".control" "pre_osdi [file join $::osdi psp103.osdi]" "pre_osdi [file join $::osdi psp103_nqs.osdi]" ".endc" \
        ".temp $temp" ".param vdd=$vdd" \
        ".lib [file join $::models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $::models cornerCAP.lib] cap_typ"]
}

# Run the post script on a folder and return its exit code and output
proc run_post {folder} {
    set code [catch {exec tclsh $::post $folder 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# Write a run log with the given codes, capacitances and quality factors
proc write_log {name rows} {
    set lines {}
    foreach {code capacitance quality} $rows {
        lappend lines "code $code: c_ff $capacitance q $quality"
    }
    set folder [file join $::runs cases $name]
    write_file [file join $folder run.log] "Circuit: MiM bank\n[join $lines \n]\n"
    return $folder
}

file delete -force $runs
file mkdir $runs

# Hand value
test hand-unit-value {a 2 um by 2 um unit is 6.32 fF by the kit's card} -body {
    format %.2f [hand_unit_ff 2.0 2.0]
} -result 6.32

# Post script on written logs
test post-figures {steps, range and Q come from four codes} -body {
    lindex [run_post [write_log good {0 10.0 200 1 12.5 40 2 14.0 20 3 17.0 8.5}]] 1
} -result {read 4 codes from */good/run.log
c_code0_ff = 10.0000
c_code1_ff = 12.5000
c_code2_ff = 14.0000
c_code3_ff = 17.0000
c_min_ff = 10.0000
c_max_ff = 17.0000
lsb_ff = 2.3333
step_min_ff = 1.5000
step_max_ff = 3.0000
q_max_code = 8.500} -match glob

test post-steps-falling {the largest step first and the least last are both found} -body {
    set output [lindex [run_post [write_log shrinking {0 10.0 200 1 13.0 40 2 14.5 20 3 15.0 8.5}]] 1]
    list [read_figure $output step_max_ff] [read_figure $output step_min_ff]
} -result {3.0 0.5}

test post-codes-in-any-order {codes written out of order are sorted} -body {
    set output [lindex [run_post [write_log shuffled {1 12.5 40 0 10.0 200}]] 1]
    list [read_figure $output step_min_ff] [read_figure $output c_min_ff]
} -result {2.5 10.0}

test post-not-monotonic {a falling step prints as a negative least step, exit 0} -body {
    set result [run_post [write_log falling {0 10.0 200 1 9.0 40}]]
    list [lindex $result 0] [read_figure [lindex $result 1] step_min_ff]
} -result {0 -1.0}

test post-q-nan {a Q that is no number is left out with its reason, exit 0} -body {
    set result [run_post [write_log lossless {0 10.0 200 1 12.0 nan}]]
    list [lindex $result 0] [string match {*q_max_code has no value*} [lindex $result 1]] \
        [string match {*q_max_code = *} [lindex $result 1]]
} -result {0 1 0}

test post-q-garbled {a Q that does not parse stops the script} -body {
    run_post [write_log garbled_q {0 10.0 200 1 12.0 5.2e+0l}]
} -match glob -result {1 {*the Q of code 1 is '5.2e+0l', which is not a number}}

test post-q-garbled-lower-code {a garbled Q below the largest code stops the script too} -body {
    run_post [write_log garbled_low_q {0 10.0 2o0 1 12.0 40}]
} -match glob -result {1 {*the Q of code 0 is '2o0', which is not a number}}

test post-q-infinite {an infinite Q stops the script} -body {
    run_post [write_log infinite_q {0 10.0 200 1 12.0 inf}]
} -match glob -result {1 {*the Q of code 1 is 'inf', which is not a number}}

test post-q-negative {a negative Q stops the script and says why} -body {
    run_post [write_log negative_q {0 10.0 200 1 12.0 -4.6}]
} -match glob -result {1 {*the Q of code 1 is -4.6: the admittance has a negative real part, which a passive bank cannot have}}

test post-q-nan-sign {a nan with a sign is left out like nan} -body {
    set result [run_post [write_log signed_nan {0 10.0 200 1 12.0 -nan}]]
    list [lindex $result 0] [string match {*q_max_code has no value*} [lindex $result 1]]
} -result {0 1}

test post-missing-code {three codes, no power of two, stop the script} -body {
    run_post [write_log gap {0 10.0 200 1 12.0 40 2 15.0 9}]
} -match glob -result {1 {*holds 3 codes, where a power of two from 2 up is expected}}

test post-missing-middle {four codes without code 2 stop the script} -body {
    run_post [write_log hole {0 10.0 200 1 12.0 40 3 15.0 9 5 17.0 8}]
} -match glob -result {1 {*code 2 is missing*}}

test post-repeated-code {a code printed twice stops the script} -body {
    run_post [write_log twice {0 10.0 200 1 12.0 40 1 12.0 40 2 14.0 9}]
} -match glob -result {1 {*code 1 appears twice*}}

test post-garbled-capacitance {a capacitance that is no number stops the script} -body {
    run_post [write_log garbled {0 10.0 200 1 1.2e+0l 40}]
} -match glob -result {1 {*capacitance of code 1 is '1.2e+0l', which is not a number}}

test post-one-code {a log with one code stops the script} -body {
    run_post [write_log single {0 10.0 200}]
} -match glob -result {1 {*holds 1 codes*}}

test post-empty-log {a log without codes stops the script} -body {
    set folder [file join $runs cases empty]
    write_file [file join $folder run.log] ""
    run_post $folder
} -match glob -result {1 {*holds 0 codes*}}

test post-no-log {a folder without run.log stops the script} -body {
    file mkdir [file join $runs cases none]
    run_post [file join $runs cases none]
} -match glob -result {1 {*cannot read*run.log}}

# Deck input
test deck-missing-netlist {a missing netlist stops} -body {
    plain_deck $bench [file join $runs absent mim_bank.spice] 27 1.5
} -returnCodes error -match glob -result {cannot read */absent/mim_bank.spice}

test deck-netlist-without-cell {a netlist without .subckt mim_bank stops} -body {
    set path [write_file [file join $runs no_cell mim_bank.spice] ".subckt other A B\n.ends\n"]
    plain_deck $bench $path 27 1.5
} -returnCodes error -match glob -result {*has no .subckt mim_bank}

# Run the bench once at tt and keep what the post script printed
proc tt_figures {} {
    global bench netlist runs tt_output
    if {![info exists tt_output]} {
        build_netlist mim_bank
        puts "running benches/mim_bank.spice at tt, 27 C"
        set folder [file join $runs tt]
        run_ngspice [plain_deck $bench $netlist 27 1.5] $folder
        lassign [run_post $folder] code output
        if {$code} {
            error "the post script failed: $output"
        }
        set tt_output $output
    }
    return $tt_output
}

# The largest code against the hand value. With every switch on, the bank is
# 15 units in series with the switches, so the bench reads the units' sum
# reduced by 1/(1 + 1/Q^2), about 3.5% at the Q of 5.3. 10% catches a factor of 2,
# and a lost bit above bit 0 (13% or more).
test c-max-hand-value {code 15 at tt is within 10% of 15 units by the kit's card} -body {
    set c_max [read_figure [tt_figures] c_max_ff]
    verdict $c_max [expr {15 * [hand_unit_ff 2.0 2.0]}] 0.10 "fF from the hand formula"
} -match glob -result {within: *}

# Q of code 15 against one switch and one unit. Every bit has 4 um of switch
# per unit, so each bit's RC is that of one unit with one 4 um switch, and Q of
# the whole bank is 1/(2 pi f R C) at 30 GHz. The hand value leaves out the
# switch's junction and overlap capacitance, which shunts its channel and
# raises the bench's Q by about 4%, and the 55 mohm in series with each unit.
# 10% catches a factor of 2 either way.
test q-max-hand-value {Q of code 15 at tt is within 10% of 1/(2 pi f R C) from one switch and one unit} -body {
    set quality [read_figure [tt_figures] q_max_code]

    puts "running one 4 um bank switch alone at tt, 27 C, gate 1.2 V"
    set switch [list "Bank switch at its on bias" \
        ".control" "pre_osdi [file join $osdi psp103.osdi]" "pre_osdi [file join $osdi psp103_nqs.osdi]" ".endc" \
        ".temp 27" ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        "Vgate gate 0 1.2" \
        "Vdrain drain 0 dc 0 ac 1" \
        "XM drain gate 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1" \
        ".control" "ac lin 1 1meg 1meg" "let ron_ohm = 1/real(-vdrain#branch)" "print ron_ohm" ".endc" ".end"]
    set resistance [read_figure [run_ngspice [join $switch \n] [file join $runs switch_tt]] ron_ohm]
    set unit [hand_unit_ff 2.0 2.0]
    set hand [expr {1.0 / (2 * acos(-1) * 30e9 * $resistance * $unit * 1e-15)}]
    verdict $quality $hand 0.10 [format "from %.1f ohm and %.2f fF" $resistance $unit]
} -match glob -result {within: *}

cleanupTests
