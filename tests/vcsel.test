# Reference VCSEL subcircuit

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require deltazeros::model

set vcsel_file [file join $root benches vcsel.spice]
set runs [file join $root build tests vcsel]
file delete -force $runs
file mkdir $runs

# Simulate the subcircuit into a 50 ohm load and read the output's samples
proc simulate {name parameters} {
    set folder [file join $::runs $name]
    set response [file join $folder response.txt]
    set deck [join [list \
        "VCSEL check $name" \
        ".include $::vcsel_file" \
        "Vinp inp 0 dc 0 ac 0.5" \
        "Vinn inn 0 dc 0 ac -0.5" \
        "Xvcsel inp inn out vcsel $parameters" \
        "Rload out 0 50" \
        ".control" \
        "ac dec 20 0.1g 40g" \
        "wrdata $response v(out)" \
        ".endc" \
        ".end"] \n]
    puts "running ngspice on the VCSEL with [expr {$parameters eq {} ? {its defaults} : $parameters}]"
    run_ngspice $deck $folder
    dz::fit::read_response $response
}

# Find the worst magnitude and phase errors against the model
proc worst_errors {samples vcsel} {
    set magnitude 0.0
    set phase 0.0
    foreach sample $samples {
        lassign $sample f re im
        set ratio [dz::cx::div [list $re $im] [dz::eq::vcsel $vcsel $f]]
        set magnitude [expr {max($magnitude, abs([dz::cx::abs $ratio] - 1.0))}]
        set phase [expr {max($phase, abs([dz::cx::arg $ratio]))}]
    }
    list $magnitude $phase
}

# Judge a simulation against the model: 0.1% in magnitude, 1 mrad in phase
proc judge {samples vcsel} {
    lassign [worst_errors $samples $vcsel] magnitude phase
    set first [lindex $samples 0 0]
    set last [lindex $samples end 0]
    list [llength $samples] [format %.4g $first] [format %.4g $last] \
        [expr {$magnitude <= 1e-3 ? "magnitude within 0.1%" : "magnitude off by [format %.3g%% [expr {100 * $magnitude}]]"}] \
        [expr {$phase <= 1e-3 ? "phase within 1 mrad" : "phase off by [format %.3g $phase] rad"}]
}

test vcsel-title-line {the include file begins with a comment title} -body {
    set handle [open $vcsel_file]
    set first [gets $handle]
    close $handle
    list [string index $first 0] [expr {[string length [string trim $first]] > 1}]
} -result {* 1}

test vcsel-default-matches-model {the default subcircuit follows the reference VCSEL at every sample} -body {
    judge [simulate default {}] [dz::eq::reference_vcsel]
} -result {53 0.1 40 {magnitude within 0.1%} {phase within 1 mrad}}

test vcsel-other-setting-matches-model {wv 10 GHz, xi 0.3 and gain 2 follow the model at every sample} -body {
    judge [simulate other {wv_ghz=10 xi=0.3 gain=2}] [dict create wv 10.0 xi 0.3 gain 2.0]
} -result {53 0.1 40 {magnitude within 0.1%} {phase within 1 mrad}}

test vcsel-setting-differs {the other setting is told apart from the default by the same check} -body {
    lindex [judge [simulate differs {wv_ghz=10 xi=0.3 gain=2}] [dz::eq::reference_vcsel]] 3
} -match glob -result {magnitude off by *}

test vcsel-garbled-parameter {an unknown parameter value makes the run fail} -body {
    simulate garbled {wv_ghz=ten}
} -returnCodes error -match glob -result {ngspice *}

cleanupTests
