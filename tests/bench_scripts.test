# Bench scripts on a stand-in equalizer

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require deltazeros::session
package require deltazeros::figures
package require deltazeros::eye
package require deltazeros::block

set runs [file join $root build tests bench_scripts]
file delete -force $runs
file mkdir $runs
set standin [file join $root tests cases standin_bench.spice]
set kelvin 273.15

# Write a corner header for the stand-in, which holds no device of the kit
proc standin_header {celsius} {
    write_file [file join $::runs header_$celsius.spice] \
        "* Stand-in corner at $celsius C\n.temp $celsius\n.param vdd=1.5\n"
}

# Run a bench script as signoff would, on the stand-in, and return its run
# folder and output. Bench parameters that the caller's environment may set
# are cleared, so only the ones given reach the bench.
proc run_bench {bench deck header parameters} {
    build_target build/benches/$deck.spice
    set folder [file join $::runs $bench]
    file delete -force $folder
    set command [list env -u SIGNOFF_VCSEL_WN_GHZ -u SIGNOFF_VCSEL_XI -u SIGNOFF_CM_DROP \
        -u SIGNOFF_EYE_VPP -u SIGNOFF_BW_FLOOR_GHZ \
        SIGNOFF_DIR=$folder SIGNOFF_VDD=1.5 SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$::standin \
        {*}$parameters [info nameofexecutable] [file join $::root benches $bench.tcl]]
    puts "running the $bench bench on the stand-in"
    set failed [catch {exec {*}$command 2>@1} output]
    puts $output
    if {$failed} {
        error "the $bench bench failed on the stand-in (see its output above)"
    }
    list $folder $output
}

# Run the eye bench once for every test that reads it
proc eye_run {} {
    global eye_run
    if {![info exists eye_run]} {
        set eye_run [run_bench eye eye [standin_header 27] {SIGNOFF_EYE_VPP=0.4}]
    }
    return $eye_run
}

# Print a figure against the value worked out here and tell whether they agree
proc agrees {name printed worked text} {
    puts [format "%s: %s printed, %s %s" $name $printed $worked $text]
    expr {$printed eq $worked}
}

# Eye bench
# The stand-in's offset still settles during bits 127 to 253, so an eye
# judged from bit 128 drops the worst transition and the longest run of
# ones of that period and reads otherwise.
test bench-eye-first-bit {the eye bench judges its light from bit 127, one of three PRBS7 periods dropped} -body {
    lassign [eye_run] folder output
    set dz::session::folder $folder
    set record [dz::session::waveform light.dat]
    set bits [concat {*}[lrepeat 3 [dz::eye::prbs7]]]
    foreach first {127 128} {
        set eye [dz::eye::measure $record $bits 25e-12 $first]
        set height($first) [format %.4f [dict get $eye height]]
        set width($first) [format %.4f [dict get $eye width_ui]]
        puts "light judged from bit $first: height $height($first), width $width($first) UI"
    }
    list [agrees eye_height [format %.4f [read_figure $output eye_height]] $height(127) "from bit 127"] \
        [agrees eye_width_ui [format %.4f [read_figure $output eye_width_ui]] $width(127) "from bit 127"] \
        [expr {$height(127) ne $height(128) || $width(127) ne $width(128)}]
} -result {1 1 1}

test bench-eye-least-vcb {the eye bench prints the least collector-base voltage of both high-pass halves} -body {
    lassign [eye_run] folder output
    set dz::session::folder $folder
    set values {}
    foreach file {vcb_p.dat vcb_n.dat} {
        foreach pair [dz::session::waveform $file] {
            lappend values [lindex $pair 1]
        }
    }
    set least [format %.4f [tcl::mathfunc::min {*}$values]]
    set greatest [format %.4f [tcl::mathfunc::max {*}$values]]
    puts "collector-base voltage over both records: $least to $greatest V"
    list [agrees vcb_hp_min_v [format %.4f [read_figure $output vcb_hp_min_v]] $least "as the least"] \
        [expr {$least ne $greatest}]
} -result {1 1}

# Hold bench
# The stand-in's gain is proportional to absolute temperature and the
# header's .temp 60 is none of the bench's temperatures, so the 0.1 GHz value
# of each response (its real part, which the PTAT factor scales as it does
# the whole response) reads the temperature of its run. The reference is the
# chosen setting run here on a header at 27 C, without set_temperature.
proc reference_value {code p_code itune} {
    set deck [dz::session::deck [file join $::root build benches cascade.spice] [standin_header 27] \
        $::standin [list ".include [file join $::root benches vcsel.spice]"]]
    set dz::session::vdd 1.5
    puts "running the chosen setting at the header's 27 C for the reference"
    dz::session::start $deck [file join $::runs hold_reference]
    dz::session::set_code p 4 $p_code
    dz::session::set_code z 5 $code
    dz::session::set_itune $itune
    dz::session::ac [list reference.dat {v(light)}]
    set value [dz::block::low_frequency [dz::session::samples reference.dat]]
    dz::session::stop
    return $value
}

test bench-hold-temperatures {the hold bench calibrates at 27 C and runs the chosen setting at -40 and 85 C} -body {
    lassign [run_bench hold cascade [standin_header 60] {}] folder output
    set code [expr {int([read_figure $output z_code])}]
    set p_code [expr {int([read_figure $output p_code])}]
    set itune [lindex [regexp -line -inline {^itune_ua = (\S+)$} $output] 1]
    set reference [reference_value $code $p_code $itune]
    set dz::session::folder $folder

    # Check each run of the chosen setting
    set results {}
    foreach line [split [dz::session::read_text [file join $folder points.txt]] \n] {
        lassign [regexp -all -inline {\S+} $line] listed_code listed_itune file
        if {$listed_code ne $code || $listed_itune ne $itune} continue
        set stem [lindex [regexp -inline {^(.*)_z[0-9]+_i} $file] 1]
        set celsius [dict get {cascade 27 hold_cold -40 hold_hot 85} $stem]
        set expected [expr {$reference * ($celsius + $::kelvin) / (27 + $::kelvin)}]
        lappend results $stem [verdict [dz::block::low_frequency [dz::session::samples $file]] $expected 1e-5 \
            "at 0.1 GHz, $file read against $celsius C"]
    }
    set results
} -cleanup {
    dz::session::stop
} -match glob -result {cascade {within: *} hold_cold {within: *} hold_hot {within: *}}

# Cascade calibration with the session stubbed
# The trim, each run and each command to ngspice are replaced. A run writes
# a first-order response whose pole rises with the Z code and ITUNE, so
# every setting is flat and the calibration takes the widest.
set stubbed {trim run_point command}

# Stub the session, keeping its own procedures
proc stub_session {} {
    foreach name $::stubbed {
        rename ::dz::session::$name ::dz::session::kept_$name
    }
    set ::calls {}
    set ::commands {}
    set ::coarse {}
    set ::kept_folder $dz::session::folder
    set dz::session::folder [file join $::runs calibrate_stubbed]
    file mkdir $dz::session::folder

    proc ::dz::session::trim {} {
        dict create code 9 pole 20.0 runs 5 target 20.0
    }
    proc ::dz::session::command {text} {
        lappend ::commands $text
        return {}
    }
    proc ::dz::session::run_point {stem expression code itune} {
        lappend ::calls [list $stem $expression $code $itune]
        set file [format "%s_z%02d_i%.4f.dat" $stem $code $itune]
        set pole [expr {5.0 + 0.25 * $code + log($itune)}]
        set lines {}
        for {set step 0} {$step <= 55} {incr step} {
            set f [expr {0.1 * pow(10.0, $step / 20.0)}]
            set response [dz::cx::div {1.0 0.0} [list 1.0 [expr {$f / $pole}]]]
            lappend lines [format " %.8e %.8e %.8e" [expr {$f * 1e9}] {*}$response]
        }
        write_file [file join $dz::session::folder $file] "[join $lines \n]\n"
        return $file
    }
}

# Put back the session's own procedures and folder
proc restore_session {} {
    foreach name $::stubbed {
        rename ::dz::session::$name {}
        rename ::dz::session::kept_$name ::dz::session::$name
    }
    set dz::session::folder $::kept_folder
}

# Note the number of runs when the coarse pass ends
proc note_report {line} {
    puts "calibration: $line"
    if {[regexp {^measured [0-9]+ coarse settings$} $line]} {
        set ::coarse [llength $::calls]
    }
}

test session-calibrate-coarse-grid {the calibration's coarse pass runs the 9 calibration codes at 2.5, 10 and 50 uA} -setup {
    stub_session
} -body {
    dz::session::calibrate note_report
    set grid [dict create]
    foreach call [lrange $::calls 0 $::coarse-1] {
        lassign $call stem expression code itune
        dict lappend grid $code $itune
    }
    puts "coarse pass of $::coarse runs: $grid"
    list $::coarse [dict keys $grid] [lsort -unique [dict values $grid]]
} -cleanup {
    restore_session
} -result {27 {0 4 8 12 16 20 24 28 31} {{2.5 10 50}}}

test session-calibrate-light {every run of the calibration measures v(light) into a cascade file and the widest setting is set} -setup {
    stub_session
} -body {
    set chosen [dict get [dz::session::calibrate note_report] chosen]
    set expressions [lsort -unique [lmap call $::calls {lrange $call 0 1}]]
    puts "[llength $::calls] runs, stems and expressions: $expressions"
    list $expressions [dict get $chosen z_code] [dict get $chosen itune_ua] [lrange $::commands end-5 end]
} -cleanup {
    restore_session
} -result {{{cascade v(light)}} 31 50 {{alter vz0 dc=1.5} {alter vz1 dc=1.5} {alter vz2 dc=1.5} {alter vz3 dc=1.5} {alter vz4 dc=1.5} {alter vitune dc=50}}}

# Tuning lists
# The tuning bench's 250 runs allow for 7 trim runs and a check, 192 grid
# points and 48 of bisection, which these lists give
test figures-tuning-lists {the tuning search runs every Z code from 0 to 31 at six ITUNE values with 4 steps} -body {
    list $dz::figures::tuning_codes $dz::figures::tuning_itunes $dz::figures::tuning_steps
} -result {{0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31} {2 5 10 20 45 100} 4}

cleanupTests
