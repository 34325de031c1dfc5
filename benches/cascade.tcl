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
set peaking_limit 1.5

proc stop {message} {
    dz::session::stop
    puts stderr "cascade: $message"
    exit 1
}

proc say {text} {
    puts $text
    flush stdout
}

if {[catch {
    set bench [file join $root build benches cascade.spice]
    set folder [dz::session::environment SIGNOFF_DIR]
    set dz::session::vdd [dz::session::environment SIGNOFF_VDD]
    set deck [dz::session::deck $bench [dz::session::environment SIGNOFF_HEADER] \
        [dz::session::environment SIGNOFF_NETLIST] \
        [list ".include [file join $here vcsel.spice]"]]
    dz::session::start $deck $folder
} message]} {
    stop $message
}
set dz::session::sweep {ac dec 60 100meg 60g}
set dz::session::limit 30

# Trim the low-pass pole onto the network's pole
if {[catch {dz::session::trim} trim]} {
    stop $trim
}
say [format "trimmed P to code %d: stage-1 pole %.4g GHz against %.4g GHz" \
    [dict get $trim code] [dict get $trim pole] [dict get $trim target]]

# Measure the cascade at one setting
set points_file [open [file join $folder points.txt] w]
puts $points_file "# z_code itune_ua file"
proc measure {code itune} {
    global points_file
    set file [format "cascade_z%02d_i%.4f.dat" $code $itune]
    dz::session::set_code z 5 $code
    dz::session::set_itune $itune
    dz::session::ac [list $file {v(light)}]
    puts $points_file "$code $itune $file"
    flush $points_file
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
close $points_file
dz::session::stop
say "ac_runs = $dz::session::runs"
say "p_code = [dict get $trim code]"

# Choose the setting and print its figures from the points written
if {[catch {exec tclsh [file join $here cascade_post.tcl] $folder 2>@1} output]} {
    stop $output
}
say $output
exit 0
