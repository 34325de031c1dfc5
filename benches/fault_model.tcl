# The equalizer's faults in the model

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root model] $here
package require deltazeros::session
package require deltazeros::block

set netlist [file join $root build netlist equalizer.spice]
set runs [file join $root build fault_model]
set corner {mos tt res typ cap typ hbt typ temp 27}
set faults {none halved_degeneration lowpass_sign_flip}

# ITUNE values at which A is measured, and between which it is interpolated
set a_itunes {0 2 5 10 15 20 30 45 60 80 100}

proc stop {message} {
    dz::session::stop
    puts stderr "fault_model: $message"
    exit 1
}

# Take the options: another netlist, such as a faulted copy's, and settings
# FAULT Z ITUNE at which to print the model's cascade as well
if {[lindex $argv 0] eq "-netlist"} {
    set netlist [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
    if {![file readable $netlist]} {
        stop "cannot read the netlist '$netlist'"
    }
}
if {[llength $argv] % 3 != 0} {
    stop "usage: tclsh benches/fault_model.tcl ?-netlist FILE? ?FAULT Z ITUNE ...?"
}
foreach {fault code itune} $argv {
    if {$fault ni $faults} {
        stop "unknown fault '$fault'; the faults are $faults"
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        stop "Z code '$code' is outside 0 to 31"
    }
    if {![string is double -strict $itune] || $itune < 0 || $itune > 100} {
        stop "ITUNE '$itune' is outside 0 to 100 uA"
    }
}

# Measure the block at tt
proc measure_block {} {
    global netlist runs corner a_itunes
    set header [dz::session::corner_header [file join $runs tt.header.spice] $corner 1.5]
    set bench [file join $::root build benches tuning.spice]
    set deck [dz::session::deck $bench $header $netlist [list $dz::block::impedance_source]]
    dz::session::start $deck [file join $runs tt]
    set measured [dict create]

    set trim [dz::session::trim]
    dict set measured p_code [dict get $trim code]

    # Measure the summing node for p3, and its impedance to turn the output
    # over the base voltage into a transconductance
    set summing [dz::block::summing_node]
    dict set measured p3 [dict get $summing p3]

    # Measure every Z code at ITUNE 0, and the passive network at code 0
    set z2 {}
    set p2 {}
    set gain {}
    for {set code 0} {$code < 32} {incr code} {
        set stage [dz::block::transconductor $code [dict get $summing impedance]]
        if {$code == 0} {
            set network [dz::block::network [dict get $stage base]]
            dict set measured z1 [dict get $network z1]
            dict set measured p1 [dict get $network p1]
        }
        lappend z2 [dict get $stage z2]
        lappend p2 [dict get $stage p2]
        lappend gain [dict get $stage gain]
    }
    dict set measured z2 $z2
    dict set measured p2 $p2
    dict set measured hp_gain $gain

    # Measure the low-pass gain in volts at Z code 0
    dict set measured a_points [dz::block::lowpass_volts 0 [lindex $gain 0] $a_itunes]
    dict set measured ac_runs $dz::session::runs
    dz::session::stop
    return $measured
}

# Parameters of equations 3 and 4 at one setting, with a fault or none
proc parameters {fault code itune} {
    global block
    dict with block {}
    set params [dict create p1 $p1 z1 $z1 p3 $p3 \
        z2 [lindex $z2 $code] p2 [lindex $p2 $code]]
    set high_pass [lindex $hp_gain $code]
    set a_volts [dz::figures::interpolate $a_points $itune]
    dict set params A [dz::block::lowpass_gain $a_volts $high_pass $z1 $p1]
    switch -- $fault {
        none {}
        halved_degeneration {set params [dz::eq::halve_degeneration $params]}
        lowpass_sign_flip {set params [dz::eq::flip_lowpass $params]}
    }
    return $params
}

# The tuning search's measurement, from equations 3 and 4
proc model_point {fault code itune} {
    set params [parameters $fault $code $itune]
    dict with params {}
    if {[catch {dz::eq::natural $p1 $p2 $z1 $z2 $A} zeros]} {
        return [dict create reason $zeros]
    }
    return $zeros
}

# The cascade with the reference VCSEL at one setting, sampled as the cascade
# bench samples it (60 points a decade from 100 MHz to 60 GHz)
proc model_cascade {fault code itune} {
    set params [parameters $fault $code $itune]
    set vcsel [dz::eq::reference_vcsel]
    set samples {}
    for {set k 0} {$k <= 60 * log10(600.0)} {incr k} {
        set f [expr {0.1 * pow(10.0, $k / 60.0)}]
        lappend samples [list $f {*}[dz::eq::cascade $params $vcsel $f]]
    }
    dict merge [dict create z_code $code itune_ua $itune] [dz::figures::bandwidth $samples]
}

proc quiet {text} {}

# Bandwidth and peaking of a setting, or why it has no bandwidth
proc cascade_text {setting} {
    if {[dict exists $setting bw_ghz]} {
        set bandwidth [format %.4g [dict get $setting bw_ghz]]
    } else {
        set bandwidth "none ([dict get $setting reason])"
    }
    format "bw_ghz %s peaking_db %.3f dip_db %.3f" $bandwidth [dict get $setting peaking_db] \
        [dict get $setting dip_db]
}

proc figure_text {figure} {
    if {[dict exists $figure value]} {
        return [format %.4g [dict get $figure value]]
    }
    return "none ([dict get $figure reason])"
}

if {[catch {measure_block} block]} {
    stop $block
}
set commit unknown
catch {set commit [exec git -C $root rev-parse --short HEAD]}
puts "fault model from $netlist at commit $commit, tt, 1.5 V ([dict get $block ac_runs] AC runs)"
puts [format "p1 %.2f GHz, z1 %.3f GHz, p3 %.2f GHz, P code %d" \
    [dict get $block p1] [dict get $block z1] [dict get $block p3] [dict get $block p_code]]
foreach code {0 6 16 31} {
    set params [parameters none $code 100]
    puts [format "Z code %2d: z2 %.3f GHz, p2 %.2f GHz, A at ITUNE 100 uA %.4f" \
        $code [dict get $params z2] [dict get $params p2] [dict get $params A]]
}

foreach fault $faults {
    # Tuning rows
    if {[catch {dz::figures::tuning_search [list model_point $fault] $dz::figures::tuning_codes \
            $dz::figures::tuning_itunes $dz::figures::tuning_steps quiet} points]} {
        stop $points
    }
    set line "$fault tuning:"
    dict for {name figure} [dz::figures::tuning_figures $points] {
        append line " $name [figure_text $figure]"
    }
    puts $line

    # Cascade rows, calibrated as the cascade bench calibrates
    if {[catch {dz::figures::calibrate [list model_cascade $fault] $dz::figures::calibration_codes \
            $dz::figures::calibration_itunes $dz::figures::calibration_steps quiet} settings]} {
        stop $settings
    }
    set chosen [dz::figures::choose $settings]
    puts [format "%s cascade: chose Z code %d, ITUNE %g uA: %s" $fault \
        [dict get $chosen z_code] [dict get $chosen itune_ua] [cascade_text $chosen]]
}

foreach {fault code itune} $argv {
    set figures [model_cascade $fault $code $itune]
    puts [format "%s cascade at Z code %d, ITUNE %g uA: %s" $fault $code $itune [cascade_text $figures]]
}
exit 0
