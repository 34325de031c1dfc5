# Wiring balance of the HBT pair (benches/hbt_balance.tcl)

source [file join [file dirname [file normalize [info script]]] common.tcl]

set script [file join $root benches hbt_balance.tcl]
set cases [file join $root tests cases]
set runs [file join $root build tests hbt_balance.[pid]]
file delete -force $runs
file mkdir $runs

# The row's bound, read from the sign-off configuration rather than written here twice
proc row_bound {name} {
    set handle [open [file join $::root signoff equalizer.toml]]
    set text [read $handle]
    close $handle
    foreach block [split [string map {"\[\[" \x01} $text] \x01] {
        if {[regexp "\nname = \"$name\"\n" $block] && [regexp {\nmax = ([0-9.]+)\n} $block -> bound]} {
            return $bound
        }
    }
    error "signoff/equalizer.toml has no row $name with a max"
}
set bound [row_bound hbt_wiring_balance]

# Run the script on a netlist and return its exit code and output
proc run_balance {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# Write a pair's netlist with each net's capacitance to VSS in fF
proc pair_netlist {name c1 b1 e1 c2 b2 e2} {
    set lines [list ".subckt hbt_pair C1 B1 E1 C2 B2 E2 VSS"]
    set index 0
    foreach net {C1 B1 E1 C2 B2 E2} value [list $c1 $b1 $e1 $c2 $b2 $e2] {
        lappend lines "Cw$index $net VSS ${value}f"
        incr index
    }
    lappend lines .ends
    write_file [file join $::runs $name.spice] [join $lines \n]\n
}

# Bound
test bound-read {the row's bound is 10%} -body {
    set bound
} -result 10.0

# Hand-worked case
# C1: 2.0 (C1-VSS) + 0.5 (C1__1-VSS, a piece of C1) + 1.0 (C1-C2) = 3.5 fF
# C2: 1.0 (C1-C2) + 2.2 (on a continuation line) = 3.2 fF, so C differs by 0.3/3.2 = 9.375%
# B1: 3.0 + 0.25 (B1-E1) = 3.25 fF; B2: 3.3 + 0.25 (B2-E2__3) = 3.55 fF, 0.3/3.25 = 9.2308%
# E1: 0.25 + 4.0 + 0.2 (E1-E2) = 4.45 fF; E2: 0.25 + 3.6 + 0.2 = 4.05 fF, and E2-E2__3
# joins two pieces of E2, so it is left out: 0.4/4.05 = 9.8765%, the largest
test hand-case {the totals of the hand-worked case} -body {
    lassign [run_balance [file join $cases hbt_balance_hand.spice]] code output
    list $code [lmap name {cc_a_ff cc_b_ff c_diff_pct cb_a_ff cb_b_ff b_diff_pct ce_a_ff ce_b_ff e_diff_pct imbalance_pct} {
        format %.4f [read_figure $output $name]
    }]
} -result {0 {3.5000 3.2000 9.3750 3.2500 3.5500 9.2308 4.4500 4.0500 9.8765 9.8765}}

test hand-case-within-bound {the hand-worked case lies just inside the bound} -body {
    lassign [run_balance [file join $cases hbt_balance_hand.spice]] code output
    expr {[read_figure $output imbalance_pct] <= $bound}
} -result 1

# Balanced and just past the bound
test balanced-passes {equal A and B nets give 0%} -body {
    lassign [run_balance [pair_netlist balanced 3 4 5 3 4 5]] code output
    list $code [read_figure $output imbalance_pct]
} -result {0 0.0}

test just-inside-bound {A 9.9% over B stays within the bound} -body {
    lassign [run_balance [pair_netlist inside 10.99 4 5 10 4 5]] code output
    list $code [expr {[read_figure $output imbalance_pct] <= $bound}]
} -result {0 1}

test past-bound-a-larger {A 10.1% over B is past the bound} -body {
    lassign [run_balance [pair_netlist a_larger 11.01 4 5 10 4 5]] code output
    list $code [format %.2f [read_figure $output imbalance_pct]] [expr {[read_figure $output imbalance_pct] > $bound}]
} -result {0 10.10 1}

test past-bound-b-larger {B 10.1% over A is past the bound} -body {
    lassign [run_balance [pair_netlist b_larger 10 4 5 11.01 4 5]] code output
    list $code [format %.2f [read_figure $output imbalance_pct]] [expr {[read_figure $output imbalance_pct] > $bound}]
} -result {0 10.10 1}

# The worst of the three terminals, whichever it is
test worst-is-collector {a 20% collector difference wins over a 5% emitter one} -body {
    lassign [run_balance [pair_netlist worst_c 12 4 5.25 10 4 5]] code output
    format %.2f [read_figure $output imbalance_pct]
} -result 20.00

test worst-is-emitter {a 20% emitter difference wins over a 5% collector one} -body {
    lassign [run_balance [pair_netlist worst_e 10.5 4 5 10 4 6]] code output
    format %.2f [read_figure $output imbalance_pct]
} -result 20.00

test worst-is-base {a 15% base difference wins over two smaller ones} -body {
    lassign [run_balance [pair_netlist worst_b 10 4.6 5 10.1 4 5.1]] code output
    format %.2f [read_figure $output imbalance_pct]
} -result 15.00

# Inputs that cannot be read
test missing-netlist {a netlist that is not there fails} -body {
    run_balance [file join $runs absent.spice]
} -match glob -result {1 {hbt_balance: cannot read the netlist */absent.spice}}

test no-netlist-named {no argument and no SIGNOFF_NETLIST fails} -body {
    set saved [array get env SIGNOFF_NETLIST]
    unset -nocomplain env(SIGNOFF_NETLIST)
    set result [run_balance]
    array set env $saved
    set result
} -result {1 {hbt_balance: no netlist: name one, or set SIGNOFF_NETLIST}}

test netlist-from-environment {SIGNOFF_NETLIST names the netlist when no argument does} -body {
    set env(SIGNOFF_NETLIST) [pair_netlist from_env 3 4 5 3 4 5]
    set result [lindex [run_balance] 0]
    unset env(SIGNOFF_NETLIST)
    set result
} -result 0

test absent-net {a B net with no capacitor fails} -body {
    set path [write_file [file join $runs absent_net.spice] \
        ".subckt hbt_pair C1 B1 E1 C2 B2 E2 VSS\nCw0 C1 VSS 1f\nCw1 B1 VSS 1f\nCw2 E1 VSS 1f\nCw3 C2 VSS 1f\nCw4 E2 VSS 1f\n.ends\n"]
    run_balance $path
} -result {1 {hbt_balance: net B2 of hbt_pair has no wiring capacitor in the netlist}}

test schematic-netlist {a netlist without capacitors, as the schematic's, fails} -body {
    set path [write_file [file join $runs schematic.spice] \
        ".subckt hbt_pair C1 B1 E1 C2 B2 E2 VSS\nXQ1 C1 B1 E1 VSS npn13G2 Nx=2\n.ends\n"]
    run_balance $path
} -result {1 {hbt_balance: net C1 of hbt_pair has no wiring capacitor in the netlist}}

test garbled-value {a capacitor whose value is not a number fails} -body {
    set path [write_file [file join $runs garbled.spice] \
        ".subckt hbt_pair C1 B1 E1 C2 B2 E2 VSS\nCw0 C1 VSS 2.1x5f\n.ends\n"]
    run_balance $path
} -result {1 {hbt_balance: capacitor line 'Cw0 C1 VSS 2.1x5f' has '2.1x5f', which is not a capacitance}}

test capacitor-without-value {a capacitor line with no value fails} -body {
    set path [write_file [file join $runs no_value.spice] \
        ".subckt hbt_pair C1 B1 E1 C2 B2 E2 VSS\nCw0 C1 VSS\n.ends\n"]
    run_balance $path
} -result {1 {hbt_balance: capacitor line 'Cw0 C1 VSS' has no value}}

test negative-value {a negative capacitance fails} -body {
    set path [write_file [file join $runs negative.spice] \
        ".subckt hbt_pair C1 B1 E1 C2 B2 E2 VSS\nCw0 C1 VSS -1f\n.ends\n"]
    lindex [run_balance $path] 0
} -result 1

test no-subcircuit {a netlist without the cell fails} -body {
    set path [write_file [file join $runs other.spice] ".subckt other A B\nCw0 A B 1f\n.ends\n"]
    run_balance $path
} -result {1 {hbt_balance: the netlist has no subcircuit hbt_pair}}

test unclosed-subcircuit {a cell without .ends fails} -body {
    set path [write_file [file join $runs unclosed.spice] ".subckt hbt_pair C1 B1 E1 C2 B2 E2 VSS\nCw0 C1 VSS 1f\n"]
    run_balance $path
} -result {1 {hbt_balance: the subcircuit hbt_pair has no .ends}}

test too-few-ports {a cell with fewer than six ports fails} -body {
    set path [write_file [file join $runs few_ports.spice] ".subckt hbt_pair C1 B1 VSS\nCw0 C1 VSS 1f\n.ends\n"]
    run_balance $path
} -result {1 {hbt_balance: hbt_pair has 3 ports, where C, B and E of A and of B come first}}

test leading-continuation {a netlist that opens with a continuation line fails} -body {
    set path [write_file [file join $runs leading.spice] "+ 1f\n.subckt hbt_pair C1 B1 E1 C2 B2 E2 VSS\n.ends\n"]
    run_balance $path
} -result {1 {hbt_balance: the netlist begins with a continuation line}}

# Values
test values-with-suffixes {SPICE scale suffixes and a trailing unit read as in ngspice} -body {
    source $script
    lmap text {4.2f 4.2fF 4.2e-15 0.0042p 4200a 1meg 3 4.2F} {format %.4g [balance::value $text]}
} -result {4.2e-15 4.2e-15 4.2e-15 4.2e-15 4.2e-15 1e+06 3 4.2e-15}

test values-refused {text that is no number gives no value} -body {
    source $script
    lmap text {f 1..2 abc 4.2-3} {balance::value $text}
} -result {{} {} {} {}}

cleanupTests
