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
if {[catch {dz::figures::fit_points $responses} points]} {
    stop $points
}
puts [dz::figures::tuning_report $points]
exit 0
