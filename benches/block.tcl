# Equalizer block figures

package require Tcl 8.6
package require deltazeros::figures
package require deltazeros::session

namespace eval dz::block {
    # The tuning bench deck must hold this source for summing_node
    variable impedance_source {Iout OUTP OUTN dc 0 ac 0}

    variable reference_ghz 0.1
    variable output_band {2.0 60.0}
    variable transconductor_band {0.5 40.0}
    variable probes {
        base {(v(xdut.xhp.bp)-v(xdut.xhp.bn))/(v(inp)-v(inn))}
        transfer {(v(outp)-v(outn))/(v(xdut.xhp.bp)-v(xdut.xhp.bn))}
        whole {(v(outp)-v(outn))/(v(inp)-v(inn))}
    }
}

# Stop unless every named value is a finite number
proc dz::block::require_numbers {procname args} {
    foreach {name value} $args {
        if {![dz::figures::is_number $value]} {
            error "$procname: $name is '$value', which is not a number"
        }
    }
}

# Take the real part at 100 MHz, the sweep's first sample
proc dz::block::low_frequency {samples} {
    variable reference_ghz
    if {![llength $samples]} {
        error "low_frequency: there are no samples"
    }
    set sample [lindex $samples 0]
    if {[llength $sample] != 3} {
        error "low_frequency: sample '$sample' is not {f_ghz re im}"
    }
    lassign $sample f re im
    dz::block::require_numbers low_frequency frequency $f "real part" $re
    if {abs($f - $reference_ghz) > 1e-6} {
        error "low_frequency: the sweep starts at $f GHz, not at $reference_ghz GHz"
    }
    return $re
}

# Load resistance of one output. The current source drives both outputs in
# series, so the differential impedance holds RL twice.
proc dz::block::load_resistance {impedance} {
    expr {[dz::block::low_frequency $impedance] / 2.0}
}

# Convert the transconductance at 100 MHz to mS
proc dz::block::dc_transconductance {transconductance} {
    expr {1e3 * [dz::block::low_frequency $transconductance]}
}

# Take the low-pass part of a gain in volts, less the high-pass gain
proc dz::block::lowpass_part {whole high_pass} {
    dz::block::require_numbers lowpass_part "the whole gain" $whole "the high-pass gain" $high_pass
    expr {$whole - $high_pass}
}

# Scale the low-pass part to A of equations 3 and 4, relative to the high-pass
# gain at DC of the same Z code: the whole DC gain is (A + z1/p1) times one scale
proc dz::block::lowpass_gain {volts high_pass z1 p1} {
    dz::block::require_numbers lowpass_gain "the low-pass part" $volts \
        "the high-pass gain" $high_pass z1 $z1 p1 $p1
    foreach {name value} [list "the high-pass gain" $high_pass p1 $p1] {
        if {$value == 0.0} {
            error "lowpass_gain: $name is zero"
        }
    }
    expr {$volts / $high_pass * $z1 / $p1}
}

# Fit z1 and p1 of the passive network to base over input
proc dz::block::network {base} {
    set fit [dz::figures::first_order $base]
    dict create z1 [dict get $fit zero] p1 [dict get $fit pole]
}

# Measure the summing node's impedance to a differential current, the input
# held quiet, for p3 and RL
proc dz::block::summing_node {} {
    variable output_band
    set impedance [dz::session::output_impedance]
    dict create impedance $impedance \
        p3 [dz::figures::real_pole $impedance $output_band] \
        rl [dz::block::load_resistance $impedance]
}

# Measure the transconductor at one Z code: output over base voltage, over the
# output's impedance. At ITUNE 0 both stage-2 pairs carry one unit, so the
# low-pass path is off and the whole gain is the high-pass gain.
proc dz::block::transconductor {code impedance} {
    variable probes
    variable transconductor_band
    dz::session::set_code z 5 $code
    dz::session::set_itune 0

    # Run all three probes in one sweep
    set outputs {}
    dict for {name expression} $probes {
        lappend outputs ${name}_z$code.dat $expression
    }
    dz::session::ac $outputs

    set transconductance [dz::figures::divide [dz::session::samples transfer_z$code.dat] $impedance]
    set fit [dz::figures::first_order $transconductance $transconductor_band]
    dict create z2 [dict get $fit zero] p2 [dict get $fit pole] \
        gm_dc [dz::block::dc_transconductance $transconductance] \
        gain [dz::block::low_frequency [dz::session::samples whole_z$code.dat]] \
        base [dz::session::samples base_z$code.dat]
}

# Measure the low-pass part in volts at each ITUNE, at one Z code whose
# high-pass gain is given
proc dz::block::lowpass_volts {code high_pass itunes} {
    variable probes
    dz::session::set_code z 5 $code
    set points {}
    foreach itune $itunes {
        dz::session::set_itune $itune
        dz::session::ac [list whole_i$itune.dat [dict get $probes whole]]
        set whole [dz::block::low_frequency [dz::session::samples whole_i$itune.dat]]
        lappend points [list $itune [dz::block::lowpass_part $whole $high_pass]]
    }
    return $points
}

package provide deltazeros::block 0.1
