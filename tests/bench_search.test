# Trim, pole fit, box edges and deck of the equalizer benches

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require deltazeros::model
package require deltazeros::figures
package require deltazeros::session

set runs [file join $root build tests bench_search]
file delete -force $runs
file mkdir $runs

# Sample (a0 + a1 jf)/(1 + jf/p) from 0.1 to 60 GHz, 40 points a decade
proc first_order {a0 a1 pole} {
    set samples {}
    for {set i 0} {$i <= 108} {incr i} {
        set f [expr {0.1 * 10.0 ** ($i / 40.0)}]
        set value [dz::cx::div [list $a0 [expr {$a1 * $f}]] [list 1.0 [expr {$f / $pole}]]]
        lappend samples [list $f {*}$value]
    }
    return $samples
}

# Pole fit
test pole-single {a single pole of 40 GHz is found} -body {
    verdict [dz::figures::real_pole [first_order 0.3 0.0 40.0]] 40.0 1e-6 pole
} -match glob -result {within: *}

test pole-with-zero {a pole of 36 GHz behind a zero at 1 GHz is found} -body {
    verdict [dz::figures::real_pole [first_order 0.01 0.01 36.0]] 36.0 1e-6 pole
} -match glob -result {within: *}

test pole-zero {the zero of a first-order response lies at a0/a1, 1 GHz here} -body {
    set fit [dz::figures::first_order [first_order 0.01 0.01 36.0]]
    list [verdict [dict get $fit zero] 1.0 1e-6 "GHz, zero"] [verdict [dict get $fit pole] 36.0 1e-6 "GHz, pole"]
} -match glob -result {{within: *} {within: *}}

test pole-no-zero {a response without a zero gives an infinite zero} -body {
    dict get [dz::figures::first_order [first_order 0.3 0.0 40.0]] zero
} -result Inf

test pole-far-zero {a zero far above the band, at 1000 GHz, is still found} -body {
    verdict [dict get [dz::figures::first_order [first_order 0.3 0.0003 40.0]] zero] 1000.0 1e-4 "GHz, zero"
} -match glob -result {within: *}

# A zero beyond a billion times the band's top (40 GHz) is rounding, not a zero
test pole-zero-threshold-inside {a zero 1% inside the threshold of 4e10 GHz is kept} -body {
    set zero [expr {0.99 * 4e10}]
    set fit [dz::figures::first_order [first_order 0.3 [expr {0.3 / $zero}] 40.0]]
    verdict [dict get $fit zero] $zero 1e-3 "GHz, zero"
} -match glob -result {within: *}

test pole-zero-threshold-past {a zero 1% past the threshold of 4e10 GHz is taken as none} -body {
    set zero [expr {1.01 * 4e10}]
    dict get [dz::figures::first_order [first_order 0.3 [expr {0.3 / $zero}] 40.0]] zero
} -result Inf

# Samples of one pole at 30 GHz inside 2 to 40 GHz, and of a 10 GHz pole at
# twice the gain just outside it
proc banded {f} {
    set pole [expr {$f >= 2.0 && $f <= 40.0 ? 30.0 : 10.0}]
    set gain [expr {$f >= 2.0 && $f <= 40.0 ? 1.0 : 2.0}]
    list $f {*}[dz::cx::div [list $gain 0.0] [list 1.0 [expr {$f / $pole}]]]
}

test pole-band-default {the pole fit takes 2 to 40 GHz by default, so samples at 1.99 and 40.2 GHz leave it at 30 GHz} -body {
    set samples [lmap f {0.1 1.0 1.99 2.0 5.0 10.0 20.0 30.0 40.0 40.2 50.0 60.0} {banded $f}]
    verdict [dz::figures::real_pole $samples] 30.0 1e-9 "GHz, pole"
} -match glob -result {within: *}

test pole-band-edge {a sample just outside the band is left out} -body {
    set samples [first_order 0.3 0.0 40.0]
    lappend samples {40.0001 100.0 0.0}
    set samples [lsort -real -index 0 $samples]
    verdict [dz::figures::real_pole $samples {2.0 40.0}] 40.0 1e-6 pole
} -match glob -result {within: *}

test pole-none {a response without a pole in the left half plane stops} -body {
    dz::figures::real_pole [first_order 0.3 0.05 -40.0]
} -returnCodes error -match glob -result {real_pole: the fit finds no pole in the left half plane*}

test pole-garbled {a garbled sample stops} -body {
    dz::figures::real_pole {{2.0 0.3 0.0} {3.0 0.3x 0.0} {4.0 0.3 0.0}}
} -returnCodes error -result {real_pole: sample '3.0 0.3x 0.0' holds '0.3x', which is not a number}

test pole-short {fewer than three samples in the band stop} -body {
    dz::figures::real_pole {{0.1 1 0} {2.0 0.3 0.0} {3.0 0.3 0.0} {50.0 0.1 0.0}}
} -returnCodes error -result {real_pole: 2 samples between 2.0 and 40.0 GHz, at least 3 are needed}

test pole-missing-field {a sample without its imaginary part stops} -body {
    dz::figures::real_pole {{2.0 0.3} {3.0 0.3 0.0} {4.0 0.3 0.0}}
} -returnCodes error -result {real_pole: sample '2.0 0.3' is not {f_ghz re im}}

# Trim choice on a bank whose pole falls by 2 GHz a code, 60 GHz at code 0
proc bank_pole {code} {
    expr {60.0 - 2.0 * $code}
}

proc quiet {text} {}

test trim-nearer-below {the code 0.8 GHz from the target wins over the one 1.2 GHz away} -body {
    dict get [dz::figures::trim_code bank_pole 41.2 0 15 quiet] code
} -result 9

test trim-nearer-above {with the distances the other way round the next code wins} -body {
    dict get [dz::figures::trim_code bank_pole 40.8 0 15 quiet] code
} -result 10

test trim-tie {a target midway between two codes takes the lower code} -body {
    dict get [dz::figures::trim_code bank_pole 41.0 0 15 quiet] code
} -result 9

test trim-above-range {a target just above the pole of code 0 takes code 0} -body {
    dict get [dz::figures::trim_code bank_pole 60.01 0 15 quiet] code
} -result 0

test trim-below-range {a target just below the pole of code 15 takes code 15} -body {
    dict get [dz::figures::trim_code bank_pole 29.99 0 15 quiet] code
} -result 15

test trim-run-count {the search measures at most six codes} -body {
    set counts {}
    foreach target {59.5 50.3 41.2 33.1 30.5} {
        lappend counts [expr {[dict get [dz::figures::trim_code bank_pole $target 0 15 quiet] runs] <= 6}]
    }
    set counts
} -result {1 1 1 1 1}

test trim-garbled-pole {a pole that is not a number stops} -body {
    dz::figures::trim_code {apply {{code} {return 4O.0}}} 41.0 0 15 quiet
} -returnCodes error -result {trim_code: the pole at code 0 is '4O.0', which is not a positive number}

test trim-negative-pole {a negative pole stops} -body {
    dz::figures::trim_code {apply {{code} {expr {-40.0}}}} 41.0 0 15 quiet
} -returnCodes error -result {trim_code: the pole at code 0 is '-40.0', which is not a positive number}

test trim-garbled-target {a target that is not a number stops} -body {
    dz::figures::trim_code bank_pole 41GHz 0 15 quiet
} -returnCodes error -result {trim_code: the target '41GHz' is not a positive number}

test trim-empty-range {a range of one code stops} -body {
    dz::figures::trim_code bank_pole 41.0 15 15 quiet
} -returnCodes error -result {trim_code: the lowest code 15 is not below the highest 15}

# Box edges: code 1 runs from (5 GHz, 0.9) to (7 GHz, 0.5), code 2 from (5, 0.4) to (7, 0.2)
set box_points {
    {z_code 1 itune_ua 0 wn 5.0 xi 0.9}
    {z_code 1 itune_ua 10 wn 7.0 xi 0.5}
    {z_code 2 itune_ua 0 wn 5.0 xi 0.4}
    {z_code 2 itune_ua 10 wn 7.0 xi 0.2}
}

proc box_values {figures} {
    lmap name {box_xi_low_6ghz box_xi_high_6ghz} {format %.4f [dict get $figures $name value]}
}

test box-six {the xi range along 6 GHz is interpolated on each code} -body {
    box_values [dz::figures::box_figures $box_points]
} -result {0.3000 0.7000}

test box-six-reversed {the same range with the points in the other order} -body {
    box_values [dz::figures::box_figures [lreverse $box_points]]
} -result {0.3000 0.7000}

test box-ten-missing {no 10 GHz contour gives a reason, not a value} -body {
    set figures [dz::figures::box_figures $box_points]
    list [dict exists $figures box_xi_low_10ghz value] [dict get $figures box_xi_high_10ghz reason]
} -result {0 {no 10 GHz wn contour on any Z code}}

# Deck of a run: the bench's lines under signoff's header and netlist
set netlist_file [write_file [file join $runs cells.spice] [join {
    "* cells"
    ".subckt equalizer VDD VSS INP INN OUTP OUTN IBIAS ITUNE Z0 Z1 Z2 Z3 Z4 P0 P1 P2 P3"
    "R1 INP OUTP 1k"
    ".ends"
} \n]]
set header_file [write_file [file join $runs header.spice] "* tt\n.param vdd=1.5\n"]

proc bench_text {lines} {
    join $lines \n
}

test deck-drops-copies {the bench's own copy of the cell and its control block are left out} -body {
    set bench [write_file [file join $runs bench.spice] [bench_text {
        "** sch_path: tuning.sch"
        "Vdd VDD 0 {vdd}"
        "Xdut VDD 0 INP INN OUTP OUTN IBIAS ITUNE Z0 Z1 Z2 Z3 Z4 P0 P1 P2 P3 equalizer"
        ".subckt equalizer VDD VSS INP INN OUTP OUTN IBIAS ITUNE Z0 Z1 Z2 Z3 Z4 P0 P1 P2 P3"
        "R9 INP OUTP 9k"
        ".ends"
        ".subckt keeper a b"
        "R2 a b 2k"
        ".ends"
        ".control"
        "op"
        ".endc"
        ".end"
    }]]
    set deck [dz::session::deck $bench $header_file $netlist_file]
    list [llength [regexp -all -inline {R9} $deck]] [llength [regexp -all -inline {R2 a b} $deck]] \
        [regexp {\.control} $deck] [lindex [split $deck \n] end] [lindex [split $deck \n] 0]
} -result {0 1 0 .end {** sch_path: tuning.sch}}

test deck-no-dut {a bench without the instance xdut stops} -body {
    set bench [write_file [file join $runs no_dut.spice] [bench_text {
        "* bench"
        "Xother VDD 0 INP INN OUTP OUTN IBIAS ITUNE Z0 Z1 Z2 Z3 Z4 P0 P1 P2 P3 equalizer"
    }]]
    dz::session::deck $bench $header_file $netlist_file
} -returnCodes error -match glob -result {*no_dut.spice has no instance xdut}

test deck-no-title {a bench that begins with a dot line stops} -body {
    set bench [write_file [file join $runs no_title.spice] [bench_text {
        ".param vdd=1.5"
        "Xdut VDD 0 INP INN OUTP OUTN IBIAS ITUNE Z0 Z1 Z2 Z3 Z4 P0 P1 P2 P3 equalizer"
    }]]
    dz::session::deck $bench $header_file $netlist_file
} -returnCodes error -match glob -result {*no_title.spice does not begin with a title line}

test deck-netlist-without-cell {a netlist without the equalizer stops} -body {
    set other [write_file [file join $runs other.spice] "* cells\n.subckt mirror a b\n.ends\n"]
    dz::session::deck [file join $runs bench.spice] $header_file $other
} -returnCodes error -match glob -result {*other.spice has no .subckt equalizer}

test deck-missing-netlist {a missing netlist stops} -body {
    dz::session::deck [file join $runs bench.spice] $header_file [file join $runs absent.spice]
} -returnCodes error -match glob -result {cannot read *absent.spice}

test deck-code-range {a Z code outside five bits stops before ngspice is asked} -body {
    dz::session::set_code z 5 32
} -returnCodes error -result {set_code: z code '32' is outside 0 to 31}

cleanupTests
