# Gain compression of the equalizer

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root model] $here
package require deltazeros::session
package require deltazeros::compression

set netlist [file join $root build netlist equalizer.spice]
set bench [file join $root build benches cascade.spice]
set runs [file join $root build compression]

# Take the tt and slow corners of the sizing figures
set corners {
    tt   {mos tt res typ cap typ hbt typ temp 27}
    slow {mos ss res wcs cap wcs hbt wcs temp 85}
}

# Settle, then analyse whole periods at each drive frequency
set drives {
    1e9  {settle 2 analysed 2}
    10e9 {settle 10 analysed 4}
}
set steps_per_period 200

# Step the peak differential amplitude at the source in mV, the first as small signal
set amplitudes {10 25 50 75 100 141 175 200 250 300 350 400}

proc stop {message} {
    dz::session::stop
    puts stderr "compression: $message"
    exit 1
}

proc say {text} {
    puts $text
    flush stdout
}

# Drive Vin with a sine and measure the fundamental at the output and at the block's input.
# Vin carries half the differential amplitude, because Ein mirrors it onto the negative side.
proc measure {frequency amplitude settle analysed} {
    global steps_per_period
    set volts [expr {$amplitude * 1e-3}]
    dz::session::command [format {alter @vin[sin] = [ 0 %g %g ]} [expr {$volts / 2}] $frequency]

    set period [expr {1.0 / $frequency}]
    set start [expr {$settle * $period}]
    set stop [expr {($settle + $analysed) * $period}]
    set stem [format "f%gghz_a%gmv" [expr {$frequency * 1e-9}] $amplitude]
    dz::session::transient [expr {$period / $steps_per_period}] $stop \
        [list ${stem}_out.dat {v(outp)-v(outn)} ${stem}_in.dat {v(inp)-v(inn)}]
    set output [dz::compression::fundamental [dz::session::waveform ${stem}_out.dat] $frequency $start $analysed]
    set input [dz::compression::fundamental [dz::session::waveform ${stem}_in.dat] $frequency $start $analysed]

    # Drop the plots, because every transient keeps each node of the block
    dz::session::command "destroy all"
    dict create gain [expr {[dict get $output amplitude] / $volts}] \
        arriving [expr {[dict get $input amplitude] / $volts}]
}

# Say where the gain has moved 1 dB
proc describe {figures} {
    set amplitude [dict get $figures amplitude]
    switch -- [dict get $figures kind] {
        compression {format "1 dB compression at %.0f mV peak differential" $amplitude}
        expansion {format "1 dB expansion at %.0f mV peak differential" $amplitude}
        default {
            set last [lindex [dict get $figures levels] end 0]
            format "1 dB point beyond %g mV (within 1 dB at every amplitude)" $last
        }
    }
}

set commit unknown
catch {set commit [exec git -C $root rev-parse --short HEAD]}
say "compression of $netlist at commit $commit"
set started [clock seconds]

# Calibrate each corner, then step the amplitude at each frequency
set lines {}
if {[catch {
    foreach {name corner} $corners {
        say "== $name"
        set header [dz::session::corner_header [file join $runs $name.header.spice] $corner 1.5]
        set deck [dz::session::deck $bench $header $netlist [list ".include [file join $here vcsel.spice]"]]
        dz::session::start $deck [file join $runs $name]

        dz::session::cascade_runs
        set calibration [dz::session::calibrate say]
        set chosen [dict get $calibration chosen]
        lappend lines [format "%s: P code %d, Z code %d, ITUNE %g uA" $name [dict get $calibration trim code] \
            [dict get $chosen z_code] [dict get $chosen itune_ua]]

        foreach {frequency periods} $drives {
            set ghz [format %g [expr {$frequency * 1e-9}]]
            set table {}
            foreach amplitude $amplitudes {
                set point [measure $frequency $amplitude [dict get $periods settle] [dict get $periods analysed]]
                lappend table [list $amplitude [dict get $point gain]]
                say [format "%s %s GHz %3g mV: gain %.4f, %.1f%% of the drive at the block's input" \
                    $name $ghz $amplitude [dict get $point gain] [expr {100 * [dict get $point arriving]}]]
            }
            set figures [dz::compression::one_db_point $table]
            set levels [lmap level [dict get $figures levels] {
                format "%g mV %+.2f dB" {*}$level
            }]
            lappend lines [format "%s %s GHz: small-signal gain %.4f, %s" $name $ghz \
                [dict get $figures small_signal] [describe $figures]] \
                "    [join $levels {, }]"
            say [lindex $lines end-1]
        }
        dz::session::stop
    }
} message]} {
    stop $message
}

# Print the table
say "== compression"
foreach line $lines {
    say $line
}
say "run time [expr {[clock seconds] - $started}] s"
exit 0
