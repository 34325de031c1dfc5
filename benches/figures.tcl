# Equalizer bench figures

package require Tcl 8.6
package require deltazeros::model

namespace eval dz::figures {
    variable reference_ghz 0.1
    variable xi_held 0.45
    variable wn_held_ghz 8.0
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # The cascade rows allow 1.5 dB of peaking; the calibration aims at a
    # response within 1 dB of its 0.1 GHz value, leaving 0.5 dB for drift
    # (the Benches part of the plan)
    variable peaking_limit_db 1.5
    variable flat_limit_db 1.0

    # Tuning grid: every Z code, because the search bisects in ITUNE only,
    # at six ITUNE values in uA, then 4 steps of bisection at each end
    variable tuning_codes {}
    for {set code 0} {$code < 32} {incr code} {
        lappend tuning_codes $code
    }
    variable tuning_itunes {2 5 10 20 45 100}
    variable tuning_steps 4

    # Cascade calibration: every fourth Z code and the top one at three ITUNE
    # values in uA, then 4 steps of bisection on three codes
    variable calibration_codes {0 4 8 12 16 20 24 28 31}
    variable calibration_itunes {2.5 10 50}
    variable calibration_steps 4

    # Fit one order above 4 over 5. The block of commit 1ea83c5 left 1.1% at
    # order 4 (Z code 16, ITUNE 60 uA, tt); the block sized since 86af24c
    # leaves 0.011% there and 0.0003% at order 5 over 6.
    variable fit_options {-numerator 5 -denominator 6}
    variable pole_band {2.0 40.0}
}

# Read the points.txt of a run folder
proc dz::figures::read_points {folder} {
    variable number
    if {![file isdirectory $folder]} {
        error "run folder $folder does not exist"
    }
    set path [file join $folder points.txt]
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    if {[catch {open $path} handle]} {
        error "cannot read $path ($handle)"
    }
    set text [read $handle]
    close $handle

    set points {}
    set seen [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} continue
        set where "$path line $line_number"
        if {[llength $fields] != 3} {
            error "$where has [llength $fields] fields where 3 (Z code, ITUNE in uA, response file) are expected: '[string trim $line]'"
        }
        lassign $fields z_code itune response
        if {![regexp {^[0-9]+$} $z_code]} {
            error "$where: Z code '$z_code' is not a whole number"
        }
        if {![regexp $number $itune]} {
            error "$where: ITUNE '$itune' is not a number"
        }
        set z_code [scan $z_code %d]
        set itune [expr {double($itune)}]

        # Refuse a point listed twice, which would leave a bracket of zero width
        set key [list $z_code $itune]
        if {[dict exists $seen $key]} {
            error "$where lists Z code $z_code at ITUNE [format %g $itune] uA again (first on line [dict get $seen $key])"
        }
        dict set seen $key $line_number

        set response_path [file join $folder $response]
        if {![file isfile $response_path]} {
            error "$where: response file $response_path does not exist"
        }
        lappend points [dict create z_code $z_code itune_ua $itune file $response_path where $where]
    }
    if {![llength $points]} {
        error "$path lists no points"
    }
    return $points
}

# Read every response that points.txt lists
proc dz::figures::read_responses {folder} {
    set responses {}
    foreach point [dz::figures::read_points $folder] {
        if {[catch {dz::fit::read_response [dict get $point file]} samples]} {
            error "[dict get $point where]: $samples"
        }
        dict set point samples $samples
        lappend responses $point
    }
    return $responses
}

# Fit each response, keeping the fit's reason where it finds no zero pair.
# A fit that cannot run (too few samples in the band) is broken input.
proc dz::figures::fit_points {responses} {
    variable fit_options
    set points {}
    foreach response $responses {
        set point [dict remove $response samples]
        if {[catch {dz::fit::response [dict get $response samples] {*}$fit_options} fit]} {
            error "[dict get $response where]: $fit"
        }
        if {[dict get $fit status] eq "ok"} {
            dict set point wn [dict get $fit wn]
            dict set point xi [dict get $fit xi]
        } else {
            dict set point reason [dict get $fit reason]
        }
        lappend points $point
    }
    return $points
}

# Measure bandwidth and peaking of samples {f_ghz re im} against 0.1 GHz
proc dz::figures::bandwidth {samples} {
    variable reference_ghz
    if {![llength $samples]} {
        error "bandwidth: there are no samples"
    }

    # Find the reference and keep the samples above it
    set reference {}
    set below {}
    set trace {}
    set previous_f -Inf
    foreach sample $samples {
        dz::figures::check_sample $sample
        lassign $sample f re im
        if {$f <= $previous_f} {
            error "bandwidth: the samples are not in rising frequency ($f GHz follows $previous_f GHz)"
        }
        set previous_f $f
        set magnitude [expr {hypot($re, $im)}]
        if {abs($f - $reference_ghz) <= 1e-9 * $reference_ghz} {
            set reference $magnitude
            lappend trace [list $reference_ghz $magnitude]
        } elseif {$f < $reference_ghz} {
            set below [list $f $magnitude]
        } else {
            if {$reference eq ""} {
                if {$below eq ""} {
                    error "bandwidth: the samples begin at [format %g $f] GHz, above $reference_ghz GHz"
                }
                set reference [dz::figures::interpolate_magnitude $below [list $f $magnitude] $reference_ghz]
                lappend trace [list $reference_ghz $reference]
            }
            lappend trace [list $f $magnitude]
        }
    }
    if {$reference eq ""} {
        error "bandwidth: the samples end at [format %g $previous_f] GHz, below $reference_ghz GHz"
    }
    if {$reference == 0.0} {
        error "bandwidth: the response is zero at $reference_ghz GHz"
    }

    # Take the largest value and the first fall below -3 dB
    set limit [expr {1.0 / sqrt(2.0)}]
    set limit_db [dz::figures::decibels $limit]
    set peaking 0.0
    set crossing {}
    set previous {}
    set levels {}
    set sweep_levels {}
    foreach point $trace {
        lassign $point f magnitude
        set ratio [expr {$magnitude / $reference}]
        set level [dz::figures::decibels $ratio]
        set peaking [expr {max($peaking, $level)}]
        if {$crossing eq ""} {
            lappend levels $level
        }
        lappend sweep_levels $level
        if {$crossing eq "" && $ratio < $limit} {
            lassign $previous previous_f previous_level
            set fraction [expr {($limit_db - $previous_level) / ($level - $previous_level)}]
            set crossing [expr {exp(log($previous_f) + $fraction * (log($f) - log($previous_f)))}]
        }
        set previous [list $f $level]
    }
    # Take the dip over the whole sweep as well, which a response that falls
    # 3 dB in a mid-band dip and recovers shows and dip_db does not. Without
    # a crossing, a response that rises to the end of the sweep recovers
    # beyond it, so its last sample closes the dip.
    set open_end [expr {$crossing eq ""}]
    set figures [dict create peaking_db $peaking dip_db [dz::figures::dip $levels $open_end] \
        sweep_dip_db [dz::figures::dip $sweep_levels $open_end]]
    if {$crossing eq ""} {
        return [dict merge $figures [dict create \
            reason "the response stays above -3 dB up to [format %g $previous_f] GHz"]]
    }
    dict merge [dict create bw_ghz $crossing] $figures
}

# Depth of the mid-band dip, from levels in dB against the 0.1 GHz value in
# rising frequency up to the first sample below -3 dB: the deepest fall below 0 dB at
# any sample under the last local maximum (a sample above the one before it
# and not below the one after it), and 0 where there is no local maximum.
# With open_end set, the levels stop before any crossing, and the last one
# counts as a maximum where it lies above the one before it.
proc dz::figures::dip {levels {open_end 0}} {
    foreach level $levels {
        if {![dz::figures::is_number $level]} {
            error "dip: the level '$level' is not a number"
        }
    }
    set count [llength $levels]
    set last {}
    for {set index 1} {$index < $count} {incr index} {
        set level [lindex $levels $index]
        if {$level <= [lindex $levels $index-1]} continue
        if {$index == $count - 1 ? $open_end : $level >= [lindex $levels $index+1]} {
            set last $index
        }
    }
    if {$last eq ""} {
        return 0.0
    }
    set deepest 0.0
    foreach level [lrange $levels 0 $last] {
        set deepest [expr {min($deepest, $level)}]
    }
    expr {abs($deepest)}
}

# Pick the widest setting whose response stays within flat_limit_db of its
# 0.1 GHz value (peaking and dip both), else the widest within the cascade's
# peaking limit, else the least peaking. The limits may be given as a list in
# place of {flat_limit_db peaking_limit_db}. The setting comes back with
# within_db, the limit that it met, or "" where it met none.
proc dz::figures::choose {settings {limits {}}} {
    variable flat_limit_db
    variable peaking_limit_db
    if {$limits eq ""} {
        set limits [list $flat_limit_db $peaking_limit_db]
    }
    if {![llength $settings]} {
        error "choose: there are no settings"
    }
    foreach limit $limits {
        if {![dz::figures::is_number $limit]} {
            error "choose: the limit '$limit' is not a number"
        }
    }

    # Rank a setting without a bandwidth above every other, because its
    # response stays above -3 dB over the whole sweep
    set ranked {}
    set index 0
    foreach setting $settings {
        foreach key {peaking_db dip_db} {
            if {![dict exists $setting $key] || ![dz::figures::is_number [dict get $setting $key]]} {
                error "choose: setting $index has no $key number: $setting"
            }
        }
        set bandwidth Inf
        if {[dict exists $setting bw_ghz]} {
            set bandwidth [dict get $setting bw_ghz]
            if {![dz::figures::is_number $bandwidth]} {
                error "choose: setting $index has bw_ghz '$bandwidth', which is not a number"
            }
        }
        set departure [expr {max([dict get $setting peaking_db], [dict get $setting dip_db])}]
        lappend ranked [list $index $bandwidth [dict get $setting peaking_db] $departure]
        incr index
    }

    # Sort on the second key, then the first, so ties keep their list order
    foreach limit $limits {
        set passing [lmap entry $ranked {
            if {[lindex $entry 3] <= $limit} {set entry} else continue
        }]
        if {[llength $passing]} {
            set order [lsort -real -increasing -index 2 $passing]
            set order [lsort -real -decreasing -index 1 $order]
            return [dict merge [lindex $settings [lindex $order 0 0]] [dict create within_db $limit]]
        }
    }
    set order [lsort -real -decreasing -index 1 $ranked]
    set order [lsort -real -increasing -index 2 $order]
    dict merge [lindex $settings [lindex $order 0 0]] [dict create within_db {}]
}

# Calibrate a cascade from no knowledge of its VCSEL: measure every code of
# codes at every ITUNE of itunes, then bisect ITUNE on the best code and on
# two more codes chosen from the dips found, each for the least ITUNE within
# the flat limit. measure is called with a Z code and an ITUNE and returns
# the figures of bandwidth. Returns every setting measured, for choose.
proc dz::figures::calibrate {measure codes itunes steps {report puts}} {
    variable flat_limit_db
    dz::figures::check_grid calibrate $codes $itunes $steps
    foreach itune $itunes {
        if {$itune <= 0} {
            error "calibrate: ITUNE '$itune' is not a positive number"
        }
    }
    set codes [lsort -integer $codes]
    set itunes [lsort -real $itunes]

    # Measure the coarse pass
    set settings {}
    foreach code $codes {
        foreach itune $itunes {
            lappend settings [dz::figures::measure_setting $measure $code $itune]
        }
    }
    {*}$report "measured [llength $settings] coarse settings"
    set coarse $settings

    # Bisect the best code, then two codes near it. A higher Z code gives a
    # shallower dip, so the second code lies one coarse step above a code
    # that dips too far and one below a flat one.
    set low_code [lindex $codes 0]
    set high_code [lindex $codes end]
    set stride [expr {[llength $codes] > 1 ? [lindex $codes 1] - [lindex $codes 0] : 1}]
    set code [dz::figures::best_code $settings]
    {*}$report "best coarse Z code $code"
    set dips [dict create]
    for {set round 0} {$round < 3} {incr round} {
        set nearest [dz::figures::nearest_code $coarse $code]
        set bracket [dz::figures::flat_bracket $coarse $nearest]
        if {![llength $bracket]} {
            {*}$report "Z code $nearest has no coarse ITUNE pair across $flat_limit_db dB of peaking, so Z code $code is not bisected"
            break
        }
        lassign $bracket low high
        for {set step 0} {$step < $steps} {incr step} {
            set middle [expr {sqrt($low * $high)}]
            set setting [dz::figures::measure_setting $measure $code $middle]
            lappend settings $setting
            if {[dict get $setting peaking_db] > $flat_limit_db} {
                set low $middle
            } else {
                set high $middle
            }
        }

        # Read the dip where the peaking falls to the flat limit
        set edge [dz::figures::flat_edge $settings $code]
        if {![llength $edge]} {
            {*}$report "Z code $code stays above $flat_limit_db dB of peaking"
            break
        }
        set dip [dict get $edge sweep_dip_db]
        dict set dips $code $dip
        {*}$report [format "Z code %d: peaking within %g dB from ITUNE %.4g uA, where the dip over the sweep is %.3g dB" \
            $code $flat_limit_db [dict get $edge itune_ua] $dip]

        # Take the next code
        if {[dict size $dips] == 1} {
            set next [expr {$dip > $flat_limit_db ? $code + $stride : $code - $stride}]
        } else {
            set next [dz::figures::third_code $dips $stride]
            if {$next eq ""} break
        }
        set code [expr {min($high_code, max($low_code, $next))}]
        if {[dict exists $dips $code]} break
    }
    return $settings
}

# The third code of the walk, from the dips of the first two {code dip ...}.
# The dip falls faster than linearly with the code, so the code is read off
# a line through the logarithms of the two dips. Between a flat code and one
# that dips too far, it is the code where the line reaches the flat limit,
# taken on the flat side. Below two flat codes it is where the line reaches
# the limit, at most two coarse steps down. Above two codes that dip too far
# it is where the line reaches half the limit, however far up. That line
# often runs past the first flat code and costs about 0.3 GHz a code, but a
# third code that still dips leaves no wide flat setting at all, and the
# calibration then takes a setting that falls through -3 dB in its dip.
# Returns "" where the dip does not fall with the code.
proc dz::figures::third_code {dips stride} {
    variable flat_limit_db
    lassign [lsort -integer [dict keys $dips]] low high
    set low_log [expr {log(max(0.01, [dict get $dips $low]))}]
    set high_log [expr {log(max(0.01, [dict get $dips $high]))}]
    set slope [expr {($high_log - $low_log) / double($high - $low)}]
    if {$slope >= 0.0} {
        return {}
    }
    set low_flat [expr {[dict get $dips $low] <= $flat_limit_db}]
    set high_flat [expr {[dict get $dips $high] <= $flat_limit_db}]
    if {!$low_flat && $high_flat} {
        set code [expr {int(ceil($low + (log($flat_limit_db) - $low_log) / $slope - 1e-9))}]
        return [expr {min($high, max($low + 1, $code))}]
    }
    if {!$low_flat} {
        set code [expr {int(ceil($high + (log(0.5 * $flat_limit_db) - $high_log) / $slope - 1e-9))}]
        return [expr {max($high + 1, $code)}]
    }
    set code [expr {int(ceil($low + (log($flat_limit_db) - $low_log) / $slope - 1e-9))}]
    expr {min($low - 1, max($low - 2 * $stride, $code))}
}

# The setting of one code with the least ITUNE among those within the flat
# limit of peaking, or {} where there is none
proc dz::figures::flat_edge {settings code} {
    variable flat_limit_db
    set edge {}
    foreach setting $settings {
        if {[dict get $setting z_code] != $code || [dict get $setting peaking_db] > $flat_limit_db} continue
        if {$edge eq "" || [dict get $setting itune_ua] < [dict get $edge itune_ua]} {
            set edge $setting
        }
    }
    return $edge
}

# The code of the coarse pass nearest to a code, the lower of two as near
proc dz::figures::nearest_code {settings code} {
    set nearest {}
    foreach other [lsort -integer -unique [lmap setting $settings {dict get $setting z_code}]] {
        if {$nearest eq "" || abs($other - $code) < abs($nearest - $code)} {
            set nearest $other
        }
    }
    return $nearest
}

# Measure one setting and check the figures that came back
proc dz::figures::measure_setting {measure code itune} {
    set figures [{*}$measure $code $itune]
    foreach key {peaking_db dip_db sweep_dip_db} {
        if {![dict exists $figures $key] || ![dz::figures::is_number [dict get $figures $key]]} {
            error "calibrate: the measurement at Z code $code, ITUNE $itune uA has no $key number: $figures"
        }
    }
    if {![dict exists $figures bw_ghz] && ![dict exists $figures reason]} {
        error "calibrate: the measurement at Z code $code, ITUNE $itune uA has neither bw_ghz nor a reason"
    }
    dict merge [dict create z_code $code itune_ua $itune] $figures
}

# The coarse ITUNE pair of one code where peaking first falls to the flat
# limit as ITUNE rises. Where every point peaks more, it is the pair that
# falls onto the least peaking point, because the low-pass path can raise a
# hump above the flat limit again at high ITUNE and hide a flat valley
# between two coarse points. Returns {low high dip bandwidth crossing}, with
# the dip and bandwidth of the lower point and crossing 1 where the pair
# crosses the limit, or {} where neither pair exists.
proc dz::figures::flat_bracket {settings code} {
    variable flat_limit_db
    set series [lsort -real -index 1 [lmap setting $settings {
        if {[dict get $setting z_code] != $code} continue
        list [dict get $setting peaking_db] [dict get $setting itune_ua] [dict get $setting dip_db] \
            [expr {[dict exists $setting bw_ghz] ? [dict get $setting bw_ghz] : "Inf"}]
    }]]
    set least {}
    for {set index 1} {$index < [llength $series]} {incr index} {
        lassign [lindex $series $index-1] low_peaking low low_dip low_bandwidth
        lassign [lindex $series $index] high_peaking high
        if {$low_peaking > $flat_limit_db && $high_peaking <= $flat_limit_db} {
            return [list $low $high $low_dip $low_bandwidth 1]
        }
        if {$high_peaking < $low_peaking &&
            ($least eq "" || $high_peaking < [lindex $least end])} {
            set least [list $low $high $low_dip $low_bandwidth 0 $high_peaking]
        }
    }
    if {[llength $series] && [lindex [lsort -real -index 0 $series] 0 0] <= $flat_limit_db} {
        return {}
    }
    lrange $least 0 4
}

# The best code of a coarse pass. Where the peaking falls to the flat limit
# between two coarse ITUNE values, the widest flat setting lies close above
# the lower one, unless the response already dips there. So the best code is
# the one whose lower point is widest among those that dip no more than the
# flat limit, taken first from the pairs that cross the limit and then from
# the others. Where no code has such a pair, it is the code that choose takes.
proc dz::figures::best_code {settings} {
    variable flat_limit_db
    set codes [lsort -integer -unique [lmap setting $settings {dict get $setting z_code}]]
    foreach crossing {1 0} {
        set best {}
        set widest -Inf
        foreach code $codes {
            set bracket [dz::figures::flat_bracket $settings $code]
            if {![llength $bracket]} continue
            lassign $bracket low high dip bandwidth crosses
            if {$crosses == $crossing && $dip <= $flat_limit_db && $bandwidth > $widest} {
                set best $code
                set widest $bandwidth
            }
        }
        if {$best ne ""} {
            return $best
        }
    }
    dict get [dz::figures::choose $settings] z_code
}

# Tell whether a bandwidth meets a floor
proc dz::figures::bw_pass {bandwidth floor} {
    variable number
    foreach {name value} [list bandwidth $bandwidth floor $floor] {
        if {![regexp $number $value]} {
            error "bw_pass: the $name '$value' is not a number"
        }
    }
    expr {$bandwidth >= $floor ? 1 : 0}
}

# Work out the tuning range from points {z_code itune_ua ?wn xi?}
proc dz::figures::tuning_figures {points} {
    variable xi_held
    variable wn_held_ghz
    set codes [dz::figures::group_points $points]

    set xi_points [dz::figures::contour $codes xi $xi_held wn]
    set wn_points [dz::figures::contour $codes wn $wn_held_ghz xi]

    set valued 0
    dict for {code series} $codes {
        incr valued [llength $series]
    }
    if {$valued == 0} {
        set xi_reason "no point has a fitted wn and xi"
        set wn_reason $xi_reason
    } else {
        set xi_reason "no xi [format %g $xi_held] contour on any Z code"
        set wn_reason "no [format %g $wn_held_ghz] GHz wn contour on any Z code"
    }

    set figures [dict create]
    dict set figures fn_low_ghz [dz::figures::extreme $xi_points min $xi_reason]
    dict set figures fn_high_ghz [dz::figures::extreme $xi_points max $xi_reason]
    dict set figures xi_low [dz::figures::extreme $wn_points min $wn_reason]
    dict set figures xi_high [dz::figures::extreme $wn_points max $wn_reason]
    return $figures
}

# Say which fits failed, then print the tuning range and the edges of the
# (wn, xi) box from fitted points
proc dz::figures::tuning_report {points} {
    set lines {}
    set fitted 0
    foreach point $points {
        if {[dict exists $point wn]} {
            incr fitted
        } else {
            set where ""
            if {[dict exists $point file]} {
                set where " ([file tail [dict get $point file]])"
            }
            lappend lines [format "fit failed at Z code %d, ITUNE %g uA%s: %s" \
                [dict get $point z_code] [dict get $point itune_ua] $where [dict get $point reason]]
        }
    }
    lappend lines "fitted $fitted of [llength $points] responses"
    lappend lines [dz::figures::format_figures [dz::figures::tuning_figures $points]]
    lappend lines [dz::figures::format_figures [dz::figures::box_figures $points]]
    join $lines \n
}

# Find the xi range along wn/2pi = 6 and 10 GHz, the edges of the (wn, xi) box
proc dz::figures::box_figures {points} {
    set codes [dz::figures::group_points $points]
    set figures [dict create]
    foreach wn {6 10} {
        set found [dz::figures::contour $codes wn [expr {double($wn)}] xi]
        set reason "no $wn GHz wn contour on any Z code"
        dict set figures box_xi_low_${wn}ghz [dz::figures::extreme $found min $reason]
        dict set figures box_xi_high_${wn}ghz [dz::figures::extreme $found max $reason]
    }
    return $figures
}

# Refuse a search grid that cannot be run, naming the caller
proc dz::figures::check_grid {caller codes itunes steps} {
    if {![string is integer -strict $steps] || $steps < 0} {
        error "$caller: steps '$steps' is not a whole number"
    }
    if {![llength $codes]} {
        error "$caller: there are no Z codes"
    }
    foreach code $codes {
        if {![string is integer -strict $code]} {
            error "$caller: Z code '$code' is not a whole number"
        }
    }
    foreach itune $itunes {
        if {![dz::figures::is_number $itune]} {
            error "$caller: ITUNE '$itune' is not a number"
        }
    }
    if {[llength [lsort -unique -real $itunes]] < 2} {
        error "$caller: at least two different ITUNE values are needed"
    }
    if {[llength [lsort -unique -integer $codes]] != [llength $codes] ||
        [llength [lsort -unique -real $itunes]] != [llength $itunes]} {
        error "$caller: a Z code or an ITUNE value is listed twice"
    }
}

# Measure a Z and ITUNE grid, then bisect the bracket of each tuning end
proc dz::figures::tuning_search {measure zcodes itunes steps {report puts}} {
    variable xi_held
    variable wn_held_ghz
    dz::figures::check_grid tuning_search $zcodes $itunes $steps

    # Measure the grid
    set measured {}
    set known [dict create]
    foreach code $zcodes {
        foreach itune [lsort -real $itunes] {
            set point [dz::figures::measure_point $measure $code $itune]
            lappend measured $point
            dict set known [list $code [expr {double($itune)}]] $point
        }
    }
    {*}$report "measured [llength $measured] grid points"

    # Bisect each end in ITUNE, a fixed number of midpoints. After each
    # bisection the end is looked up again, because a coarse bracket on
    # another Z code can overshoot the refined value, so an end is refined
    # on at most three codes.
    foreach {name key target} [list fn_low_ghz xi $xi_held fn_high_ghz xi $xi_held \
                                    xi_low wn $wn_held_ghz xi_high wn $wn_held_ghz] {
        set refined [dict create]
        for {set round 0} {$round <= 3} {incr round} {
            set figure [dict get [dz::figures::tuning_figures $measured] $name]
            if {![dict exists $figure value]} {
                {*}$report "$name is not refined: [dict get $figure reason]"
                break
            }
            set code [dict get $figure z_code]
            set low [dict get $figure lower]
            set high [dict get $figure upper]
            if {$low == $high} {
                {*}$report "$name lies on the point at Z code $code, ITUNE [format %g $low] uA"
                break
            }
            if {[dict exists $refined $code]} break
            if {$round == 3} {
                {*}$report "$name stays on a coarse bracket at Z code $code after refinement on three codes"
                break
            }
            dict set refined $code 1
            set measured [dz::figures::bisect $measure $measured known $name $key $target \
                $code $low $high $steps $report]
        }
    }
    return $measured
}

# Bisect one bracket in ITUNE, a fixed number of midpoints
proc dz::figures::bisect {measure measured known_name name key target code low high steps report} {
    upvar 1 $known_name known
    set low_offset [expr {[dict get $known [list $code [expr {double($low)}]] $key] - $target}]
    set taken 0
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set at [list $code $middle]
        if {[dict exists $known $at]} {
            set point [dict get $known $at]
        } else {
            set point [dz::figures::measure_point $measure $code $middle]
            lappend measured $point
            dict set known $at $point
        }
        incr taken
        if {![dict exists $point $key]} {
            {*}$report "$name refinement ends after $taken of $steps steps: no value at Z code $code, ITUNE [format %g $middle] uA ([dict get $point reason])"
            break
        }
        set offset [expr {[dict get $point $key] - $target}]
        if {$offset == 0.0} {
            set low $middle
            set high $middle
            break
        }
        if {($offset < 0.0) == ($low_offset < 0.0)} {
            set low $middle
            set low_offset $offset
        } else {
            set high $middle
        }
    }
    {*}$report [format "%s refined on Z code %d to ITUNE %.6g to %.6g uA in %d of %d steps" \
        $name $code $low $high $taken $steps]
    return $measured
}

# Fit (a0 + a1 s)/(1 + s/p) to samples {f_ghz re im} in a band, return p in GHz
proc dz::figures::real_pole {samples {band {}}} {
    dict get [dz::figures::first_order $samples $band] pole
}

# Fit (a0 + a1 s)/(1 + s/p) with s = j f/GHz, return pole, zero (a0/a1, or Inf
# without a zero in the left half plane), a0 and a1
proc dz::figures::first_order {samples {band {}}} {
    variable pole_band
    if {$band eq ""} {
        set band $pole_band
    }
    lassign $band low high
    set rows {}
    set right {}
    foreach sample $samples {
        if {[llength $sample] != 3} {
            error "real_pole: sample '$sample' is not {f_ghz re im}"
        }
        foreach value $sample {
            if {![dz::figures::is_number $value]} {
                error "real_pole: sample '$sample' holds '$value', which is not a number"
            }
        }
        lassign $sample f re im
        if {$f < $low * (1 - 1e-9) || $f > $high * (1 + 1e-9)} continue
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            error "real_pole: the response is zero at $f GHz"
        }

        # Weight each row by 1/|H|, so the error is relative
        set weight [expr {1.0 / $magnitude}]
        lappend rows [list $weight 0.0 [expr {$weight * $f * $im}]]
        lappend right [expr {$weight * $re}]
        lappend rows [list 0.0 [expr {$weight * $f}] [expr {-$weight * $f * $re}]]
        lappend right [expr {$weight * $im}]
    }
    if {[llength $rows] < 6} {
        error "real_pole: [expr {[llength $rows] / 2}] samples between $low and $high GHz, at least 3 are needed"
    }
    lassign [dz::fit::least_squares $rows $right] a0 a1 b1
    if {$b1 <= 0.0} {
        error "real_pole: the fit finds no pole in the left half plane (1/p = $b1 per GHz)"
    }
    # Take a zero beyond a billion times the band as none, since rounding
    # leaves a1 a little off zero where the response has no zero
    set zero Inf
    if {abs($a1) * $high > 1e-9 * abs($a0) && $a0 / $a1 > 0.0} {
        set zero [expr {$a0 / $a1}]
    }
    dict create pole [expr {1.0 / $b1}] zero $zero a0 $a0 a1 $a1
}

# Find the trim code whose pole lies nearest the target, by bisection over
# codes low to high, the pole falling as the code rises
proc dz::figures::trim_code {measure target low high {report puts}} {
    foreach {name value} [list target $target] {
        if {![dz::figures::is_number $value] || $value <= 0.0} {
            error "trim_code: the $name '$value' is not a positive number"
        }
    }
    foreach {name value} [list "lowest code" $low "highest code" $high] {
        if {![string is integer -strict $value]} {
            error "trim_code: the $name '$value' is not a whole number"
        }
    }
    if {$low >= $high} {
        error "trim_code: the lowest code $low is not below the highest $high"
    }
    set poles [dict create]
    set pole_of [list apply {{measure poles_name code} {
        upvar 1 $poles_name poles
        if {![dict exists $poles $code]} {
            set pole [{*}$measure $code]
            if {![dz::figures::is_number $pole] || $pole <= 0.0} {
                error "trim_code: the pole at code $code is '$pole', which is not a positive number"
            }
            dict set poles $code $pole
        }
        dict get $poles $code
    }} $measure poles]

    # Keep the end codes where the target lies beyond them
    set lower $low
    set upper $high
    if {[{*}$pole_of $lower] <= $target} {
        set upper $lower
    } elseif {[{*}$pole_of $upper] >= $target} {
        set lower $upper
    } else {
        while {$upper - $lower > 1} {
            set middle [expr {($lower + $upper) / 2}]
            if {[{*}$pole_of $middle] > $target} {
                set lower $middle
            } else {
                set upper $middle
            }
        }
    }

    # Take the nearer of the two codes, the lower one on a tie
    set chosen $lower
    if {abs([{*}$pole_of $upper] - $target) < abs([{*}$pole_of $lower] - $target)} {
        set chosen $upper
    }
    foreach code [lsort -integer [dict keys $poles]] {
        {*}$report [format "trim code %d: pole %.4g GHz" $code [dict get $poles $code]]
    }
    dict create code $chosen pole [dict get $poles $chosen] runs [dict size $poles]
}

# Divide two lists of samples {f_ghz re im} point by point
proc dz::figures::divide {numerator denominator} {
    if {[llength $numerator] != [llength $denominator]} {
        error "divide: the sweeps have [llength $numerator] and [llength $denominator] samples"
    }
    lmap top $numerator bottom $denominator {
        dz::figures::check_sample $top
        dz::figures::check_sample $bottom
        lassign $top f re im
        lassign $bottom g bottom_re bottom_im
        if {$f != $g} {
            error "divide: the two sweeps differ at $f and $g GHz"
        }
        if {$bottom_re == 0.0 && $bottom_im == 0.0} {
            error "divide: the denominator is zero at $f GHz"
        }
        list $f {*}[dz::cx::div [list $re $im] [list $bottom_re $bottom_im]]
    }
}

# Interpolate y at x, linear between points {x y} in rising x
proc dz::figures::interpolate {points x} {
    variable number
    if {![regexp $number $x]} {
        error "interpolate: '$x' is not a number"
    }
    if {[llength $points] < 2} {
        error "interpolate: at least two points are needed"
    }

    # Check every point before using any
    set previous {}
    foreach point $points {
        lassign $point at value
        if {[llength $point] != 2 || ![regexp $number $at] || ![regexp $number $value]} {
            error "interpolate: the point '$point' is not two numbers"
        }
        if {$previous ne "" && $at <= $previous} {
            error "interpolate: the points are not in rising x ($at follows $previous)"
        }
        set previous $at
    }

    # Find the bracket
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points [expr {$k - 1}]] low low_value
        lassign [lindex $points $k] high high_value
        if {$x >= $low && $x <= $high} {
            return [expr {$low_value + ($x - $low) / double($high - $low) * ($high_value - $low_value)}]
        }
    }
    error "interpolate: $x lies outside [lindex $points 0 0] to [lindex $points end 0]"
}

# Format figures as "name = number", or "no name: reason" without a value
proc dz::figures::format_figures {figures} {
    set lines {}
    dict for {name figure} $figures {
        if {[dict exists $figure value]} {
            lappend lines [format "%s = %.6g" $name [dict get $figure value]]
        } else {
            lappend lines "no $name: [dict get $figure reason]"
        }
    }
    join $lines \n
}

# Measure one point and check what the callback returned
proc dz::figures::measure_point {measure code itune} {
    set result [{*}$measure $code $itune]
    set point [dict create z_code $code itune_ua $itune]
    if {[dict exists $result wn] && [dict exists $result xi]} {
        foreach key {wn xi} {
            set value [dict get $result $key]
            if {![dz::figures::is_number $value]} {
                error "tuning_search: $key at Z code $code, ITUNE $itune uA is '$value', which is not a number"
            }
            dict set point $key $value
        }
    } elseif {[dict exists $result reason]} {
        dict set point reason [dict get $result reason]
    } else {
        error "tuning_search: the measurement at Z code $code, ITUNE $itune uA gave neither wn and xi nor a reason"
    }
    return $point
}

# Group the points with values by Z code, each sorted by ITUNE
proc dz::figures::group_points {points} {
    set codes [dict create]
    set seen [dict create]
    foreach point $points {
        foreach key {z_code itune_ua} {
            if {![dict exists $point $key]} {
                error "tuning_figures: a point has no $key: $point"
            }
        }
        set code [dict get $point z_code]
        set itune [dict get $point itune_ua]
        if {![string is integer -strict $code]} {
            error "tuning_figures: Z code '$code' is not a whole number"
        }
        if {![dz::figures::is_number $itune]} {
            error "tuning_figures: ITUNE '$itune' is not a number"
        }
        set key [list $code [expr {double($itune)}]]
        if {[dict exists $seen $key]} {
            error "tuning_figures: Z code $code at ITUNE [format %g $itune] uA is given twice"
        }
        dict set seen $key 1
        if {![dict exists $codes $code]} {
            dict set codes $code {}
        }

        # Leave out a point whose fit failed
        set has_wn [dict exists $point wn]
        if {$has_wn != [dict exists $point xi]} {
            error "tuning_figures: the point at Z code $code, ITUNE $itune uA has only one of wn and xi"
        }
        if {!$has_wn} continue
        foreach name {wn xi} {
            if {![dz::figures::is_number [dict get $point $name]]} {
                error "tuning_figures: $name at Z code $code, ITUNE $itune uA is '[dict get $point $name]', which is not a number"
            }
        }
        dict lappend codes $code [list [expr {double($itune)}] [dict get $point wn] [dict get $point xi]]
    }
    dict for {code series} $codes {
        dict set codes $code [lsort -real -index 0 $series]
    }
    return $codes
}

# Find where one quantity crosses its held value, with the other interpolated
proc dz::figures::contour {codes held target other} {
    set column [dict get {wn 1 xi 2} $held]
    set other_column [dict get {wn 1 xi 2} $other]
    set found {}
    dict for {code series} $codes {
        set previous {}
        foreach point $series {
            set itune [lindex $point 0]
            set offset [expr {[lindex $point $column] - $target}]
            if {$offset == 0.0} {
                lappend found [dict create value [lindex $point $other_column] \
                    z_code $code itune_ua $itune lower $itune upper $itune]
            } elseif {$previous ne "" && ($previous_offset < 0.0) != ($offset < 0.0) && $previous_offset != 0.0} {
                set fraction [expr {$previous_offset / ($previous_offset - $offset)}]
                set previous_itune [lindex $previous 0]
                set previous_value [lindex $previous $other_column]
                lappend found [dict create \
                    value [expr {$previous_value + $fraction * ([lindex $point $other_column] - $previous_value)}] \
                    z_code $code \
                    itune_ua [expr {$previous_itune + $fraction * ($itune - $previous_itune)}] \
                    lower $previous_itune upper $itune]
            }
            set previous $point
            set previous_offset $offset
        }
    }
    return $found
}

# Pick the least or greatest contour value, ties to the first found
proc dz::figures::extreme {found which reason} {
    if {![llength $found]} {
        return [dict create reason $reason]
    }
    set best [lindex $found 0]
    foreach candidate [lrange $found 1 end] {
        set value [dict get $candidate value]
        if {($which eq "min" && $value < [dict get $best value]) ||
            ($which eq "max" && $value > [dict get $best value])} {
            set best $candidate
        }
    }
    return $best
}

# Interpolate a magnitude in log f and dB
proc dz::figures::interpolate_magnitude {below above f} {
    lassign $below low_f low_magnitude
    lassign $above high_f high_magnitude
    set low_level [dz::figures::decibels $low_magnitude]
    set high_level [dz::figures::decibels $high_magnitude]
    set fraction [expr {(log($f) - log($low_f)) / (log($high_f) - log($low_f))}]
    expr {pow(10.0, ($low_level + $fraction * ($high_level - $low_level)) / 20.0)}
}

# Convert a magnitude to dB, with zero held at -6000 dB
proc dz::figures::decibels {magnitude} {
    expr {20.0 * log10(max($magnitude, 1e-300))}
}

proc dz::figures::is_number {value} {
    variable number
    regexp $number $value
}

proc dz::figures::check_sample {sample} {
    if {[llength $sample] != 3} {
        error "bandwidth: sample '$sample' is not {f_ghz re im}"
    }
    foreach value $sample {
        if {![dz::figures::is_number $value]} {
            error "bandwidth: sample '$sample' holds '$value', which is not a number"
        }
    }
    if {[lindex $sample 0] <= 0.0} {
        error "bandwidth: sample '$sample' has a frequency at or below zero"
    }
}

package provide deltazeros::figures 0.1
