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

if {[catch {
    set bench [file join $root build benches tuning.spice]
    set folder [dz::session::environment SIGNOFF_DIR]
    set dz::session::vdd [dz::session::environment SIGNOFF_VDD]
    set deck [dz::session::deck $bench [dz::session::environment SIGNOFF_HEADER] \
        [dz::session::environment SIGNOFF_NETLIST]]
    dz::session::start $deck $folder
} message]} {
    stop $message
}

# Trim the low-pass pole onto the network's pole
if {[catch {dz::session::trim} trim]} {
    stop $trim
}
say [format "trimmed P to code %d: stage-1 pole %.4g GHz against %.4g GHz" \
    [dict get $trim code] [dict get $trim pole] [dict get $trim target]]

# Measure one point: run, write, fit
set points_file [open [file join $folder points.txt] w]
puts $points_file "# z_code itune_ua file"
proc measure {code itune} {
    global points_file
    set file [format "tuning_z%02d_i%.4f.dat" $code $itune]
    dz::session::set_code z 5 $code
    dz::session::set_itune $itune
    dz::session::ac [list $file {v(outp)-v(outn)}]
    puts $points_file "$code $itune $file"
    flush $points_file
    set response [dict create samples [dz::session::samples $file] where $file]
    set point [lindex [dz::figures::fit_points [list $response]] 0]
    dict remove $point where
}

if {[catch {dz::figures::tuning_search measure $zcodes $itunes $steps say} measured]} {
    stop $measured
}
close $points_file
dz::session::stop
say "ac_runs = $dz::session::runs"
say "p_code = [dict get $trim code]"

# Print the figures from the points written
if {[catch {exec tclsh [file join $here tuning_post.tcl] $folder 2>@1} output]} {
    stop $output
}
say $output
exit 0
