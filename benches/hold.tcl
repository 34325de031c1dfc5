# Temperature hold bench of the cascade

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root model] $here
package require deltazeros::session

proc stop {message} {
    dz::session::stop
    puts stderr "hold: $message"
    exit 1
}

proc say {text} {
    puts $text
    flush stdout
}

if {[catch {dz::session::begin [file join $root build benches cascade.spice] \
        [list ".include [file join $here vcsel.spice]"] {vcsel_wn_ghz vcsel_xi cm_drop}} folder]} {
    stop $folder
}

# Hold the bench to the cascade's 50 AC runs: the calibration's 47 at 27 C,
# then one run at each held temperature
dz::session::cascade_runs
set calibration_temperature 27
set held {cold -40 hot 85}

# Calibrate at 27 C, whatever the corner's own temperature
if {[catch {
    dz::session::set_temperature $calibration_temperature
    dz::session::calibrate say
} calibration]} {
    stop $calibration
}
set chosen [dict get $calibration chosen]
say "calibrated at $calibration_temperature C"

# Run the same setting cold and hot
set figures [dict create]
foreach {name celsius} $held {
    if {[catch {
        dz::session::set_temperature $celsius
        set file [dz::session::run_point hold_$name {v(light)} [dict get $chosen z_code] [dict get $chosen itune_ua]]
        dz::figures::bandwidth [dz::session::samples $file]
    } result]} {
        stop $result
    }
    dict set figures $name $result
}
dz::session::stop

say "ac_runs = $dz::session::runs"
say "p_code = [dict get $calibration trim code]"
say "z_code = [dict get $chosen z_code]"
say "itune_ua = [dict get $chosen itune_ua]"
foreach key {bw_ghz peaking_db dip_db} {
    if {[dict exists $chosen $key]} {
        say "calibrated_$key = [dict get $chosen $key]"
    }
}

# Print each held temperature's figures; a response that stays above -3 dB
# over the sweep has no bandwidth, and its reason is printed instead
foreach {name celsius} $held {
    set result [dict get $figures $name]
    if {[dict exists $result bw_ghz]} {
        say "bw_${name}_ghz = [dict get $result bw_ghz]"
    } else {
        say "bw_${name}_ghz: not measured, [dict get $result reason]"
    }
    say "peaking_${name}_db = [dict get $result peaking_db]"
    say "dip_${name}_db = [dict get $result dip_db]"
}
exit 0
