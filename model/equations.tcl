# Equalizer and VCSEL equations

source [file join [file dirname [file normalize [info script]]] complex.tcl]

# Every frequency taken or returned here is f = w/2pi in GHz, and s = j f in
# the same unit, so each (1 + s/p) reads (1 + j f/p).
namespace eval dz::eq {}

# Natural frequency and damping of the zeros, equations 3 and 4
proc dz::eq::natural {p1 p2 z1 z2 A} {
    dz::eq::require_positive natural p1 $p1 p2 $p2 z1 $z1 z2 $z2
    if {![string is double -strict $A]} {
        error "natural: A is '$A', which is not a number"
    }
    set square [expr {$z1 * $z2 + $A * $p1 * $z2}]
    if {$square <= 0.0} {
        error "natural: the zeros are real with opposite signs (wn^2 = $square GHz^2)"
    }
    set wn [expr {sqrt($square)}]
    set xi [expr {($z1 + $z2 + $A * $z2 * $p1 / $p2) / (2.0 * $wn)}]
    return [dict create wn $wn xi $xi]
}

# z2 and A that place the zeros at wn and xi, with p2 fixed
proc dz::eq::inverse {wn xi p1 p2 z1} {
    dz::eq::require_positive inverse wn $wn xi $xi p1 $p1 p2 $p2 z1 $z1
    if {$p2 <= $z1} {
        error "inverse: p2 = $p2 GHz must lie above z1 = $z1 GHz"
    }
    set sum [expr {2.0 * $xi * $wn - $z1}]
    set z2 [expr {($p2 * $sum - $wn * $wn) / ($p2 - $z1)}]
    if {$z2 <= 0.0} {
        error "inverse: no positive z2 gives wn = $wn GHz and xi = $xi (z2 = $z2 GHz)"
    }
    set A [expr {($wn * $wn / $z2 - $z1) / $p1}]
    return [dict create z2 $z2 A $A p2 [expr {double($p2)}]]
}

# Degeneration pole of the SiGe stage, p2 = z2 + gm_eff/(2 Cs + Cpi + C_tail)
proc dz::eq::p2_of_z2 {z2 offset} {
    expr {double($z2) + $offset}
}

# z2 and A that place the zeros at wn and xi, with p2 moving with z2
proc dz::eq::inverse_tracking {wn xi p1 offset z1} {
    dz::eq::require_positive inverse_tracking wn $wn xi $xi p1 $p1 offset $offset z1 $z1

    # Solve z2^2 + (offset - z1 - sum) z2 + (wn^2 - sum offset) = 0, upper root
    set sum [expr {2.0 * $xi * $wn - $z1}]
    set b [expr {$offset - $z1 - $sum}]
    set c [expr {$wn * $wn - $sum * $offset}]
    set discriminant [expr {$b * $b - 4.0 * $c}]
    if {$discriminant < 0.0} {
        error "inverse_tracking: no real z2 gives wn = $wn GHz and xi = $xi"
    }
    set z2 [expr {(-$b + sqrt($discriminant)) / 2.0}]
    if {$z2 <= 0.0} {
        error "inverse_tracking: no positive z2 gives wn = $wn GHz and xi = $xi (z2 = $z2 GHz)"
    }
    set A [expr {($wn * $wn / $z2 - $z1) / $p1}]
    return [dict create z2 $z2 A $A p2 [dz::eq::p2_of_z2 $z2 $offset]]
}

# The same parameters with the degeneration resistor Rs halved: z2 = 1/(Rs Cs)
# doubles, p2 keeps its offset gm_eff/(2 Cs + Cpi + C_tail) above z2, and the
# high-pass stage's gain at DC, gm_eff z2/p2, rises, so that A, which is taken
# relative to it, falls by the same factor
proc dz::eq::halve_degeneration {params} {
    dict with params {}
    dz::eq::require_positive halve_degeneration z2 $z2 p2 $p2
    if {$p2 <= $z2} {
        error "halve_degeneration: p2 = $p2 GHz must lie above z2 = $z2 GHz"
    }
    set halved_z2 [expr {2.0 * $z2}]
    set halved_p2 [expr {$halved_z2 + ($p2 - $z2)}]
    set gain_ratio [expr {($halved_z2 / $halved_p2) / (double($z2) / $p2)}]
    dict set params z2 $halved_z2
    dict set params p2 $halved_p2
    dict set params A [expr {$A / $gain_ratio}]
    return $params
}

# The same parameters with the low-pass path's sign flipped at the summer
proc dz::eq::flip_lowpass {params} {
    dict set params A [expr {-double([dict get $params A])}]
    return $params
}

# Low-pass path, A/(1 + s/p1)
proc dz::eq::lowpass {params f} {
    dict with params {}
    dz::cx::div [list [expr {double($A)}] 0.0] [dz::eq::pole_factor $f $p1]
}

# High-pass path, DC gain z1/p1, zeros z1 and z2, poles p1 and p2
proc dz::eq::highpass {params f} {
    dict with params {}
    set numerator [dz::cx::mul [dz::eq::pole_factor $f $z1] [dz::eq::pole_factor $f $z2]]
    set denominator [dz::cx::mul [dz::eq::pole_factor $f $p1] [dz::eq::pole_factor $f $p2]]
    dz::cx::scale [dz::cx::div $numerator $denominator] [expr {double($z1) / $p1}]
}

# Both paths summed, then the common pole p3 where it is given
proc dz::eq::equalizer {params f} {
    set response [dz::cx::add [dz::eq::lowpass $params $f] [dz::eq::highpass $params $f]]
    if {[dict exists $params p3]} {
        set response [dz::cx::div $response [dz::eq::pole_factor $f [dict get $params p3]]]
    }
    return $response
}

# Equation 2 as written, from wn and xi
proc dz::eq::equalizer_factored {params f} {
    dict with params {}
    set zeros [dz::eq::natural $p1 $p2 $z1 $z2 $A]
    set wn [dict get $zeros wn]
    set xi [dict get $zeros xi]
    set numerator [list [expr {1.0 - ($f * $f) / ($wn * $wn)}] [expr {2.0 * $xi * $f / $wn}]]
    set denominator [dz::cx::mul [dz::eq::pole_factor $f $p1] [dz::eq::pole_factor $f $p2]]
    set response [dz::cx::scale [dz::cx::div $numerator $denominator] [expr {$A + double($z1) / $p1}]]
    if {[dict exists $params p3]} {
        set response [dz::cx::div $response [dz::eq::pole_factor $f $p3]]
    }
    return $response
}

# Reference VCSEL, unity DC gain
proc dz::eq::reference_vcsel {} {
    dict create wv 8.0 xi 0.45 gain 1.0
}

# Second-order VCSEL of equation 1
proc dz::eq::vcsel {vcsel f} {
    dict with vcsel {}
    dz::eq::require_positive vcsel wv $wv xi $xi
    set denominator [list [expr {$wv * $wv - $f * $f}] [expr {2.0 * $xi * $wv * $f}]]
    dz::cx::div [list [expr {$gain * $wv * $wv}] 0.0] $denominator
}

# Equalizer followed by the VCSEL
proc dz::eq::cascade {params vcsel f} {
    dz::cx::mul [dz::eq::equalizer $params $f] [dz::eq::vcsel $vcsel $f]
}

# -3 dB frequency and peaking relative to the value at 0.1 GHz, for a
# command prefix that takes f and returns the complex response
proc dz::eq::bandwidth {response {fmax 200.0}} {
    set reference [dz::cx::abs [{*}$response 0.1]]
    if {$reference == 0.0} {
        error "bandwidth: the response is zero at 0.1 GHz"
    }
    set limit [expr {1.0 / sqrt(2.0)}]

    # Scan a log grid for the first crossing and the largest value
    set points 2000
    set ratio [expr {pow($fmax / 0.1, 1.0 / $points)}]
    set previous 0.1
    set crossing {}
    set peak_f 0.1
    set peak 1.0
    for {set k 1} {$k <= $points} {incr k} {
        set f [expr {0.1 * pow($ratio, $k)}]
        set value [expr {[dz::cx::abs [{*}$response $f]] / $reference}]
        if {$value > $peak} {
            set peak $value
            set peak_f $f
        }
        if {$crossing eq {} && $value < $limit} {
            set crossing [list $previous $f]
        }
        set previous $f
    }
    if {$crossing eq {}} {
        error "bandwidth: the response stays above -3 dB up to $fmax GHz"
    }

    # Bisect the crossing
    lassign $crossing low high
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[dz::cx::abs [{*}$response $middle]] / $reference < $limit} {
            set high $middle
        } else {
            set low $middle
        }
    }

    # Refine the peak by golden section within one grid step
    if {$peak_f > 0.1} {
        set a [expr {$peak_f / $ratio}]
        set b [expr {$peak_f * $ratio}]
        set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
        for {set step 0} {$step < 80} {incr step} {
            set c [expr {$b - $golden * ($b - $a)}]
            set d [expr {$a + $golden * ($b - $a)}]
            if {[dz::cx::abs [{*}$response $c]] > [dz::cx::abs [{*}$response $d]]} {
                set b $d
            } else {
                set a $c
            }
        }
        set peak [expr {max($peak, [dz::cx::abs [{*}$response [expr {($a + $b) / 2.0}]]] / $reference)}]
    }
    return [dict create bw_ghz [expr {sqrt($low * $high)}] peaking_db [expr {20.0 * log10($peak)}]]
}

proc dz::eq::pole_factor {f pole} {
    list 1.0 [expr {double($f) / $pole}]
}

proc dz::eq::require_positive {procname args} {
    foreach {name value} $args {
        if {![string is double -strict $value]} {
            error "$procname: $name is '$value', which is not a number"
        }
        if {$value <= 0.0} {
            error "$procname: $name is $value, which must be above zero"
        }
    }
}
