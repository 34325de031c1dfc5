# Tuning bench of the equalizer

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root model] $here
package require deltazeros::session

# Hold the bench to 250 AC runs. It takes at most 248: the P trim's 7 runs
# and its check run, 32 codes by 6 ITUNE values (192), and up to 48 for
# bisection, 4 steps on at most three codes at each of the four ends.
set dz::session::limit 250

# Sweep at 20 points a decade. The fit takes 53 samples for its 12 unknowns,
# the figures agree with 40 points a decade to 1e-4, and the bench runs in
# two thirds of the time.
set dz::session::sweep {ac dec 20 100meg 60g}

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

if {[catch {dz::figures::tuning_search measure $dz::figures::tuning_codes \
        $dz::figures::tuning_itunes $dz::figures::tuning_steps say} measured]} {
    stop $measured
}
dz::session::stop
say "ac_runs = $dz::session::runs"
say "p_code = [dict get $trim code]"

# Print the figures from the points fitted during the search. They are the
# points that tuning_post.tcl fits again from the folder.
if {[catch {dz::figures::tuning_report $measured} output]} {
    stop $output
}
say $output
exit 0
