# Tuning range figures of a run folder

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] model] $here
package require deltazeros::figures

# Stop on input that cannot be read
proc stop {message} {
    puts stderr "tuning_post: $message"
    exit 1
}

if {[llength $argv] != 1} {
    stop "usage: tclsh benches/tuning_post.tcl DIR"
}
set folder [lindex $argv 0]

# Read the responses
if {[catch {dz::figures::read_responses $folder} responses]} {
    stop $responses
}
puts "read [llength $responses] responses from $folder"
flush stdout

# Fit the complex zeros of each response
set points {}
set fitted 0
foreach response $responses {
    if {[catch {dz::figures::fit_points [list $response]} result]} {
        stop $result
    }
    set point [lindex $result 0]
    if {[dict exists $point wn]} {
        incr fitted
    } else {
        puts [format "fit failed at Z code %d, ITUNE %g uA (%s): %s" \
            [dict get $point z_code] [dict get $point itune_ua] \
            [file tail [dict get $point file]] [dict get $point reason]]
        flush stdout
    }
    lappend points $point
}
puts "fitted $fitted of [llength $points] responses"

# Print the tuning range
puts [dz::figures::format_figures [dz::figures::tuning_figures $points]]

# Print the edges of the (wn, xi) box from the same points
puts [dz::figures::format_figures [dz::figures::box_figures $points]]
exit 0
