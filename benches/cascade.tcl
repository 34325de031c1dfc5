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

dz::session::cascade_runs

# Name the VCSEL and the input common mode
dict with dz::session::bench_parameters {
    say [format "VCSEL: wn/2pi %g GHz, xi %g; input common mode VDD - %g V" \
        $vcsel_wn_ghz $vcsel_xi $cm_drop]
}

# Trim, then calibrate from a coarse pass over every Z code
if {[catch {dz::session::calibrate say} calibration]} {
    stop $calibration
}
dz::session::stop
say "ac_runs = $dz::session::runs"
say "p_code = [dict get $calibration trim code]"

# Choose the setting and print its figures from the points written
if {[catch {exec tclsh [file join $here cascade_post.tcl] $folder 2>@1} output]} {
    stop $output
}
say $output
exit 0
