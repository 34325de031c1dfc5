# Cascade bench of the equalizer and a VCSEL

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root model] $here
package require deltazeros::session

proc stop {message} {
    dz::session::stop
    puts stderr "cascade: $message"
    exit 1
}

proc say {text} {
    puts $text
    flush stdout
}

if {[catch {dz::session::begin [file join $root build benches cascade.spice] \
        [list ".include [file join $here vcsel.spice]"] {vcsel_wn_ghz vcsel_xi cm_drop}} folder]} {
    stop $folder
}

# Hold the bench to 50 AC runs. The P trim takes 7 and its check one, the
# coarse pass 27 and the bisection 12, 47 in all.
set dz::session::sweep {ac dec 60 100meg 60g}
set dz::session::limit 50

# Name the VCSEL and the input common mode
dict with dz::session::bench_parameters {
    say [format "VCSEL: wn/2pi %g GHz, xi %g; input common mode VDD - %g V" \
        $vcsel_wn_ghz $vcsel_xi $cm_drop]
}

# Trim the low-pass pole onto the network's pole
if {[catch {dz::session::trim} trim]} {
    stop $trim
}
say [dz::session::describe_trim $trim]

# Measure the cascade at one setting
proc measure {code itune} {
    set file [dz::session::run_point cascade {v(light)} $code $itune]
    dz::figures::bandwidth [dz::session::samples $file]
}

# Calibrate from a coarse pass over every Z code
if {[catch {dz::figures::calibrate measure $dz::figures::calibration_codes \
        $dz::figures::calibration_itunes $dz::figures::calibration_steps say} message]} {
    stop $message
}
dz::session::stop
say "ac_runs = $dz::session::runs"
say "p_code = [dict get $trim code]"

# Choose the setting and print its figures from the points written
if {[catch {exec tclsh [file join $here cascade_post.tcl] $folder 2>@1} output]} {
    stop $output
}
say $output
exit 0
