# Cascade calibration on a model

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require deltazeros::figures

set coarse_codes {0 4 8 12 16 20 24 28 31}
set coarse_itunes {2.5 10 50}

# Give the figures of a setting by a simple law. Peaking falls with ITUNE and
# reaches 1 dB at 20 + code/2 uA, the dip is depth exp(-decay code) with
# extra dB more over the whole sweep, and the bandwidth moves by slope GHz
# per code and falls with ITUNE.
proc model {shape code itune} {
    dict with shape {}
    set dip [expr {$depth * exp(-$decay * $code)}]
    dict create bw_ghz [expr {30.0 + $slope * $code - 3.0 * log($itune)}] \
        peaking_db [expr {sqrt((20.0 + 0.5 * $code) / $itune)}] \
        dip_db $dip sweep_dip_db [expr {$dip + $extra}]
}

# The dip falls through 1 dB between codes 8 and 12 and the low codes are wider
set falling_dip {depth 3.0 decay 0.125 slope -0.2 extra 0.0}

# Every code is flat in band, the high codes are wider and the sweep dips 1.5 dB
set top_best {depth 0.5 decay 0.0 slope 0.2 extra 1.0}

# Every code is flat and the low codes are wider
set bottom_best {depth 0.5 decay 0.0 slope -0.2 extra 0.0}

# The dip falls with the code and the high codes are wider
set rising_width {depth 3.0 decay 0.125 slope 0.2 extra 0.0}

# No code is within 1 dB, because every response dips 1.2 dB
set deep_dip {depth 1.2 decay 0.0 slope 0.2 extra 0.0}

# Count the runs of a measure and stop it at its budget, as the session does
proc counted {budget measure code itune} {
    if {$::runs_used >= $budget} {
        error "the model has used its $budget runs"
    }
    incr ::runs_used
    {*}$measure $code $itune
}

# Calibrate with a budget and keep the reports
proc run_calibration {shape {budget 1000}} {
    set ::runs_used 0
    set ::reports {}
    dz::figures::calibrate [list counted $budget [list model $shape]] $::coarse_codes $::coarse_itunes 4 \
        {lappend ::reports}
}

# Work out the geometric midpoints of one code's bisection from 10 to 50 uA
proc midpoints {shape code steps} {
    set low 10.0
    set high 50.0
    set found {}
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lappend found $middle
        if {[dict get [model $shape $code $middle] peaking_db] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $found
}

# List settings as sorted "code itune" keys
proc keys {settings} {
    lsort [lmap setting $settings {
        format "%d %.6g" [dict get $setting z_code] [dict get $setting itune_ua]
    }]
}

# The coarse grid, then the midpoints on each bisected code
proc expected_keys {shape bisected} {
    set found {}
    foreach code $::coarse_codes {
        foreach itune $::coarse_itunes {
            lappend found [format "%d %.6g" $code $itune]
        }
    }
    foreach code $bisected {
        foreach itune [midpoints $shape $code 4] {
            lappend found [format "%d %.6g" $code $itune]
        }
    }
    lsort $found
}

# Give the codes of the bisections after the coarse pass, in their order
proc bisected_codes {settings coarse_count} {
    set order {}
    foreach setting [lrange $settings $coarse_count end] {
        if {[lindex $order end] ne [dict get $setting z_code]} {
            lappend order [dict get $setting z_code]
        }
    }
    return $order
}

proc codes_of {settings} {
    lsort -integer -unique [lmap setting $settings {dict get $setting z_code}]
}

puts "calibrating the model cascade"

# Code 12 is the widest with a dip under 1 dB. Code 8 dips 1.10 dB and code
# 12 0.67 dB, and the line through the logarithms of the two dips reaches
# 1 dB at code 8.79, so code 9 is the third.
test calibration-measured-set {the calibration measures the coarse grid, then four midpoints on codes 12, 8 and 9} -body {
    set settings [run_calibration $falling_dip]
    list [llength $settings] $::runs_used [expr {[keys $settings] eq [expected_keys $falling_dip {12 8 9}]}] \
        [lsearch -inline -glob $::reports {best coarse*}] \
        [llength [lsort -unique [keys $settings]]]
} -result {39 39 1 {best coarse Z code 12} 39}

test calibration-measured-order {the coarse grid comes first and the bisections follow code by code} -body {
    set settings [run_calibration $falling_dip]
    list [expr {[lsort [keys [lrange $settings 0 26]]] eq [expected_keys $falling_dip {}]}] \
        [bisected_codes $settings 27]
} -result {1 {12 8 9}}

test calibration-chosen {choose takes code 9, which dips 0.97 dB, at the least ITUNE found within 1 dB} -body {
    set chosen [dz::figures::choose [run_calibration $falling_dip]]
    set edge [lindex [lsort -real [lmap itune [midpoints $falling_dip 9 4] {
        if {[dict get [model $falling_dip 9 $itune] peaking_db] <= 1.0} {set itune} else continue
    }]] 0]
    list [dict get $chosen z_code] [format %.6g [dict get $chosen itune_ua]] [format %.6g $edge] \
        [dict get $chosen within_db]
} -result {9 24.727 24.727 1.0}

# The walk from code 31 turns upward, because the sweep dips 1.5 dB there
test calibration-top-code {a best coarse code at the top of the range measures no code above it and ends} -body {
    set settings [run_calibration $top_best]
    list [llength $settings] [lindex [codes_of $settings] end] \
        [expr {[keys $settings] eq [expected_keys $top_best 31]}] \
        [lsearch -inline -glob $::reports {best coarse*}] [lindex $::reports end]
} -result {31 31 1 {best coarse Z code 31} {Z code 31: peaking within 1 dB from ITUNE 36.98 uA, where the dip over the sweep is 1.5 dB}}

# Below two flat codes the walk goes at most two coarse steps down
test calibration-top-code-walks-down {a flat top code sends the walk down to codes 27 and 19, none above 31} -body {
    set settings [run_calibration $rising_width]
    list [llength $settings] [lindex [codes_of $settings] end] \
        [expr {[keys $settings] eq [expected_keys $rising_width {31 27 19}]}] \
        [dict get [dz::figures::choose $settings] z_code]
} -result {39 31 1 31}

test calibration-bottom-code {a best coarse code at the bottom of the range measures no code below it and ends} -body {
    set settings [run_calibration $bottom_best]
    list [llength $settings] [lindex [codes_of $settings] 0] \
        [expr {[keys $settings] eq [expected_keys $bottom_best 0]}] \
        [lsearch -inline -glob $::reports {best coarse*}] \
        [dict get [dz::figures::choose $settings] z_code]
} -result {31 0 1 {best coarse Z code 0} 0}

test calibration-nothing-flat {where every response dips 1.2 dB the setting is taken within 1.5 dB} -body {
    set settings [run_calibration $deep_dip]
    set chosen [dz::figures::choose $settings]
    list [llength $settings] [dict get $chosen z_code] [format %.4g [dict get $chosen itune_ua]] \
        [dict get $chosen within_db]
} -result {31 31 22.36 1.5}

# Settings measured, as "code itune" in the order of measurement
proc measured_order {settings} {
    lmap setting $settings {
        format "%d %.6g" [dict get $setting z_code] [dict get $setting itune_ua]
    }
}

# Every code peaks 3 dB below the first midpoint of 10 and 50 uA, exactly
# 1 dB on it and 0.5 dB above it, and code 0 is the widest
proc exact_midpoint {code itune} {
    set middle [expr {sqrt(10.0 * 50.0)}]
    set peaking [expr {$itune < $middle ? 3.0 : ($itune == $middle ? 1.0 : 0.5)}]
    dict create bw_ghz [expr {30.0 - 0.1 * $code - log($itune)}] peaking_db $peaking \
        dip_db 0.5 sweep_dip_db 0.5
}

test calibration-midpoint-at-limit {a midpoint that peaks exactly 1 dB is flat, so the next midpoint lies below it} -body {
    set settings [dz::figures::calibrate exact_midpoint {0 4 8} $coarse_itunes 2 {apply {{line} {}}}]
    lrange [measured_order $settings] 9 end
} -result {{0 22.3607} {0 14.9535}}

# Peaking reaches 1 dB at 20 uA on every code, code 8 is the widest, and the
# sweep dips exactly 1 dB at code 8 and 2 dB elsewhere
proc exact_dip {code itune} {
    dict create bw_ghz [expr {30.0 - abs($code - 8) - 3.0 * log($itune)}] \
        peaking_db [expr {sqrt(20.0 / $itune)}] dip_db 0.5 sweep_dip_db [expr {$code == 8 ? 1.0 : 2.0}]
}

test calibration-walk-dip-at-limit {a first code whose flat edge dips exactly 1 dB is flat, so the walk goes one coarse step down} -body {
    set settings [dz::figures::calibrate exact_dip {0 4 8 12 16} $coarse_itunes 4 {apply {{line} {}}}]
    lrange [bisected_codes $settings 15] 0 1
} -result {8 4}

# Budget of runs
puts "checking the budget of runs"

test calibration-bench-lists {the bench calibrates 9 codes at 3 ITUNE values with 4 steps} -body {
    list $dz::figures::calibration_codes $dz::figures::calibration_itunes $dz::figures::calibration_steps
} -result {{0 4 8 12 16 20 24 28 31} {2.5 10 50} 4}

test calibration-budget-held {the bench's lists finish within 39 runs on every model} -body {
    lmap shape [list $falling_dip $top_best $bottom_best $rising_width $deep_dip] {
        set ::runs_used 0
        dz::figures::calibrate [list counted 39 [list model $shape]] $dz::figures::calibration_codes \
            $dz::figures::calibration_itunes $dz::figures::calibration_steps {apply {{line} {}}}
        set ::runs_used
    }
} -result {39 31 31 39 31}

test calibration-budget-short {a budget one run below what the calibration needs stops it} -body {
    list [catch {run_calibration $falling_dip 38} message] $message $::runs_used \
        [catch {run_calibration $top_best 30} message] $message $::runs_used
} -result {1 {the model has used its 38 runs} 38 1 {the model has used its 30 runs} 30}

# Missing or garbled input
puts "checking broken input"

set broken_inputs {
    steps-fraction {0 4 8} {2.5 10 50} 2.5 {calibrate: steps '2.5' is not a whole number}
    steps-word {0 4 8} {2.5 10 50} four {calibrate: steps 'four' is not a whole number}
    steps-negative {0 4 8} {2.5 10 50} -1 {calibrate: steps '-1' is not a whole number}
    no-codes {} {2.5 10 50} 4 {calibrate: there are no Z codes}
    code-fraction {0 4.5 8} {2.5 10 50} 4 {calibrate: Z code '4.5' is not a whole number}
    code-word {0 four 8} {2.5 10 50} 4 {calibrate: Z code 'four' is not a whole number}
    itune-zero {0 4 8} {0 10 50} 4 {calibrate: ITUNE '0' is not a positive number}
    itune-negative {0 4 8} {-2.5 10 50} 4 {calibrate: ITUNE '-2.5' is not a positive number}
    itune-word {0 4 8} {2.5 ten 50} 4 {calibrate: ITUNE 'ten' is not a number}
    code-twice {0 4 4 8} {2.5 10 50} 4 {calibrate: a Z code or an ITUNE value is listed twice}
    itune-twice {0 4 8} {10 10.0 50} 4 {calibrate: a Z code or an ITUNE value is listed twice}
    one-itune {0 4 8} {10} 4 {calibrate: at least two different ITUNE values are needed}
    no-itune {0 4 8} {} 4 {calibrate: at least two different ITUNE values are needed}
}

foreach {name codes itunes steps message} $broken_inputs {
    test calibration-broken-$name "calibrate stops on $name input before any run" -body {
        set ::runs_used 0
        list [catch {dz::figures::calibrate [list counted 1000 [list model $falling_dip]] \
            $codes $itunes $steps {apply {{line} {}}}} result] $result $::runs_used
    } -result [list 1 $message 0]
}

# Take the model's figures and change one of them
proc altered {change code itune} {
    set figures [model $::falling_dip $code $itune]
    dict for {key value} $change {
        if {$value eq "-"} {
            dict unset figures $key
        } else {
            dict set figures $key $value
        }
    }
    return $figures
}

set broken_measures {
    no-peaking {peaking_db -} {has no peaking_db number*}
    garbled-peaking {peaking_db high} {has no peaking_db number*}
    no-dip {dip_db -} {has no dip_db number*}
    garbled-dip {dip_db 0.5x} {has no dip_db number*}
    no-bandwidth {bw_ghz -} {has neither bw_ghz nor a reason}
}

foreach {name change message} $broken_measures {
    test calibration-measure-$name "a measurement with $name stops the calibration at its first run" -body {
        set ::runs_used 0
        list [catch {dz::figures::calibrate [list counted 1000 [list altered $change]] \
            $coarse_codes $coarse_itunes 4 {apply {{line} {}}}} result] $result $::runs_used
    } -match glob -result [list 1 "calibrate: the measurement at Z code 0, ITUNE 2.5 uA $message" 1]
}

test calibration-measure-reason {a measurement with a reason in place of bw_ghz is taken} -body {
    set ::runs_used 0
    set settings [dz::figures::calibrate [list counted 1000 \
        [list altered {bw_ghz - reason {the response stays above -3 dB up to 60 GHz}}]] \
        $coarse_codes $coarse_itunes 4 {apply {{line} {}}}]
    list [llength $settings] [dict get [lindex $settings 0] reason]
} -result {39 {the response stays above -3 dB up to 60 GHz}}

# The walk reads sweep_dip_db at each bisected code, so a measurement without
# it must be refused as the other figures are, at its first run
test calibration-measure-no-sweep-dip {a measurement without sweep_dip_db stops the calibration at its first run} -body {
    set ::runs_used 0
    list [catch {dz::figures::calibrate [list counted 1000 [list altered {sweep_dip_db -}]] \
        $coarse_codes $coarse_itunes 4 {apply {{line} {}}}} result] $result $::runs_used
} -match glob -result {1 {calibrate: the measurement at Z code 0, ITUNE 2.5 uA has no sweep_dip_db number*} 1}

# Helpers of the walk
puts "checking the helpers of the walk"

# Settings of one code at three ITUNE values, peaking falling through 1 dB
proc series {code peakings {bandwidths {20.0 18.0 16.0}} {dips {0.5 0.5 0.5}}} {
    lmap itune {2.5 10 50} peaking $peakings bandwidth $bandwidths dip $dips {
        dict create z_code $code itune_ua $itune bw_ghz $bandwidth peaking_db $peaking \
            dip_db $dip sweep_dip_db $dip
    }
}

test calibration-nearest-unequal {the nearest coarse code is taken above and below, in either order} -body {
    set settings [list {*}[series 4 {2 1.5 0.5}] {*}[series 12 {2 1.5 0.5}]]
    lmap code {7 9 4 12 -3 35} {
        list [dz::figures::nearest_code $settings $code] [dz::figures::nearest_code [lreverse $settings] $code]
    }
} -result {{4 4} {12 12} {4 4} {12 12} {4 4} {12 12}}

test calibration-nearest-tie {of two coarse codes as near, the lower is taken, in either order} -body {
    set settings [list {*}[series 4 {2 1.5 0.5}] {*}[series 12 {2 1.5 0.5}]]
    list [dz::figures::nearest_code $settings 8] [dz::figures::nearest_code [lreverse $settings] 8]
} -result {4 4}

test calibration-edge-least {the flat edge is the least ITUNE of the code within 1 dB, in either order} -body {
    set settings [list {*}[series 4 {1.2 0.9 0.5}] \
        {z_code 8 itune_ua 1.0 bw_ghz 30.0 peaking_db 0.2 dip_db 0.0 sweep_dip_db 0.0}]
    list [dict get [dz::figures::flat_edge $settings 4] itune_ua] \
        [dict get [dz::figures::flat_edge [lreverse $settings] 4] itune_ua]
} -result {10 10}

test calibration-edge-at-limit {a peaking of exactly 1 dB is within the flat limit and 1.0001 dB is not} -body {
    list [dict get [dz::figures::flat_edge [series 4 {1.2 1.0 0.5}] 4] itune_ua] \
        [dict get [dz::figures::flat_edge [series 4 {1.2 1.0001 0.5}] 4] itune_ua]
} -result {10 50}

test calibration-edge-none {a code that never comes within 1 dB, or is not measured, has no edge} -body {
    list [dz::figures::flat_edge [series 4 {3 2 1.0001}] 4] [dz::figures::flat_edge [series 4 {1.2 0.9 0.5}] 8]
} -result {{} {}}

test calibration-edge-tie {of two settings at one ITUNE, the first found is kept, in either order} -body {
    set first {z_code 4 itune_ua 10 bw_ghz 20.0 peaking_db 0.9 dip_db 0.1 sweep_dip_db 0.1}
    set second {z_code 4 itune_ua 10.0 bw_ghz 19.0 peaking_db 0.8 dip_db 0.2 sweep_dip_db 0.2}
    list [dict get [dz::figures::flat_edge [list $first $second] 4] bw_ghz] \
        [dict get [dz::figures::flat_edge [list $second $first] 4] bw_ghz]
} -result {20.0 19.0}

test calibration-bracket-either-order {the bracket is the pair where peaking falls through 1 dB, with the lower point's dip and bandwidth, in either order} -body {
    set settings [series 4 {2.0 1.5 0.5} {20.0 18.0 16.0} {0.3 0.4 0.6}]
    list [dz::figures::flat_bracket $settings 4] [dz::figures::flat_bracket [lreverse $settings] 4]
} -result {{10 50 0.4 18.0 1} {10 50 0.4 18.0 1}}

test calibration-bracket-first {of two falls through 1 dB, the one at the lower ITUNE is taken, in either order} -body {
    set settings [lmap itune {2.5 10 50 100} peaking {1.2 0.8 1.3 0.7} {
        dict create z_code 4 itune_ua $itune bw_ghz 20.0 peaking_db $peaking dip_db 0.0
    }]
    list [lrange [dz::figures::flat_bracket $settings 4] 0 1] \
        [lrange [dz::figures::flat_bracket [lreverse $settings] 4] 0 1]
} -result {{2.5 10} {2.5 10}}

test calibration-bracket-at-limit {an upper point at exactly 1 dB closes the bracket and a lower point at exactly 1 dB opens none} -body {
    list [lrange [dz::figures::flat_bracket [series 4 {2.0 1.5 1.0}] 4] 0 1] \
        [dz::figures::flat_bracket [series 4 {2.0 1.0 0.5}] 4] \
        [dz::figures::flat_bracket [series 4 {1.0 0.8 0.5}] 4]
} -result {{10 50} {2.5 10 0.5 20.0 1} {}}

# A point exactly at 1 dB means the code is flat somewhere, so no bracket is
# taken even where a later pair falls; a pair that does not fall is no pair
test calibration-bracket-least-at-limit {peakings of 1.0, 3.0 and 2.0 dB, and of 2.0, 2.0 and 3.0 dB, give no bracket, in either order} -body {
    lmap peakings {{1.0 3.0 2.0} {2.0 2.0 3.0}} {
        set settings [series 4 $peakings]
        list [dz::figures::flat_bracket $settings 4] [dz::figures::flat_bracket [lreverse $settings] 4]
    }
} -result {{{} {}} {{} {}}}

test calibration-bracket-none {a code flat from its lowest ITUNE, or one whose peaking never falls, has no bracket} -body {
    list [dz::figures::flat_bracket [series 4 {0.9 0.8 0.5}] 4] [dz::figures::flat_bracket [series 4 {1.5 2 3}] 4] \
        [dz::figures::flat_bracket [series 4 {1.2 0.9 1.3}] 4]
} -result {{} {} {2.5 10 0.5 20.0 1}}

# Under the halved degeneration at the slow corner, Z code 0 with the VCSEL of
# 6 GHz and xi 0.4 peaks 2.34 dB at 10 uA and 1.04 dB at 50 uA, with a flat
# valley near 13 uA between them
test calibration-bracket-hump {where every point peaks more than 1 dB, the pair that falls onto the least peaking point is taken, in either order} -body {
    set settings [series 4 {9.0 2.34 1.04} {99 24.9 6.7} {0.2 0.14 0.0}]
    set other [series 4 {9.0 1.5 2.5}]
    list [dz::figures::flat_bracket $settings 4] [dz::figures::flat_bracket [lreverse $settings] 4] \
        [dz::figures::flat_bracket $other 4] [dz::figures::flat_bracket [lreverse $other] 4]
} -result {{10 50 0.14 24.9 0} {10 50 0.14 24.9 0} {2.5 10 0.5 20.0 0} {2.5 10 0.5 20.0 0}}

test calibration-best-crossing-first {a code whose pair crosses 1 dB is preferred to a wider one whose pair only falls} -body {
    set settings [list {*}[series 4 {3 2.0 1.2} {40 30 20}] {*}[series 8 {3 2.0 0.5} {35 25 15}]]
    list [dz::figures::best_code $settings] [dz::figures::best_code [lreverse $settings]]
} -result {8 8}

test calibration-bracket-no-bandwidth {a lower point without a bandwidth gives Inf} -body {
    set settings [series 4 {2.0 1.5 0.5}]
    lset settings 1 [dict remove [lindex $settings 1] bw_ghz]
    dz::figures::flat_bracket $settings 4
} -result {10 50 0.5 Inf 1}

test calibration-best-unequal {the code whose lower bracket point is widest is best, in either order} -body {
    set settings [list {*}[series 4 {2 1.5 0.5} {30 20 15}] {*}[series 8 {2 1.5 0.5} {30 25 15}]]
    list [dz::figures::best_code $settings] [dz::figures::best_code [lreverse $settings]]
} -result {8 8}

test calibration-best-tie {of two codes as wide, the lower is best, in either order} -body {
    set settings [list {*}[series 8 {2 1.5 0.5} {30 20 15}] {*}[series 4 {2 1.5 0.5} {30 20 15}]]
    list [dz::figures::best_code $settings] [dz::figures::best_code [lreverse $settings]]
} -result {4 4}

test calibration-best-dip-limit {a wider code whose lower point dips exactly 1 dB is best and one that dips 1.0001 dB is passed over} -body {
    lmap dip {1.0 1.0001} {
        set settings [list {*}[series 4 {2 1.5 0.5} {30 20 15}] \
            {*}[series 8 {2 1.5 0.5} {30 25 15} [list 0.5 $dip 0.5]]]
        list [dz::figures::best_code $settings] [dz::figures::best_code [lreverse $settings]]
    }
} -result {{8 8} {4 4}}

test calibration-best-no-bracket {without any bracket the best code is the one that choose takes, in either order} -body {
    set settings [list {*}[series 4 {0.9 0.8 0.5} {30 20 15}] {*}[series 8 {0.9 0.8 0.5} {25 20 15}]]
    list [dz::figures::best_code $settings] [dz::figures::best_code [lreverse $settings]] \
        [dict get [dz::figures::choose $settings] z_code]
} -result {4 4 4}



# The third code from the dips of the first two
test calibration-third-between {between a code that dips too far and a flat one, the third is where the line reaches 1 dB, on the flat side, in either order} -body {
    list [dz::figures::third_code {8 1.104 12 0.669} 4] [dz::figures::third_code {12 0.669 8 1.104} 4] \
        [dz::figures::third_code {4 1.48 8 0.457} 4] [dz::figures::third_code {4 1.01 8 0.1} 4]
} -result {9 9 6 5}

test calibration-third-beside-flat {a line that reaches 1 dB at the flat code itself gives that code, which the walk has measured} -body {
    dz::figures::third_code {4 4.0 8 1.0} 4
} -result 8

# Slow corner at 1.35 V with the VCSEL of 10 GHz and xi 0.7: codes 8 and 12
# dip 3.32 and 2.25 dB, code 20 dips 1.01 dB and codes 24 and 28 are flat
test calibration-third-above {above two codes that dip too far, the third is where the line reaches 0.5 dB, past code 20} -body {
    list [dz::figures::third_code {8 3.32 12 2.25} 4] [dz::figures::third_code {12 2.25 8 3.32} 4]
} -result {28 28}

# Dips of 2.0 dB at code 12 and 2.0 exp(-4 s) at code 8, with s chosen so
# that the line reaches 0.5 dB at code 17.1
test calibration-third-above-tenth {a line that reaches half the limit a tenth of a code above code 17 gives code 18, in either order} -body {
    set slope [expr {(log(0.5) - log(2.0)) / 5.1}]
    set low_dip [expr {2.0 * exp(-4.0 * $slope)}]
    list [dz::figures::third_code [list 8 $low_dip 12 2.0] 4] [dz::figures::third_code [list 12 2.0 8 $low_dip] 4]
} -result {18 18}

test calibration-third-below {below two flat codes, the third is where the line reaches 1 dB, at most two coarse steps down} -body {
    list [dz::figures::third_code {27 0.103 31 0.0627} 4] [dz::figures::third_code {8 0.9 12 0.5} 4] \
        [dz::figures::third_code {8 0.99 12 0.98} 4]
} -result {19 7 5}

test calibration-third-rising {a dip that does not fall with the code gives no third code} -body {
    list [dz::figures::third_code {8 0.5 12 0.9} 4] [dz::figures::third_code {8 0.0 12 0.0} 4]
} -result {{} {}}

# The line runs past the first flat code where the dip shrinks slowly at
# first: with dips of 2.6, 1.9, 1.2, 0.7 and 0.2 dB at codes 8 to 24, codes
# 8 and 12 put the third at code 29, where codes 16 to 24 would be flat
# enough and about 2.5 GHz wider
test calibration-third-overshoot {above two codes that dip too far, the third lies no further up than the first code within half the flat limit} -body {
    dz::figures::third_code {8 2.6 12 1.9} 4
} -result 24

cleanupTests
