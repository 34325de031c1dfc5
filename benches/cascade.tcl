# Cascade bench of the equalizer with the reference VCSEL

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root model] $here
package require deltazeros::session

# Calibration from a fixed start, at most 30 AC runs with the trim
set zcodes {3 0 6}
set itune_start 30.0
set itune_top 100.0
set steps 4
set peaking_limit $dz::figures::peaking_limit_db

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
        [list ".include [file join $here vcsel.spice]"]} folder]} {
    stop $folder
}
set dz::session::sweep {ac dec 60 100meg 60g}
set dz::session::limit 30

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

# Bisect ITUNE on each Z code for the least ITUNE within the peaking limit
proc calibrate {code} {
    global itune_start itune_top steps peaking_limit
    set low 0.0
    set low_peaking [dict get [measure $code $low] peaking_db]
    set high $itune_start
    set high_peaking [dict get [measure $code $high] peaking_db]
    if {$high_peaking > $peaking_limit} {
        if {$low_peaking <= $peaking_limit} {
            say "Z code $code is within the limit at ITUNE 0"
            return
        }
        set low $high
        set high $itune_top
        set high_peaking [dict get [measure $code $high] peaking_db]
        if {$high_peaking > $peaking_limit} {
            say "Z code $code peaks more than $peaking_limit dB at ITUNE $itune_start and $itune_top uA"
            return
        }
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [measure $code $middle] peaking_db] > $peaking_limit} {
            set low $middle
        } else {
            set high $middle
        }
    }
    say [format "Z code %d: peaking limit between ITUNE %.4g and %.4g uA" $code $low $high]
}

if {[catch {
    foreach code $zcodes {
        calibrate $code
    }
} message]} {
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
