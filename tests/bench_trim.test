# P trim of the equalizer benches, simulated

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require deltazeros::model
package require deltazeros::figures
package require deltazeros::session

set runs [file join $root build tests bench_trim]
file delete -force $runs
file mkdir $runs

set tt_header [dz::session::corner_header [file join $runs header_tt.spice] \
    {mos tt res typ cap typ hbt typ temp 27} 1.5]

# Pole fit against a second simulation: an RC low-pass of 100 ohm and 39.79 fF
# (40.0 GHz), and the same behind a 1 GHz zero (R1 4 kohm with C1 39.79 fF
# across it, 100 ohm to ground, so the pole lies at 41.0 GHz)
test pole-rc-simulated {the fitted pole of simulated RC networks matches 1/(2 pi R C)} -body {
    set folder [file join $runs rc]
    set deck [join [list \
        "RC networks" \
        "Vin in 0 dc 0 ac 1" \
        "Rlow in low 100" \
        "Clow low 0 39.79f" \
        "Rseries in mid 4k" \
        "Cseries in mid 39.79f" \
        "Rshunt mid 0 100" \
        ".control" \
        "ac dec 40 100meg 60g" \
        "wrdata low.dat v(low)" \
        "wrdata mid.dat v(mid)" \
        ".endc" \
        ".end"] \n]
    puts "running ngspice on two RC networks"
    run_ngspice $deck $folder
    set low [dz::figures::real_pole [dz::fit::read_response [file join $folder low.dat]]]
    set mid [dz::figures::real_pole [dz::fit::read_response [file join $folder mid.dat]]]
    set expected_low [expr {1e-9 / (2 * acos(-1) * 100 * 39.79e-15)}]
    set expected_mid [expr {1e-9 * (4000 + 100) / (2 * acos(-1) * 4000 * 100 * 39.79e-15)}]
    list [verdict $low $expected_low 0.01 "GHz, low-pass"] [verdict $mid $expected_mid 0.01 "GHz, behind the zero"]
} -match glob -result {{within: *} {within: *}}

# Run the trim of the tuning bench at tt on a netlist
proc trim_on {name netlist} {
    set deck [dz::session::deck [file join $::root build benches tuning.spice] $::tt_header $netlist]
    set dz::session::vdd 1.5
    puts "trimming $name at tt"
    dz::session::start $deck [file join $::runs $name]
    set failed [catch {dz::session::trim} result]
    dz::session::stop
    if {$failed} {
        error $result
    }
    puts [format "%s: code %d, stage-1 pole %.4g GHz against %.4g GHz" $name \
        [dict get $result code] [dict get $result pole] [dict get $result target]]
    return $result
}

# Shorten the stage-1 loads by a fifth, which puts the low-pass pole about
# 25% above the network's pole at every code
proc pole_drawn_off {netlist} {
    set text [dz::session::read_text $netlist]
    set lines {}
    set inside 0
    set changed 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+eq_lowpass\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
        if {$inside && [regexp -nocase {^XRL[PN]\s.*\sl=(\S+)} $line -> length]} {
            regsub { l=\S+} $line " l=[expr {0.8 * $length}]" line
            incr changed
        }
        lappend lines $line
    }
    if {$changed != 2} {
        error "found $changed stage-1 loads in $netlist, not 2"
    }
    write_file [file join $::runs pole_drawn_off.spice] [join $lines \n]
}

test trim-brings-pole-back {a low-pass pole drawn off p1 on purpose is trimmed back onto it} -setup {
    build_netlist equalizer
    build_target build/benches/tuning.spice
    set netlist [file join $root build netlist equalizer.spice]
} -body {
    set nominal [trim_on nominal $netlist]
    set off [trim_on drawn_off [pole_drawn_off $netlist]]

    # The off design needs more capacitance, and lands as near as one step allows
    set step 0.05
    list [expr {[dict get $off code] > [dict get $nominal code]}] \
        [verdict [dict get $nominal pole] [dict get $nominal target] $step "GHz, nominal"] \
        [verdict [dict get $off pole] [dict get $off target] $step "GHz, drawn off"]
} -match glob -result {1 {within: *} {within: *}}

test trim-final-code-held {after the trim, stage 1 left on another P code than the one reported is refused, and a pole 0.11% off the one measured} -setup {
    build_netlist equalizer
    build_target build/benches/tuning.spice
    set netlist [file join $root build netlist equalizer.spice]
} -body {
    set deck [dz::session::deck [file join $root build benches tuning.spice] $tt_header [pole_drawn_off $netlist]]
    set dz::session::vdd 1.5
    puts "trimming the drawn-off design at tt, then moving P one code down"
    dz::session::start $deck [file join $runs final_code]
    try {
        set trim [dz::session::trim]
        set runs_after_trim $dz::session::runs

        # Hold the same code to a pole 0.09% and 0.11% off the one measured
        set pole [dict get $trim pole]
        set inside [catch {dz::session::confirm_trim [dict replace $trim pole [expr {$pole * 1.0009}]]}]
        set past [catch {dz::session::confirm_trim [dict replace $trim pole [expr {$pole * 1.0011}]]}]

        dz::session::set_code p 4 [expr {[dict get $trim code] - 1}]
        set failed [catch {dz::session::confirm_trim $trim} message]
    } finally {
        dz::session::stop
    }
    list [dict get $trim code] [expr {$runs_after_trim == [dict get $trim runs] + 2}] $inside $past $failed $message
} -match glob -result {6 1 0 1 1 {the stage-1 pole reads 47.4* GHz after the trim, not the 45.5* GHz of P code 6}}

cleanupTests
