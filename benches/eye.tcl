# Eye bench of the equalizer and a VCSEL

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root model] $here
package require deltazeros::session
package require deltazeros::eye

proc stop {message} {
    dz::session::stop
    puts stderr "eye: $message"
    exit 1
}

proc say {text} {
    puts $text
    flush stdout
}

# Three periods of PRBS7 at 40 Gb/s, the first one dropped
set bit_time 25e-12
set edge 5e-12
set bits [concat {*}[lrepeat 3 [dz::eye::prbs7]]]
set first_bit 127
set stop_time [expr {([llength $bits] + 4) * $bit_time}]
set step 1e-12

# Start the stream at 0 V, so that the operating point and the AC runs of
# the calibration see no offset, and reach the first bit's level within one edge
set points [dz::eye::pwl $bits $bit_time $edge -1 1]
set points [list 0 0 $edge [lindex $points 1] {*}[lrange $points 2 end]]
set lines {}
foreach {time level} $points {
    lappend lines [format "+ %.6g %g" $time $level]
}
set source [list "Vbits bits 0 pwl(" {*}$lines "+ )"]

if {[catch {dz::session::begin [file join $root build benches eye.spice] \
        [list ".include [file join $here vcsel.spice]" {*}$source] \
        {vcsel_wn_ghz vcsel_xi cm_drop eye_vpp}} folder]} {
    stop $folder
}
dz::session::cascade_runs
dict with dz::session::bench_parameters {
    say [format "VCSEL: wn/2pi %g GHz, xi %g; input common mode VDD - %g V; %g V peak to peak differential" \
        $vcsel_wn_ghz $vcsel_xi $cm_drop $eye_vpp]
}

# Calibrate on the cascade, as the cascade bench does
if {[catch {dz::session::calibrate say} calibration]} {
    stop $calibration
}
set chosen [dict get $calibration chosen]

# Send the bits through the calibrated setting
set outputs {
    light.dat {v(light)}
    direct.dat {v(direct)}
    vcb_p.dat {v(outn)-v(xdut.xhp.bp)}
    vcb_n.dat {v(outp)-v(xdut.xhp.bn)}
}
if {[catch {dz::session::transient $step $stop_time $outputs} message]} {
    stop $message
}
dz::session::stop
say "ac_runs = $dz::session::runs"
say "p_code = [dict get $calibration trim code]"
say "z_code = [dict get $chosen z_code]"
say "itune_ua = [dict get $chosen itune_ua]"
if {[dict exists $chosen bw_ghz]} {
    say "cascade_bw_ghz = [dict get $chosen bw_ghz]"
}
say "cascade_peaking_db = [dict get $chosen peaking_db]"

# Measure both eyes. An output that does not respond has no eye, which fails
# the rows by their missing figures; any other error is a broken run.
foreach {name file} {eye light.dat direct direct.dat} {
    if {[catch {dz::session::waveform $file} record]} {
        stop $record
    }
    if {[catch {dz::eye::measure $record $bits $bit_time $first_bit} eye options]} {
        if {[dict get $options -errorcode] ne {DZ EYE FLAT}} {
            stop "$file: $eye"
        }
        say "${name}_height: not measured, $eye"
        say "${name}_width_ui: not measured, $eye"
        continue
    }
    say [format "%s: latency %.2f ps, ones down to %.4g V, zeros up to %.4g V, settled swing %.4g V%s" \
        $name [expr {[dict get $eye latency] * 1e12}] [dict get $eye one_min] [dict get $eye zero_max] \
        [dict get $eye swing] [expr {[dict get $eye inverted] ? ", inverted against the bits" : ""}]]
    say "${name}_height = [format %.4f [dict get $eye height]]"
    say "${name}_width_ui = [format %.4f [dict get $eye width_ui]]"
}

# Print the high-pass pair's least collector-base voltage over the record
set least {}
foreach file {vcb_p.dat vcb_n.dat} {
    if {[catch {dz::session::waveform $file} pairs]} {
        stop $pairs
    }
    foreach pair $pairs {
        set value [lindex $pair 1]
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
}
say "vcb_hp_min_v = [format %.4f $least]"
exit 0
