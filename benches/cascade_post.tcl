# Cascade bandwidth figures of a run folder

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] model] $here
package require deltazeros::figures

# Stop on input that cannot be read
proc stop {message} {
    puts stderr "cascade_post: $message"
    exit 1
}

if {[llength $argv] != 1} {
    stop "usage: tclsh benches/cascade_post.tcl DIR"
}
set folder [lindex $argv 0]

# Check the bandwidth floor where sign-off sets one
set floor {}
if {[info exists env(SIGNOFF_BW_FLOOR_GHZ)]} {
    set floor $env(SIGNOFF_BW_FLOOR_GHZ)
    if {![dz::figures::is_number $floor]} {
        stop "SIGNOFF_BW_FLOOR_GHZ is '$floor', which is not a number"
    }
}

# Read the responses
if {[catch {dz::figures::read_responses $folder} responses]} {
    stop $responses
}
puts "read [llength $responses] responses from $folder"
flush stdout

# Measure bandwidth and peaking of each setting
set settings {}
foreach response $responses {
    if {[catch {dz::figures::bandwidth [dict get $response samples]} figures]} {
        stop "[dict get $response where]: $figures"
    }
    lappend settings [dict merge [dict remove $response samples] $figures]
}
puts "measured the bandwidth of [llength $settings] settings"

# Choose the setting by the calibration rule
set chosen [dz::figures::choose $settings]
if {[dict get $chosen within_db] eq ""} {
    puts "no setting stays within $dz::figures::peaking_limit_db dB of its 0.1 GHz value, so the least peaking one is taken"
} elseif {[dict get $chosen within_db] > $dz::figures::flat_limit_db} {
    puts "no setting stays within $dz::figures::flat_limit_db dB of its 0.1 GHz value, so the limit is $dz::figures::peaking_limit_db dB"
}
puts [format "chose Z code %d, ITUNE %g uA" [dict get $chosen z_code] [dict get $chosen itune_ua]]

# Print the chosen setting's figures
set figures [dict create]
if {[dict exists $chosen bw_ghz]} {
    dict set figures bw_ghz [dict create value [dict get $chosen bw_ghz]]
} else {
    dict set figures bw_ghz [dict create reason [dict get $chosen reason]]
}
dict set figures peaking_db [dict create value [dict get $chosen peaking_db]]
dict set figures dip_db [dict create value [dict get $chosen dip_db]]
dict set figures z_code [dict create value [dict get $chosen z_code]]
dict set figures itune_ua [dict create value [dict get $chosen itune_ua]]
if {$floor ne ""} {
    if {[dict exists $chosen bw_ghz]} {
        dict set figures bw_pass [dict create value [dz::figures::bw_pass [dict get $chosen bw_ghz] $floor]]
    } else {
        dict set figures bw_pass [dict create reason "no bandwidth to hold against the $floor GHz floor"]
    }
}
puts [dz::figures::format_figures $figures]
exit 0
