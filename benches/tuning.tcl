# Tuning bench of the equalizer

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root model] $here
package require deltazeros::session

# Grid and refinement of the search, at most 100 AC runs with the trim
set zcodes {0 5 10 16 21 26 31}
set itunes {2 5 10 20 45 100}
set steps 4

proc stop {message} {
    dz::session::stop
    puts stderr "tuning: $message"
    exit 1
}

proc say {text} {
    puts $text
    flush stdout
}

if {[catch {dz::session::begin [file join $root build benches tuning.spice]} folder]} {
    stop $folder
}

# Trim the low-pass pole onto the network's pole
if {[catch {dz::session::trim} trim]} {
    stop $trim
}
say [dz::session::describe_trim $trim]

# Measure one point: run, write, fit
proc measure {code itune} {
    set file [dz::session::run_point tuning {v(outp)-v(outn)} $code $itune]
    set response [dict create samples [dz::session::samples $file] where $file]
    set point [lindex [dz::figures::fit_points [list $response]] 0]
    dict remove $point where
}

if {[catch {dz::figures::tuning_search measure $zcodes $itunes $steps say} measured]} {
    stop $measured
}
dz::session::stop
say "ac_runs = $dz::session::runs"
say "p_code = [dict get $trim code]"

# Print the figures from the points written
if {[catch {exec tclsh [file join $here tuning_post.tcl] $folder 2>@1} output]} {
    stop $output
}
say $output
exit 0
