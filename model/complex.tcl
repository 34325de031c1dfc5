# Complex arithmetic on {re im} pairs

namespace eval dz::cx {}

proc dz::cx::make {re {im 0.0}} {
    list [expr {double($re)}] [expr {double($im)}]
}

proc dz::cx::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc dz::cx::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc dz::cx::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc dz::cx::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] \
         [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc dz::cx::scale {a factor} {
    lassign $a ar ai
    list [expr {$ar * $factor}] [expr {$ai * $factor}]
}

proc dz::cx::abs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc dz::cx::arg {a} {
    lassign $a ar ai
    expr {atan2($ai, $ar)}
}

proc dz::cx::sqrt {a} {
    set magnitude [expr {sqrt([dz::cx::abs $a])}]
    set angle [expr {[dz::cx::arg $a] / 2.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

proc dz::cx::exp_j {angle} {
    list [expr {cos($angle)}] [expr {sin($angle)}]
}

# Evaluate a real polynomial, lowest power first, at a complex point
proc dz::cx::polyval {coefficients x} {
    set result {0.0 0.0}
    foreach coefficient [lreverse $coefficients] {
        set result [dz::cx::add [dz::cx::mul $result $x] [list $coefficient 0.0]]
    }
    return $result
}

# Roots of a real polynomial, lowest power first (Durand-Kerner)
proc dz::cx::roots {coefficients} {
    while {[llength $coefficients] > 1 && [lindex $coefficients end] == 0.0} {
        set coefficients [lrange $coefficients 0 end-1]
    }
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree < 1} {
        return {}
    }
    set lead [lindex $coefficients end]
    set monic [lmap coefficient $coefficients {expr {double($coefficient) / $lead}}]

    # Start on a circle of the Cauchy bound, off the real axis
    set bound 0.0
    foreach coefficient [lrange $monic 0 end-1] {
        set bound [expr {max($bound, abs($coefficient))}]
    }
    set radius [expr {min(1.0 + $bound, 1e6)}]
    set roots {}
    for {set k 0} {$k < $degree} {incr k} {
        set angle [expr {2.0 * acos(-1) * $k / $degree + 0.4}]
        lappend roots [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
    }

    for {set iteration 0} {$iteration < 500} {incr iteration} {
        set largest_step 0.0
        set updated {}
        for {set i 0} {$i < $degree} {incr i} {
            set root [lindex $roots $i]
            set denominator {1.0 0.0}
            for {set j 0} {$j < $degree} {incr j} {
                if {$j == $i} continue
                set other [expr {$j < $i ? [lindex $updated $j] : [lindex $roots $j]}]
                set denominator [dz::cx::mul $denominator [dz::cx::sub $root $other]]
            }
            if {[dz::cx::abs $denominator] == 0.0} {
                set denominator {1e-300 0.0}
            }
            set step [dz::cx::div [dz::cx::polyval $monic $root] $denominator]
            lappend updated [dz::cx::sub $root $step]
            set size [expr {[dz::cx::abs $step] / max(1.0, [dz::cx::abs $root])}]
            set largest_step [expr {max($largest_step, $size)}]
        }
        set roots $updated
        if {$largest_step < 1e-15} break
    }

    return $roots
}
