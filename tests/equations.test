# Equalizer equations

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require deltazeros::model

set example {p1 25 p2 30 z1 1 z2 3 A 2}

# Work out the -3 dB point of two real poles from (1 + u/a^2)(1 + u/b^2) = 2
proc two_pole_bandwidth {a b} {
    set quadratic [expr {1.0 / ($a * $a * $b * $b)}]
    set linear [expr {1.0 / ($a * $a) + 1.0 / ($b * $b)}]
    set u [expr {(-$linear + sqrt($linear * $linear + 4.0 * $quadratic)) / (2.0 * $quadratic)}]
    expr {sqrt($u)}
}

proc two_poles {a b f} {
    dz::cx::div {1.0 0.0} [dz::cx::mul [list 1.0 [expr {$f / $a}]] [list 1.0 [expr {$f / $b}]]]
}

# Bisect the -3 dB point of a product of real poles, from its magnitude alone
proc real_pole_bandwidth {poles} {
    set low 0.1
    set high 1000.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set product 1.0
        foreach pole $poles {
            set product [expr {$product * (1.0 + ($middle / $pole) ** 2)}]
        }
        set reference 1.0
        foreach pole $poles {
            set reference [expr {$reference * (1.0 + (0.1 / $pole) ** 2)}]
        }
        if {$product / $reference > 2.0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $low
}

puts "equations: Fig. 4 example and inverse"

test eq-example-wn {Fig. 4 gives wn/2pi = sqrt(153) = 12.369 GHz} -body {
    within [dict get [dz::eq::natural 25 30 1 3 2] wn] 12.369 1e-4
} -result 1

test eq-example-xi {Fig. 4 gives xi = 9/(2 * 12.369) = 0.3638} -body {
    within [dict get [dz::eq::natural 25 30 1 3 2] xi] 0.3638 1e-3
} -result 1

test eq-inverse-example {the inverse of the Fig. 4 zeros gives back z2 = 3 GHz and A = 2} -body {
    set zeros [dz::eq::natural 25 30 1 3 2]
    set result [dz::eq::inverse [dict get $zeros wn] [dict get $zeros xi] 25 30 1]
    list [within [dict get $result z2] 3.0 1e-9] [within [dict get $result A] 2.0 1e-9]
} -result {1 1}

test eq-inverse-hand {wn 8 GHz, xi 0.45, p1 36, p2 48, z1 1 needs z2 = (48*6.2-64)/47 and A = (64/z2-1)/36} -body {
    set result [dz::eq::inverse 8 0.45 36 48 1]
    set z2 [expr {(48 * 6.2 - 64) / 47.0}]
    list [within [dict get $result z2] $z2 1e-9] \
        [within [dict get $result A] [expr {(64 / $z2 - 1) / 36.0}] 1e-9] \
        [format %.4f $z2]
} -result {1 1 4.9702}

test eq-inverse-tracking {with p2 = z2 + offset the zeros land on the target} -body {
    set result [dz::eq::inverse_tracking 8 0.7 36 43.03 1]
    dict with result {}
    set zeros [dz::eq::natural 36 $p2 1 $z2 $A]
    list [within $p2 [expr {$z2 + 43.03}] 1e-12] \
        [within [dict get $zeros wn] 8.0 1e-9] [within [dict get $zeros xi] 0.7 1e-9]
} -result {1 1 1}

test eq-inverse-tracking-far-offset {a large offset gives the fixed-p2 answer} -body {
    set tracking [dz::eq::inverse_tracking 8 0.45 36 1e9 1]
    set fixed [dz::eq::inverse 8 0.45 36 1e9 1]
    within [dict get $tracking z2] [dict get $fixed z2] 1e-6
} -result 1

puts "equations: responses"

test eq-paths-match-equation-2 {the two paths summed equal equation 2 at every frequency} -body {
    set worst 0.0
    foreach f {0.1 1 3 8 12.4 25 40 100} {
        set sum [dz::eq::equalizer [dict merge $example {p3 54}] $f]
        set factored [dz::eq::equalizer_factored [dict merge $example {p3 54}] $f]
        set worst [expr {max($worst, [dz::cx::abs [dz::cx::sub $sum $factored]] / [dz::cx::abs $sum])}]
    }
    expr {$worst < 1e-12}
} -result 1

test eq-dc-gain {the DC gain is A + z1/p1} -body {
    within [dz::cx::abs [dz::eq::equalizer $example 1e-6]] [expr {2 + 1 / 25.0}] 1e-9
} -result 1

test eq-p3-at-its-frequency {p3 divides the response by 1 + j f/p3, so it takes 3 dB at f = p3} -body {
    set ratio [dz::cx::div [dz::eq::equalizer [dict merge $example {p3 54}] 54] [dz::eq::equalizer $example 54]]
    list [format %.3f [expr {20 * log10([dz::cx::abs $ratio])}]] \
        [format %.1f [expr {[dz::cx::arg $ratio] * 180 / acos(-1)}]]
} -result {-3.010 -45.0}

test eq-vcsel-at-wv {the VCSEL reads 1/(2 xi) at f = wv and its gain at DC} -body {
    set vcsel [dz::eq::reference_vcsel]
    list [within [dz::cx::abs [dz::eq::vcsel $vcsel 8.0]] [expr {1 / 0.9}] 1e-12] \
        [within [dz::cx::abs [dz::eq::vcsel $vcsel 1e-6]] 1.0 1e-9] \
        [format %.1f [expr {[dz::cx::arg [dz::eq::vcsel $vcsel 8.0]] * 180 / acos(-1)}]]
} -result {1 1 -90.0}

puts "equations: bandwidth and peaking"

test eq-bandwidth-two-poles {bandwidth of two real poles matches the closed form} -body {
    set figures [dz::eq::bandwidth [list two_poles 30 50]]
    list [within [dict get $figures bw_ghz] [two_pole_bandwidth 30 50] 1e-4] [dict get $figures peaking_db]
} -result {1 0.0}

test eq-peaking-second-order {peaking of the VCSEL matches 1/(2 xi sqrt(1 - xi^2))} -body {
    set xi 0.3
    set figures [dz::eq::bandwidth [list dz::eq::vcsel [list wv 8.0 xi $xi gain 1.0]]]
    set reference [dz::cx::abs [dz::eq::vcsel [list wv 8.0 xi $xi gain 1.0] 0.1]]
    set peak [expr {20 * log10(1.0 / (2 * $xi * sqrt(1 - $xi * $xi)) / $reference)}]
    expr {abs([dict get $figures peaking_db] - $peak) < 1e-3}
} -result 1

test eq-cascade-cancels {with the zeros on the VCSEL poles the cascade has the bandwidth of p1, p2 and p3 alone} -body {
    set params [dict merge {p1 36 z1 1 p3 54} [dz::eq::inverse 8 0.45 36 48 1]]
    set figures [dz::eq::bandwidth [list dz::eq::cascade $params [dz::eq::reference_vcsel]]]
    list [within [dict get $figures bw_ghz] [real_pole_bandwidth {36 48 54}] 1e-4] \
        [expr {[dict get $figures peaking_db] < 1e-9}] [format %.1f [dict get $figures bw_ghz]]
} -result {1 1 22.6}

test eq-bandwidth-no-crossing {a response that never falls 3 dB is an error} -body {
    dz::eq::bandwidth [list dz::eq::equalizer {p1 1e9 p2 1e9 z1 1 z2 1 A 1}] 100
} -returnCodes error -match glob -result {*stays above -3 dB up to 100 GHz}

puts "equations: refused input"

test eq-opposite-zeros {A with A p1 just under -z1 leaves real zeros of opposite sign and is refused} -body {
    dz::eq::natural 25 30 1 3 -0.0401
} -returnCodes error -match glob -result {*real with opposite signs*}

test eq-opposite-zeros-edge {A with A p1 just over -z1 still gives a natural frequency} -body {
    expr {[dict get [dz::eq::natural 25 30 1 3 -0.0399] wn] > 0}
} -result 1

test eq-inverse-unreachable {a target that needs a negative z2 is refused} -body {
    dz::eq::inverse 30 0.1 36 48 1
} -returnCodes error -match glob -result {*no positive z2*}

test eq-inverse-p2-under-z1 {p2 at or under z1 is refused} -body {
    dz::eq::inverse 8 0.45 36 1 1
} -returnCodes error -match glob -result {*p2 = 1 GHz must lie above z1*}

test eq-garbled-value {a value that is no number is refused with its name} -body {
    dz::eq::natural 25 thirty 1 3 2
} -returnCodes error -result {natural: p2 is 'thirty', which is not a number}

test eq-missing-value {a missing argument is refused} -body {
    dz::eq::natural 25 30 1 3
} -returnCodes error -match glob -result {wrong # args*}

test eq-zero-pole {a pole of zero is refused} -body {
    dz::eq::natural 0 30 1 3 2
} -returnCodes error -result {natural: p1 is 0, which must be above zero}

# Faults of the block in the model
test eq-halve-hand {Rs halved at z2 2 GHz, p2 30 GHz: z2 4, p2 32, and A over (4/32)/(2/30) = 1.875} -body {
    set faulted [dz::eq::halve_degeneration {p1 45 p2 30 z1 1 z2 2 A 0.3}]
    list [dict get $faulted z2] [dict get $faulted p2] [format %.6f [dict get $faulted A]] \
        [dict get $faulted p1] [dict get $faulted z1]
} -result {4.0 32.0 0.160000 45 1}

test eq-halve-degeneration-factor {p2/z2 = 1 + gm Rs/2 falls from 1 + 14 to 1 + 7 when Rs halves} -body {
    set faulted [dz::eq::halve_degeneration {p1 45 p2 30 z1 1 z2 2 A 0.3}]
    format %.6f [expr {[dict get $faulted p2] / [dict get $faulted z2]}]
} -result 8.000000

test eq-halve-p2-under-z2 {p2 at or under z2 is refused} -body {
    dz::eq::halve_degeneration {p1 45 p2 2 z1 1 z2 2 A 0.3}
} -returnCodes error -result {halve_degeneration: p2 = 2 GHz must lie above z2 = 2 GHz}

test eq-halve-garbled {a z2 that is no number is refused with its name} -body {
    dz::eq::halve_degeneration {p1 45 p2 30 z1 1 z2 two A 0.3}
} -returnCodes error -result {halve_degeneration: z2 is 'two', which is not a number}

test eq-halve-missing {parameters without z2 are refused} -body {
    dz::eq::halve_degeneration {p1 45 p2 30 z1 1 A 0.3}
} -returnCodes error -match glob -result {*z2*}

test eq-flip-sign {the flip negates A alone, and the DC gain becomes z1/p1 - A} -body {
    set params {p1 25 p2 30 z1 1 z2 3 A 2}
    set flipped [dz::eq::flip_lowpass $params]
    list [dict get $flipped A] [dict get $flipped z2] \
        [format %.6f [lindex [dz::eq::equalizer $flipped 1e-9] 0]]
} -result {-2.0 3 -1.960000}

test eq-flip-negative {a negative A turns positive, and the DC gain becomes z1/p1 + 0.3} -body {
    set flipped [dz::eq::flip_lowpass {p1 25 p2 30 z1 1 z2 3 A -0.3}]
    list [dict get $flipped A] [format %.6f [lindex [dz::eq::equalizer $flipped 1e-9] 0]]
} -result {0.3 0.340000}

test eq-flip-garbled {an A that is no number is refused} -body {
    dz::eq::flip_lowpass {p1 25 p2 30 z1 1 z2 3 A two}
} -returnCodes error -match glob -result {*two*}

cleanupTests
