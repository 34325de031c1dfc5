# Rational fit

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require deltazeros::model

set runs [file join $root build tests fit-[pid]]
file mkdir $runs

# Sample a response on a log grid from 0.1 to 40 GHz
proc sample {response {count 200}} {
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set f [expr {0.1 * pow(400.0, $k / ($count - 1.0))}]
        lassign [{*}$response $f] re im
        lappend samples [list $f $re $im]
    }
    return $samples
}

# Add real poles and a delay in ps to a model response
proc stressed {params poles delay f} {
    set response [dz::eq::equalizer $params $f]
    foreach pole $poles {
        set response [dz::cx::div $response [list 1.0 [expr {$f / $pole}]]]
    }
    dz::cx::mul $response [dz::cx::exp_j [expr {-2.0 * acos(-1) * $f * $delay * 1e-3}]]
}

# Multiply a response by a ripple of the given depth and period in GHz
proc rippled {response depth period f} {
    dz::cx::scale [{*}$response $f] [expr {1.0 + $depth * sin(2.0 * acos(-1) * $f / $period)}]
}

# Zeros at wn, xi and below, one pole pair higher up
proc notch {pairs f} {
    set response {1.0 0.0}
    foreach {wn xi} $pairs {
        set factor [list [expr {1.0 - ($f / $wn) ** 2}] [expr {2.0 * $xi * $f / $wn}]]
        set response [dz::cx::mul $response $factor]
    }
    foreach pole {60 70 80 90 100} {
        set response [dz::cx::div $response [list 1.0 [expr {$f / $pole}]]]
    }
    return $response
}

# The plan's model at tt, set for the reference VCSEL
set plan [dict merge {p1 36 z1 1 p3 54} [dz::eq::inverse 8 0.45 36 48 1]]
set review_case [list stressed $plan {95 110} 0.5]

puts "fit: model responses"

test fit-example {the Fig. 4 example fits to wn/2pi = 12.369 GHz and xi = 0.3638} -body {
    set result [dz::fit::response [sample [list dz::eq::equalizer {p1 25 p2 30 z1 1 z2 3 A 2}]]]
    list [dict get $result status] [within [dict get $result wn] 12.369 1e-3] \
        [within [dict get $result xi] 0.3638 1e-3]
} -result {ok 1 1}

test fit-review-response {the plan's model with poles at 95 and 110 GHz and 0.5 ps fits to 8 GHz and 0.45} -body {
    set result [dz::fit::response [sample $review_case]]
    puts "  fit error of the review response: [format %.3g [expr {100 * [dict get $result error]}]]%"
    list [dict get $result status] [within [dict get $result wn] 8.0 1e-4] \
        [within [dict get $result xi] 0.45 1e-4]
} -result {ok 1 1}

test fit-limit-margin {the review response sits at least 100 times under the acceptance limit of 1%} -body {
    set result [dz::fit::response [sample $review_case]]
    list [dict get $result limit] [expr {[dict get $result error] * 100 < [dict get $result limit]}]
} -result {0.01 1}

test fit-limit-just-past {an error just above the limit is refused and one just under is accepted} -body {
    set error [dict get [dz::fit::response [sample $review_case]] error]
    set above [dz::fit::response [sample $review_case] -limit [expr {$error * 0.999}]]
    set under [dz::fit::response [sample $review_case] -limit [expr {$error * 1.001}]]
    list [dict get $above status] [dict exists $above wn] [dict get $under status]
} -result {above_limit 0 ok}

test fit-ripple-refused {a 3% ripple that no rational function of this order follows is refused} -body {
    set result [dz::fit::response [sample [list rippled $review_case 0.03 5.0]]]
    list [dict get $result status] [dict exists $result wn] [dict get $result reason]
} -match glob -result {above_limit 0 {fit error * is above the acceptance limit of 1%}}

test fit-sign-flipped {the low-pass sign flipped gives real zeros, no wn or xi and no error} -body {
    set flipped [dict replace $plan A [expr {-[dict get $plan A]}]]
    set result [dz::fit::response [sample [list stressed $flipped {95 110} 0.5]]]
    list [dict get $result status] [dict exists $result wn] [dict exists $result xi]
} -result {no_pair 0 0}

puts "fit: choice of the pair"

test fit-pair-under-20 {a pair at 19.8 GHz is taken} -body {
    set result [dz::fit::response [sample [list notch {19.8 0.3}]]]
    list [dict get $result status] [within [dict get $result wn] 19.8 1e-4]
} -result {ok 1}

test fit-pair-over-20 {a pair at 20.2 GHz is not below 20 GHz} -body {
    set result [dz::fit::response [sample [list notch {20.2 0.3}]]]
    list [dict get $result status] [dict get $result reason]
} -match glob -result {no_pair {no complex zero pair below 20.0 GHz*}}

test fit-two-pairs-low-first {two pairs under 20 GHz give no figure, the lower given first} -body {
    set result [dz::fit::response [sample [list notch {6 0.4 15 0.5}]]]
    list [dict get $result status] [dict get $result reason]
} -match glob -result {no_pair {2 complex zero pairs below 20.0 GHz*}}

test fit-two-pairs-high-first {two pairs under 20 GHz give no figure, the higher given first} -body {
    set result [dz::fit::response [sample [list notch {15 0.5 6 0.4}]]]
    list [dict get $result status] [dict get $result reason]
} -match glob -result {no_pair {2 complex zero pairs below 20.0 GHz*}}

puts "fit: second simulation"

test fit-ngspice-notch {an RLC notch simulated by ngspice fits to its hand values} -body {
    set deck [file join $root tests cases fit_rlc.spice]
    puts "  simulating [file tail $deck]"
    set handle [open $deck]
    run_ngspice [read $handle] $runs
    close $handle
    set result [dz::fit::response_file [file join $runs fit_rlc.dat]]

    # Work wn and xi out from R = 179, L = 3.96 nH, C = 100 fF
    set wn [expr {1.0 / (2 * acos(-1) * sqrt(3.96e-9 * 100e-15)) * 1e-9}]
    set xi [expr {179 / 2.0 * sqrt(100e-15 / 3.96e-9)}]
    puts "  hand: wn/2pi = [format %.4f $wn] GHz, xi = [format %.4f $xi];\
        fit: [format %.4f [dict get $result wn]] GHz, [format %.4f [dict get $result xi]]"
    list [dict get $result status] [within [dict get $result wn] $wn 2e-3] \
        [within [dict get $result xi] $xi 2e-3]
} -result {ok 1 1}

puts "fit: broken input"

test fit-missing-file {a missing file fails with a message} -body {
    dz::fit::response_file [file join $runs absent.dat]
} -returnCodes error -match glob -result {*absent.dat does not exist}

test fit-empty-file {an empty file fails with a message} -body {
    dz::fit::response_file [write_file [file join $runs empty.dat] ""]
} -returnCodes error -match glob -result {*empty.dat holds no samples}

test fit-garbled-number {a field that is no number fails with its line} -body {
    dz::fit::response_file [write_file [file join $runs garbled.dat] " 1.0e8 0.5 0.1\n 2.0e8 0.5 nan(0)\n"]
} -returnCodes error -match glob -result {*garbled.dat line 2 holds 'nan(0)', which is not a number}

test fit-wrong-columns {a line of two vectors fails with its line} -body {
    dz::fit::response_file [write_file [file join $runs two.dat] " 1.0e8 0.5 0.1 1.0e8 1 0\n"]
} -returnCodes error -match glob -result {*two.dat line 1 has 6 fields where 3*}

test fit-frequency-order {a frequency that does not rise fails} -body {
    dz::fit::response_file [write_file [file join $runs order.dat] " 2.0e8 0.5 0.1\n 1.0e8 0.5 0.1\n"]
} -returnCodes error -match glob -result {*order.dat line 2 has frequency 1.0e8 Hz, not above the line before}

test fit-too-few-samples {fewer samples in the band than unknowns fails} -body {
    dz::fit::response [lrange [sample $review_case] 0 8]
} -returnCodes error -match glob -result {*9 samples between 0.1 and 40.0 GHz, at least 10 are needed}

test fit-unknown-option {an unknown option fails} -body {
    dz::fit::response [sample $review_case] -order 3
} -returnCodes error -result {response: unknown option '-order'}

test fit-roots {the root finder returns 1, 2, 3 and 4 for (x-1)(x-2)(x-3)(x-4)} -body {
    lsort -real [lmap root [dz::cx::roots {24 -50 35 -10 1}] {format %.9f [lindex $root 0]}]
} -result {1.000000000 2.000000000 3.000000000 4.000000000}

file delete -force $runs
cleanupTests
