# Bench session on a small RC deck

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require deltazeros::session

set runs [file join $root build tests bench_session]
file delete -force $runs
file mkdir $runs

# Start a session on a first-order RC low-pass of 1 kohm and 1 pF (159.2 MHz)
proc rc_session {name} {
    set deck [join {
        "RC low-pass"
        "Vin in 0 dc 0 ac 1"
        "R1 in out 1k"
        "C1 out 0 1p"
        ".end"
    } \n]
    set dz::session::limit 100
    dz::session::start $deck [file join $::runs $name]
}

# Run one analysis on a fresh session and return its error, or ok
proc try_analysis {name analysis} {
    rc_session $name
    set failed [catch {dz::session::ac [list out.dat v(out)] $analysis} message]
    dz::session::stop
    expr {$failed ? $message : "ok"}
}

puts "running ngspice on an RC deck"

# Analyses that ngspice would run with default values
test session-ac-good {a whole analysis runs and writes its samples over the band asked for} -body {
    rc_session good
    dz::session::ac [list out.dat v(out)] {ac dec 10 100meg 60g}
    set samples [dz::session::samples out.dat]
    dz::session::stop
    list [llength $samples] [format %.4g [lindex $samples 0 0]] [format %.4g [lindex $samples end 0]]
} -result {28 0.1 60}

test session-ac-reversed {a start above the stop is refused} -body {
    try_analysis reversed {ac dec 10 10g 1g}
} -result {'ac dec 10 10g 1g' starts at or above its stop frequency}

test session-ac-reversed-wide {60 GHz down to 100 MHz is refused, which ngspice runs from 60 GHz to 60 THz} -body {
    try_analysis reversed_wide {ac dec 60 60g 100meg}
} -result {'ac dec 60 60g 100meg' starts at or above its stop frequency}

test session-ac-no-points {a linear sweep of no points is refused} -body {
    try_analysis no_points {ac lin 0 1g 1g}
} -result {'ac lin 0 1g 1g' asks for '0' points, not a whole number of at least 1}

test session-ac-equal-ends {a logarithmic sweep from 1 GHz to 1 GHz is refused} -body {
    try_analysis equal_ends {ac dec 10 1g 1g}
} -result {'ac dec 10 1g 1g' starts at or above its stop frequency}

test session-ac-one-point {one point at one frequency runs} -body {
    try_analysis one_point {ac lin 1 1meg 1meg}
} -result ok

test session-ac-one-point-two-frequencies {one point between two frequencies is refused} -body {
    try_analysis one_point_band {ac lin 1 1meg 2meg}
} -result {'ac lin 1 1meg 2meg' asks for one point between two frequencies}

test session-ac-no-stop {an analysis without its stop frequency is refused} -body {
    try_analysis no_stop {ac dec 10 1g}
} -result {'ac dec 10 1g' is not an AC analysis of the form 'ac dec|oct|lin POINTS START STOP'}

test session-ac-no-stop-wide {100 MHz without a stop is refused, which ngspice runs to 100 GHz} -body {
    try_analysis no_stop_wide {ac dec 60 100meg}
} -result {'ac dec 60 100meg' is not an AC analysis of the form 'ac dec|oct|lin POINTS START STOP'}

test session-ac-garbled-frequency {a frequency with an unknown suffix is refused, which ngspice reads as 1 Hz} -body {
    try_analysis garbled {ac dec 10 1x 2g}
} -result {'ac dec 10 1x 2g' has the start frequency '1x', which is not a number}

test session-ac-garbled-kind {a sweep type other than dec, oct or lin is refused} -body {
    try_analysis kind {ac log 10 1g 2g}
} -result {'ac log 10 1g 2g' has the sweep type 'log', not dec, oct or lin}

# What ngspice itself says
test session-warning-default {ngspice's warning that it assumes default values stops the session} -body {
    rc_session warning
    set failed [catch {dz::session::command {ac dec 10 10g 1g}} message]
    dz::session::stop
    list $failed $message
} -result {1 {ngspice failed on 'ac dec 10 10g 1g': Warning, ngspice assumes default parameter(s) for ac simulation}}

test session-alter-unknown {a source that the deck does not hold stops the session} -body {
    rc_session unknown
    set failed [catch {dz::session::command {alter vnothere dc=1}} message]
    dz::session::stop
    list $failed $message
} -result {1 {ngspice failed on 'alter vnothere dc=1': Error: no such device or model name vnothere}}

# Band that a sweep covered
set one_decade [dz::session::analysis_band {ac dec 10 1g 10g}]

test session-band-covered {a sweep from its start to its stop passes} -body {
    dz::session::check_band {ac dec 10 1g 10g} $one_decade 1.000000e+09 1.000000e+10
} -result {}

test session-band-last-step {a sweep that ends one step under its stop covers the band} -body {
    dz::session::check_band {ac dec 10 1g 10g} $one_decade 1.000000e+09 7.943283e+09
} -result {}

test session-band-short {a sweep that ends just over one step under its stop is refused} -body {
    dz::session::check_band {ac dec 10 1g 10g} $one_decade 1.000000e+09 7.9432e+09
} -returnCodes error -result {'ac dec 10 1g 10g' ran from 1.000000e+09 to 7.9432e+09 Hz, not from 1e+09 to 1e+10 Hz}

test session-band-long {a sweep that runs past its stop is refused} -body {
    dz::session::check_band {ac dec 10 1g 10g} $one_decade 1.000000e+09 1.0001e+10
} -returnCodes error -result {'ac dec 10 1g 10g' ran from 1.000000e+09 to 1.0001e+10 Hz, not from 1e+09 to 1e+10 Hz}

# The band is held to 1e-6 of its ends
test session-band-tolerance {ends 0.5e-6 off are taken, and ends 2e-6 off are refused} -body {
    set last_from [dict get $one_decade last_from]
    lmap {first last} [list 1e9 [expr {1e10 * (1 + 0.5e-6)}] 1e9 [expr {1e10 * (1 + 2e-6)}] \
            [expr {1e9 * (1 + 0.5e-6)}] 1e10 [expr {1e9 * (1 + 2e-6)}] 1e10 \
            1e9 [expr {$last_from * (1 - 0.5e-6)}] 1e9 [expr {$last_from * (1 - 2e-6)}]] {
        catch {dz::session::check_band {ac dec 10 1g 10g} $one_decade $first $last}
    }
} -result {0 1 0 1 0 1}

test session-band-late-start {a sweep that starts above its start is refused} -body {
    dz::session::check_band {ac dec 10 1g 10g} $one_decade 1.0001e+09 1.000000e+10
} -returnCodes error -result {'ac dec 10 1g 10g' ran from 1.0001e+09 to 1.000000e+10 Hz, not from 1e+09 to 1e+10 Hz}

test session-band-unread {a sweep whose frequencies could not be read is refused} -body {
    dz::session::check_band {ac dec 10 1g 10g} $one_decade {} {}
} -returnCodes error -result {'ac dec 10 1g 10g' ran from  to  Hz, not from 1e+09 to 1e+10 Hz}

test session-band-suffixes {the band is read in Hz with SPICE suffixes, with the least last frequency of each sweep type} -body {
    lmap text {{ac dec 10 100meg 60g} {ac oct 4 1k 1MEG} {ac lin 2 500m 2t} {ac lin 1 1g 1g}} {
        set band [dz::session::analysis_band $text]
        lmap name {start stop last_from} {format %.5g [dict get $band $name]}
    }
} -result {{1e+08 6e+10 4.766e+10} {1000 1e+06 8.409e+05} {0.5 2e+12 2e+12} {1e+09 1e+09 1e+09}}

# Budget of AC runs
test session-limit {with a limit of 2, a third AC run is refused} -body {
    rc_session limit
    set dz::session::limit 2
    set results {}
    foreach run {1 2 3} {
        lappend results [catch {dz::session::ac [list out$run.dat v(out)] {ac dec 10 1g 10g}} message] $message
    }
    dz::session::stop
    set results
} -result {0 {} 0 {} 1 {the bench has used its 2 AC runs}}

# Budget and sweep of a calibrating bench
set kept_sweep $dz::session::sweep

# Put back the session's own sweep
proc restore_sweep {} {
    dz::session::stop
    set dz::session::sweep $::kept_sweep
}

test session-cascade-runs-budget {a calibrating bench may take exactly 50 AC runs, and the 51st is refused} -body {
    puts "running 51 AC runs on an RC deck after cascade_runs"
    rc_session cascade_budget
    dz::session::cascade_runs
    set taken 0
    set refusal {}
    for {set run 1} {$run <= 51} {incr run} {
        if {[catch {dz::session::ac [list out.dat v(out)]} refusal]} break
        incr taken
    }
    puts "$taken runs taken, then: $refusal"
    list $taken $refusal
} -cleanup {
    restore_sweep
} -result {50 {the bench has used its 50 AC runs}}

# A sweep of 60 points a decade over the 2.78 decades from 0.1 to 60 GHz
# takes 167 samples, and one of 40 points a decade 112
test session-cascade-runs-sweep {a calibrating bench sweeps 60 points a decade from 0.1 to 60 GHz} -body {
    puts "running one AC run on an RC deck after cascade_runs"
    rc_session cascade_sweep
    dz::session::cascade_runs
    dz::session::ac [list out.dat v(out)]
    set samples [dz::session::samples out.dat]
    puts [format "%d samples from %g to %g GHz" [llength $samples] [lindex $samples 0 0] [lindex $samples end 0]]
    list [llength $samples] [format %.4g [lindex $samples 0 0]] [format %.4g [lindex $samples end 0]]
} -cleanup {
    restore_sweep
} -result {167 0.1 60}

# Corner header written for runs outside signoff
test session-header-slow {the header of the slow corner at 85 C and 1.35 V names each library line by line} -body {
    set path [dz::session::corner_header [file join $runs slow.header.spice] \
        {mos ss res wcs cap wcs hbt wcs temp 85} 1.35]
    set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
    set expected [list \
        "* slow.header" \
        ".lib $models/cornerMOSlv.lib mos_ss" \
        ".lib $models/cornerRES.lib res_wcs" \
        ".lib $models/cornerCAP.lib cap_wcs" \
        ".lib $models/cornerHBT.lib hbt_wcs" \
        ".temp 85" \
        ".param vdd=1.35"]
    set lines [split [string trimright [dz::session::read_text $path] \n] \n]
    set differences {}
    foreach line $lines wanted $expected {
        if {$line ne $wanted} {
            lappend differences "'$line' where '$wanted' is expected"
        }
    }
    set differences
} -result {}

test session-header-fast {the header of the fast corner at -40 C names its own libraries} -body {
    set path [dz::session::corner_header [file join $runs fast.header.spice] \
        {mos ff res bcs cap bcs hbt bcs temp -40} 1.5]
    lrange [split [string trimright [dz::session::read_text $path] \n] \n] 1 end
} -match glob -result {{.lib */cornerMOSlv.lib mos_ff} {.lib */cornerRES.lib res_bcs} {.lib */cornerCAP.lib cap_bcs} {.lib */cornerHBT.lib hbt_bcs} {.temp -40} {.param vdd=1.5}}

# Temperature of the runs

test session-temperature-garbled {a temperature that is no number is refused} -body {
    lmap value {abc {} 27C} {
        list [catch {dz::session::set_temperature $value} message] $message
    }
} -result {{1 {set_temperature: 'abc' is not a number}} {1 {set_temperature: '' is not a number}} {1 {set_temperature: '27C' is not a number}}}

# The deck's own .temp 60 is none of the temperatures set, so a change
# that is lost shows. Each current is read after an AC run, as the hold
# bench runs, and each voltage after an operating point.
test session-temperature-ptat {a PTAT source of 100 uA at 27 C follows the temperature set, into 1 kohm} -body {
    set deck [join {
        "PTAT source"
        "B1 0 a I = 100u*(temper+273.15)/300.15"
        "R1 a 0 1k"
        ".temp 60"
        ".end"
    } \n]
    puts "running ngspice on a PTAT source at three temperatures"
    dz::session::start $deck [file join $runs ptat]
    set results {}
    foreach celsius {27 -40 85} {
        set current [expr {100e-6 * ($celsius + 273.15) / 300.15}]
        dz::session::set_temperature $celsius
        dz::session::command {ac lin 1 1k 1k}
        set output [dz::session::command {print @b1[i]}]
        lappend results [verdict [read_figure $output @b1\[i\]] $current 1e-6 "A at $celsius C after AC"]
        dz::session::command op
        set output [dz::session::command {print v(a)}]
        lappend results [verdict [read_figure $output v(a)] [expr {$current * 1e3}] 1e-6 "V at $celsius C"]
    }
    set results
} -cleanup {
    dz::session::stop
} -match glob -result {{within: *} {within: *} {within: *} {within: *} {within: *} {within: *}}

# Transient runs
# Start a session on a 1 V step at 0 s, 10 ps rise, into 1 kohm and 1 pF (1 ns)
proc step_session {name} {
    set deck [join {
        "RC step"
        "Vin in 0 pulse(0 1 0 10p 10p 1 2)"
        "R1 in out 1k"
        "C1 out 0 1p"
        ".end"
    } \n]
    dz::session::start $deck [file join $::runs $name]
}

test session-transient-refused {a step or a stop that is no positive number of seconds is refused} -body {
    lmap {step stop} {0 1e-9 -1 1e-9 abc 1e-9 1e-12 0} {
        list [catch {dz::session::transient $step $stop {out.dat v(out)}} message] $message
    }
} -result {{1 {transient: the step time '0' is not a positive number of seconds}} {1 {transient: the step time '-1' is not a positive number of seconds}} {1 {transient: the step time 'abc' is not a positive number of seconds}} {1 {transient: the stop time '0' is not a positive number of seconds}}}

# The step is halfway up at 5 ps, from where the output charges with 1 ns
test session-transient-run {a run to its stop writes both outputs, read back from 0 to 2 ns, with the RC charge at the end} -body {
    puts "running a transient of an RC step"
    step_session transient
    dz::session::transient 1e-11 2e-9 {out.dat v(out) in.dat v(in)}
    set output [dz::session::waveform out.dat]
    set input [dz::session::waveform in.dat]
    list [format %.4g [lindex $output 0 0]] [format %.4g [lindex $output end 0]] \
        [format %.4g [lindex $input end 1]] \
        [verdict [lindex $output end 1] [expr {1 - exp(-1.995)}] 0.01 "V at 2 ns"]
} -cleanup {
    dz::session::stop
} -match glob -result {0 2e-09 1 {within: *}}

# The step is also the largest time step, so the smooth RC charge is still
# written every 10 ps or finer
test session-transient-largest-step {the RC charge is written with no time step over 10 ps} -body {
    puts "running a transient of an RC step, reading its time steps"
    step_session transient_steps
    dz::session::transient 1e-11 2e-9 {out.dat v(out)}
    set largest 0.0
    set previous {}
    foreach pair [dz::session::waveform out.dat] {
        set time [lindex $pair 0]
        if {$previous ne ""} {
            set largest [expr {max($largest, $time - $previous)}]
        }
        set previous $time
    }
    puts [format "largest time step %.4g s" $largest]
    expr {$largest <= 1e-11 * (1 + 1e-6)}
} -cleanup {
    dz::session::stop
} -result 1

# A breakpoint set before the run halts ngspice at 1 ns without an error line
test session-transient-short {a run that halts before its stop is refused and writes no output} -body {
    puts "running a transient that halts at 1 ns"
    step_session transient_short
    dz::session::command "stop when time > 1n"
    set failed [catch {dz::session::transient 1e-11 2e-9 {out.dat v(out)}} message]
    list $failed [string match "the transient stopped before 2e-09 s:*" $message] \
        [file exists [file join $runs transient_short out.dat]]
} -cleanup {
    dz::session::stop
} -result {1 1 0}

test session-transient-halted-late {a run that halts at 1.99 of 2 ns is refused} -body {
    puts "running a transient that halts at 1.99 ns"
    step_session transient_late
    dz::session::command "stop when time > 1.99n"
    set failed [catch {dz::session::transient 1e-11 2e-9 {out.dat v(out)}} message]
    list $failed [string match "the transient stopped before 2e-09 s:*" $message]
} -cleanup {
    dz::session::stop
} -result {1 1}

# The tran line carries six digits of the stop and print reads back seven,
# so the check must allow for both
test session-transient-fine-stop {a stop of 10/9 ns, which ngspice reaches, is accepted} -body {
    puts "running a transient to 10/9 ns"
    step_session transient_fine
    list [catch {dz::session::transient 1e-11 [expr {1e-8 / 9}] {out.dat v(out)}} message] $message
} -cleanup {
    dz::session::stop
} -result {0 {}}

# Waveform files
# Read a file written with the text given, or a missing one for "-", and
# return the error with the folder named FOLDER
proc read_waveform {name text} {
    set dz::session::folder [file join $::runs waveform]
    file mkdir $dz::session::folder
    if {$text ne "-"} {
        write_file [file join $dz::session::folder $name] $text
    }
    if {![catch {dz::session::waveform $name} message]} {
        return "read [llength $message] samples"
    }
    string map [list $dz::session::folder FOLDER] $message
}

test session-waveform-garbled {a garbled, empty, one-sample or missing file is refused, naming the file} -body {
    list [read_waveform word.dat " 0 0\n 1e-12 abc\n"] \
        [read_waveform one_field.dat " 0 0\n 1e-12\n 2e-12 0\n"] \
        [read_waveform three_fields.dat " 0 0 0\n 1e-12 0 0\n"] \
        [read_waveform empty.dat ""] \
        [read_waveform one_sample.dat " 0 0\n"] \
        [read_waveform missing.dat -]
} -result {{FOLDER/word.dat has a line that is not a time and a value: ' 1e-12 abc'} {FOLDER/one_field.dat has a line that is not a time and a value: ' 1e-12'} {FOLDER/three_fields.dat has a line that is not a time and a value: ' 0 0 0'} {FOLDER/empty.dat holds fewer than two samples} {FOLDER/one_sample.dat holds fewer than two samples} {cannot read FOLDER/missing.dat}}

test session-waveform-good {two samples between blank lines are read as pairs} -body {
    read_waveform two.dat "\n 0.00000000e+00  1.0e-01 \n\n 1.00000000e-12 -2.5e-01 \n\n"
    dz::session::waveform two.dat
} -result {{0.00000000e+00 1.0e-01} {1.00000000e-12 -2.5e-01}}

# ITUNE of the cascade bench
# The bench drives ITUNE from a B-source of 1 uA per volt at itune_set at
# 27 C, proportional to absolute temperature
test session-itune-ptat {ITUNE of 50 uA reads 50 uA at 27 C and 59.66 uA at 85 C in the cascade deck} -body {
    build_target build/benches/cascade.spice
    build_netlist equalizer
    set header [dz::session::corner_header [file join $runs itune header_tt.spice] \
        {mos tt res typ cap typ hbt typ temp 27} 1.5]
    set deck [dz::session::deck [file join $root build benches cascade.spice] $header \
        [file join $root build netlist equalizer.spice] [list ".include [file join $root benches vcsel.spice]"]]
    puts "running the cascade deck at ITUNE 50 uA"
    dz::session::start $deck [file join $runs itune run]
    dz::session::set_itune 50
    set results {}
    foreach celsius {27 85} {
        dz::session::set_temperature $celsius
        dz::session::command op
        set output [dz::session::command {print v(itune_set) @bitune[i]}]
        lappend results [read_figure $output v(itune_set)] \
            [verdict [expr {[read_figure $output @bitune\[i\]] * 1e6}] \
                [expr {50 * ($celsius + 273.15) / 300.15}] 1e-6 "uA of ITUNE at $celsius C"]
    }
    set results
} -cleanup {
    dz::session::stop
} -match glob -result {50.0 {within: *} 50.0 {within: *}}

# Bench parameters that signoff sets
puts "checking the VCSEL parameters"

# Run a script with one variable of the environment set, or unset by "-",
# and put the variable back afterwards
proc with_environment {name value script} {
    global env
    set saved [expr {[info exists env($name)] ? [list $env($name)] : {}}]
    if {$value eq "-"} {
        unset -nocomplain env($name)
    } else {
        set env($name) $value
    }
    try {
        uplevel 1 $script
    } finally {
        if {[llength $saved]} {
            set env($name) [lindex $saved 0]
        } else {
            unset -nocomplain env($name)
        }
    }
}

test session-parameter-unset {a parameter that signoff does not set reads as empty} -body {
    with_environment SIGNOFF_VCSEL_XI - {dz::session::parameter vcsel_xi}
} -result {}

test session-parameter-garbled {a parameter that is no positive number stops, empty and zero included} -body {
    lmap value {abc {} 0 -1 0.45x} {
        with_environment SIGNOFF_VCSEL_XI $value {
            list [catch {dz::session::parameter vcsel_xi} message] $message
        }
    }
} -result {{1 {SIGNOFF_VCSEL_XI is 'abc', which is not a positive number}} {1 {SIGNOFF_VCSEL_XI is '', which is not a positive number}} {1 {SIGNOFF_VCSEL_XI is '0', which is not a positive number}} {1 {SIGNOFF_VCSEL_XI is '-1', which is not a positive number}} {1 {SIGNOFF_VCSEL_XI is '0.45x', which is not a positive number}}}

test session-parameter-number {a positive number is read as a real, under the upper-case name} -body {
    list [with_environment SIGNOFF_VCSEL_WN_GHZ 10 {dz::session::parameter vcsel_wn_ghz}] \
        [with_environment SIGNOFF_VCSEL_XI 0.6 {dz::session::parameter vcsel_xi}]
} -result {10.0 0.6}

# A bench deck with the VCSEL's own lines
proc vcsel_deck {args} {
    join [list "VCSEL parameters" ".include header.spice" {*}$args "I1 0 out dc {vcsel_xi}" "R1 out 0 1"] \n
}

set vcsel_lines {".param vcsel_wn_ghz=8" ".param vcsel_xi=0.45"}

test session-set-parameters-missing {a parameter without its line in the deck stops} -body {
    dz::session::set_parameters [vcsel_deck ".param vcsel_wn_ghz=8"] {vcsel_wn_ghz {} vcsel_xi 0.6}
} -returnCodes error -result {the bench has 0 lines '.param vcsel_xi=VALUE' where one is expected}

test session-set-parameters-doubled {a parameter whose line the deck holds twice stops} -body {
    dz::session::set_parameters [vcsel_deck {*}$vcsel_lines ".param vcsel_xi=0.5"] {vcsel_xi 0.6}
} -returnCodes error -result {the bench has 2 lines '.param vcsel_xi=VALUE' where one is expected}

test session-set-parameters-garbled-own {a line whose own value is no number stops where it is kept} -body {
    dz::session::set_parameters [vcsel_deck ".param vcsel_wn_ghz=8" ".param vcsel_xi=abc"] {vcsel_xi {}}
} -returnCodes error -result {the bench's '.param vcsel_xi=abc' is not a positive number}

# The bench's own value is the default of every row without "at", so a
# garbled one is broken input even where signoff's value replaces it
test session-set-parameters-garbled-own-replaced {a line whose own value is no number stops where signoff gives a value too} -body {
    dz::session::set_parameters [vcsel_deck ".param vcsel_wn_ghz=8" ".param vcsel_xi=abc"] {vcsel_xi 0.6}
} -returnCodes error -result {the bench's '.param vcsel_xi=abc' is not a positive number}

test session-set-parameters-zero-own {a line whose own value is zero stops, since no VCSEL has xi 0} -body {
    dz::session::set_parameters [vcsel_deck ".param vcsel_wn_ghz=8" ".param vcsel_xi=0"] {vcsel_xi {}}
} -returnCodes error -result {the bench's '.param vcsel_xi=0' is not a positive number}

test session-set-parameters-values {signoff's value replaces the line's own and an empty one keeps it} -body {
    lassign [dz::session::set_parameters [vcsel_deck {*}$vcsel_lines] {vcsel_wn_ghz {} vcsel_xi 0.6}] deck values
    list $values [lsearch -all -inline -regexp [split $deck \n] {^\.param}]
} -result {{vcsel_wn_ghz 8.0 vcsel_xi 0.6} {{.param vcsel_wn_ghz=8.0} {.param vcsel_xi=0.6}}}

test session-set-parameters-case {a line in upper case with spaces round its equals sign is found} -body {
    lassign [dz::session::set_parameters [vcsel_deck ".PARAM VCSEL_XI = 0.45"] {vcsel_xi 0.6}] deck values
    list $values [lsearch -all -inline -regexp -nocase [split $deck \n] {^\.param}]
} -result {{vcsel_xi 0.6} {{.param vcsel_xi=0.6}}}

# signoff's header defines vcsel_xi as 0.3 before the bench's line, and the
# current source drives vcsel_xi amperes into 1 ohm
test session-set-parameters-last-definition {ngspice runs the deck on signoff's value, which the last definition carries} -body {
    set folder [file join $runs last_definition]
    write_file [file join $folder header.spice] ".param vcsel_xi=0.3\n"
    lassign [dz::session::set_parameters [vcsel_deck {*}$vcsel_lines] {vcsel_xi 0.6}] deck values
    set deck [join [list $deck ".control" "op" "print v(out)" ".endc" ".end"] \n]
    puts "running ngspice on a deck after a header that defines vcsel_xi"
    set output [run_ngspice $deck $folder]
    list [lindex [lsearch -all -inline -regexp [split $deck \n] {^\.param vcsel_xi=}] end] \
        [regexp -line -inline {^v\(out\) = \S+} $output]
} -result {{.param vcsel_xi=0.6} {{v(out) = 6.000000e-01}}}

# Run a bench with dummy files for signoff's header and netlist, one
# parameter set and the others unset, and an ngspice on the path that only
# leaves a mark where it is started. Returns the exit code, whether the
# output names the variable, whether ngspice started, whether run.spice was
# written, and the output.
proc run_garbled_bench {bench deck variable value} {
    build_target build/benches/$deck.spice
    set folder [file join $::runs garbled_$bench]
    file delete -force $folder
    set mark [file join $folder ngspice_started]
    write_file [file join $folder header.spice] "* dummy header\n"
    write_file [file join $folder netlist.spice] ".subckt equalizer a b\nR1 a b 1k\n.ends\n"
    write_file [file join $folder bin ngspice] "#!/bin/sh\ntouch '$mark'\nexit 1\n"
    file attributes [file join $folder bin ngspice] -permissions 0755
    set command [list env -u SIGNOFF_VCSEL_WN_GHZ -u SIGNOFF_VCSEL_XI -u SIGNOFF_CM_DROP \
        -u SIGNOFF_EYE_VPP -u SIGNOFF_BW_FLOOR_GHZ \
        PATH=[file join $folder bin]:$::env(PATH) \
        SIGNOFF_DIR=[file join $folder run] SIGNOFF_VDD=1.5 \
        SIGNOFF_HEADER=[file join $folder header.spice] SIGNOFF_NETLIST=[file join $folder netlist.spice] \
        $variable=$value [info nameofexecutable] [file join $::root benches $bench.tcl]]
    puts "running the $bench bench with $variable=$value"
    set code 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : $status}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $code [string match *$variable* $output] [file exists $mark] \
        [file exists [file join $folder run run.spice]] [string trim $output]
}

test session-cascade-garbled-vcsel {the cascade bench stops on SIGNOFF_VCSEL_XI=abc before any ngspice run} -body {
    run_garbled_bench cascade cascade SIGNOFF_VCSEL_XI abc
} -result {1 1 0 0 {cascade: SIGNOFF_VCSEL_XI is 'abc', which is not a positive number}}

test session-cascade-garbled-cm-drop {the cascade bench stops on a common-mode drop that is no positive number} -body {
    lmap value {abc 0 -0.5} {
        run_garbled_bench cascade cascade SIGNOFF_CM_DROP $value
    }
} -result {{1 1 0 0 {cascade: SIGNOFF_CM_DROP is 'abc', which is not a positive number}} {1 1 0 0 {cascade: SIGNOFF_CM_DROP is '0', which is not a positive number}} {1 1 0 0 {cascade: SIGNOFF_CM_DROP is '-0.5', which is not a positive number}}}

test session-hold-garbled-cm-drop {the hold bench stops on a common-mode drop that is no positive number} -body {
    lmap value {abc 0 -0.5} {
        run_garbled_bench hold cascade SIGNOFF_CM_DROP $value
    }
} -result {{1 1 0 0 {hold: SIGNOFF_CM_DROP is 'abc', which is not a positive number}} {1 1 0 0 {hold: SIGNOFF_CM_DROP is '0', which is not a positive number}} {1 1 0 0 {hold: SIGNOFF_CM_DROP is '-0.5', which is not a positive number}}}

test session-eye-garbled-vpp {the eye bench stops on a swing that is no positive number} -body {
    lmap value {abc 0 -0.5} {
        run_garbled_bench eye eye SIGNOFF_EYE_VPP $value
    }
} -result {{1 1 0 0 {eye: SIGNOFF_EYE_VPP is 'abc', which is not a positive number}} {1 1 0 0 {eye: SIGNOFF_EYE_VPP is '0', which is not a positive number}} {1 1 0 0 {eye: SIGNOFF_EYE_VPP is '-0.5', which is not a positive number}}}

cleanupTests
