# Equalizer bench figures

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require deltazeros::figures
source [file join $root tests cases responses.tcl]

set runs [file join $root build tests figures]
file delete -force $runs
file mkdir $runs

# Sample a response command on ngspice's "ac dec" frequencies
proc sample {response per_decade {low 0.1} {high 40.0}} {
    lmap f [cases::frequencies $per_decade $low $high] {
        list $f {*}[{*}$response $f]
    }
}

# Build samples from {f_ghz magnitude} pairs, with zero phase
proc magnitudes {pairs} {
    lmap pair $pairs {
        lassign $pair f magnitude
        list $f $magnitude 0.0
    }
}

proc two_poles {p1 p2 f} {
    dz::cx::div {1.0 0.0} [dz::cx::mul [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]
}

proc one_pole {p f} {
    dz::cx::div {1.0 0.0} [list 1.0 [expr {$f / $p}]]
}

proc second_order {wn xi f} {
    dz::eq::vcsel [dict create wv $wn xi $xi gain 1.0] $f
}

# Describe a value against its reference for a test result
proc compare {value reference tolerance} {
    if {[within $value $reference $tolerance]} {
        return within
    }
    format "%.8g against %.8g, outside %g" $value $reference $tolerance
}

# Tell whether a line carries "name = number" anywhere in it
proc looks_like_figure {line} {
    regexp {\S+\s*=\s*[-+.0-9]} $line
}

# Run a post script on a folder and return its exit code, output and errors
proc run_post {script folder {floor none}} {
    set command [list env -u SIGNOFF_BW_FLOOR_GHZ]
    if {$floor ne "none"} {
        lappend command SIGNOFF_BW_FLOOR_GHZ=$floor
    }
    lappend command [info nameofexecutable] [file join $::root benches $script] $folder
    set errors_file [file join $::runs post_errors.txt]
    set code 0
    if {[catch {exec {*}$command 2> $errors_file} output options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "cannot run $script: $output"
        }
        set code [lindex $error_code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set handle [open $errors_file]
    set errors [string trim [read $handle]]
    close $handle
    return [dict create code $code output $output errors $errors]
}

# Map the test model's Z code and ITUNE onto wn and xi
proc model_measure {scale code itune} {
    dz::eq::natural $cases::p1 $cases::p2 $cases::z1 [cases::z2 $code $scale] [cases::gain $itune]
}

# Work out the tuning ends exactly, from the closed forms on each Z code
proc closed_form_ends {codes {scale 1.0}} {
    set p1 $cases::p1
    set p2 $cases::p2
    set z1 $cases::z1
    set xi_points {}
    set wn_points {}
    foreach code $codes {
        set z2 [cases::z2 $code $scale]

        # Solve (z1 + z2 + A z2 p1/p2)^2 = 4 xi^2 z2 (z1 + A p1) for A
        set u [expr {$z1 + $z2}]
        set v [expr {$z2 * $p1 / $p2}]
        set w [expr {4.0 * 0.45 * 0.45 * $z2}]
        set a [expr {$v * $v}]
        set b [expr {2.0 * $u * $v - $w * $p1}]
        set c [expr {$u * $u - $w * $z1}]
        set discriminant [expr {$b * $b - 4.0 * $a * $c}]
        if {$discriminant >= 0.0} {
            foreach sign {-1 1} {
                set gain [expr {(-$b + $sign * sqrt($discriminant)) / (2.0 * $a)}]
                if {$gain >= 0.08 && $gain <= 0.80} {
                    lappend xi_points [expr {sqrt($z2 * ($z1 + $p1 * $gain))}]
                }
            }
        }

        # Solve z2 (z1 + A p1) = 64 for A
        set gain [expr {(64.0 / $z2 - $z1) / $p1}]
        if {$gain >= 0.08 && $gain <= 0.80} {
            lappend wn_points [expr {($z1 + $z2 + $gain * $z2 * $p1 / $p2) / 16.0}]
        }
    }
    set ends [dict create]
    if {[llength $xi_points]} {
        dict set ends fn_low_ghz [tcl::mathfunc::min {*}$xi_points]
        dict set ends fn_high_ghz [tcl::mathfunc::max {*}$xi_points]
    }
    if {[llength $wn_points]} {
        dict set ends xi_low [tcl::mathfunc::min {*}$wn_points]
        dict set ends xi_high [tcl::mathfunc::max {*}$wn_points]
    }
    return $ends
}

# Work out the tuning figures of a grid from the model, keeping only the
# points where a fit finds one complex pair below 20 GHz
proc grid_figures {codes itunes scale} {
    set points {}
    foreach code $codes {
        foreach itune $itunes {
            set zeros [model_measure $scale $code $itune]
            set point [dict create z_code $code itune_ua $itune]
            if {[dict get $zeros xi] < 1.0 && [dict get $zeros wn] < 20.0} {
                set point [dict merge $point $zeros]
            }
            lappend points $point
        }
    }
    dz::figures::tuning_figures $points
}

set all_codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend all_codes $code
}
set grid_itunes {0 10 20 30 40 50 60 70 80 90 100}

# Bandwidth and peaking against closed forms
puts "checking bandwidth and peaking against closed forms"

# The poles sit so that the -3 dB point lies between two samples, and the
# test checks that, because an edge taken from a sample instead of the
# interpolated crossing then misses by more than the tolerance.
test figures-bandwidth-two-poles {two real poles give the closed-form -3 dB point and no peaking} -body {
    set p1 2.8
    set p2 11.0
    set samples [sample [list two_poles $p1 $p2] 20]
    set result [dz::figures::bandwidth $samples]

    # Solve (1 + u/p1^2)(1 + u/p2^2) = 2 |H(0.1)|^-2 for u = f^2
    set level [expr {(1.0 + 0.01 / ($p1 * $p1)) * (1.0 + 0.01 / ($p2 * $p2))}]
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set c [expr {1.0 - 2.0 * $level}]
    set expected [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]

    set nearest_gap Inf
    foreach sample $samples {
        set nearest_gap [expr {min($nearest_gap, abs([lindex $sample 0] / $expected - 1.0))}]
    }
    list [compare [dict get $result bw_ghz] $expected 0.005] \
        [expr {$nearest_gap > 0.01}] [dict get $result peaking_db]
} -result {within 1 0.0}

test figures-bandwidth-second-order {an underdamped second order gives the closed-form peak and -3 dB point} -body {
    set wn 8.0
    set xi 0.3
    set result [dz::figures::bandwidth [sample {second_order 8.0 0.3} 200]]

    # Refer the peak and the -3 dB point to the value at 0.1 GHz, not DC
    set r0 [expr {0.1 / $wn}]
    set low [expr {(1.0 - $r0 * $r0) ** 2 + (2.0 * $xi * $r0) ** 2}]
    set peak [expr {1.0 / (2.0 * $xi * sqrt(1.0 - $xi * $xi))}]
    set expected_peaking [expr {20.0 * log10($peak * sqrt($low))}]
    set s [expr {1.0 - 2.0 * $xi * $xi}]
    set expected_bw [expr {$wn * sqrt($s + sqrt($s * $s + 2.0 * $low - 1.0))}]
    list [compare [dict get $result peaking_db] $expected_peaking 0.005] \
        [compare [dict get $result bw_ghz] $expected_bw 0.005]
} -result {within within}

test figures-bandwidth-reference-at-100mhz {the -3 dB point is taken from the value at 0.1 GHz, not from DC} -body {
    set result [dz::figures::bandwidth [sample {one_pole 0.2} 50 0.01 40.0]]
    compare [dict get $result bw_ghz] [expr {0.2 * sqrt(1.5)}] 0.005
} -result within

test figures-bandwidth-reference-interpolated {a reference between two samples is interpolated} -body {
    set samples [lmap f [cases::frequencies 20 0.0937 40.0] {list $f {*}[two_poles 3.0 11.0 $f]}]
    set shifted [dz::figures::bandwidth $samples]
    set aligned [dz::figures::bandwidth [sample {two_poles 3.0 11.0} 20]]
    compare [dict get $shifted bw_ghz] [dict get $aligned bw_ghz] 0.005
} -result within

test figures-bandwidth-first-crossing {the first fall below -3 dB is taken, interpolated in log f and dB} -body {
    set result [dz::figures::bandwidth [magnitudes {{0.1 1.0} {1.0 0.9} {2.0 0.5} {3.0 0.9} {4.0 0.3}}]]
    set fraction [expr {(-10.0 * log10(2.0) - 20.0 * log10(0.9)) / (20.0 * log10(0.5) - 20.0 * log10(0.9))}]
    list [compare [dict get $result bw_ghz] [expr {2.0 ** $fraction}] 1e-9] [dict get $result peaking_db]
} -result {within 0.0}

test figures-bandwidth-at-minus-3db {a sample exactly at -3 dB does not end the band, only one below it does} -body {
    set edge [expr {1.0 / sqrt(2.0)}]
    set result [dz::figures::bandwidth [magnitudes [list {0.1 1.0} [list 2.0 $edge] {3.0 0.9} {4.0 0.5}]]]
    expr {[dict get $result bw_ghz] > 3.0}
} -result 1

test figures-peaking-above-reference {peaking is the largest rise above the value at 0.1 GHz} -body {
    set result [dz::figures::bandwidth [magnitudes {{0.05 3.0} {0.1 1.0} {1.0 1.2} {2.0 1.1} {4.0 0.1}}]]
    compare [dict get $result peaking_db] [expr {20.0 * log10(1.2)}] 1e-9
} -result within

test figures-peaking-sampled {peaking is the largest sample, so at 20 points a decade it reads under 0.02 dB low and never high} -body {
    lmap xi {0.3 0.45 0.55} {
        set sampled [dict get [dz::figures::bandwidth [sample [list second_order 8.0 $xi] 20 0.1 60.0]] peaking_db]
        set exact [dict get [dz::eq::bandwidth [list second_order 8.0 $xi]] peaking_db]
        puts "  xi $xi: sampled [format %.4f $sampled] dB, exact [format %.4f $exact] dB"
        expr {$sampled <= $exact + 1e-9 && $exact - $sampled < 0.02}
    }
} -result {1 1 1}

test figures-peaking-never-negative {a falling response has zero peaking, not a negative one} -body {
    dict get [dz::figures::bandwidth [magnitudes {{0.1 1.0} {1.0 0.9} {2.0 0.5}}]] peaking_db
} -result 0.0

test figures-bandwidth-stays-above {a response that never falls 3 dB has no bandwidth and says why} -body {
    set result [dz::figures::bandwidth [magnitudes {{0.1 1.0} {10.0 0.8} {40.0 0.75}}]]
    list [dict exists $result bw_ghz] [dict get $result reason] [dict get $result peaking_db]
} -result {0 {the response stays above -3 dB up to 40 GHz} 0.0}

test figures-bandwidth-starts-above-reference {samples that begin above 0.1 GHz stop} -body {
    dz::figures::bandwidth [magnitudes {{0.2 1.0} {1.0 0.5}}]
} -returnCodes error -result {bandwidth: the samples begin at 0.2 GHz, above 0.1 GHz}

test figures-bandwidth-ends-below-reference {samples that end below 0.1 GHz stop} -body {
    dz::figures::bandwidth [magnitudes {{0.01 1.0} {0.05 0.5}}]
} -returnCodes error -result {bandwidth: the samples end at 0.05 GHz, below 0.1 GHz}

test figures-bandwidth-garbled-sample {a sample that is not three numbers stops} -body {
    dz::figures::bandwidth {{0.1 1.0 0.0} {1.0 nan 0.0}}
} -returnCodes error -match glob -result {*holds 'nan', which is not a number}

# Calibration rule
puts "checking the calibration rule"

test figures-choose-peaking-at-limit {a setting that peaks exactly 1.5 dB is allowed} -body {
    dict get [dz::figures::choose {
        {z_code 1 itune_ua 10 bw_ghz 20.0 peaking_db 1.5}
        {z_code 2 itune_ua 20 bw_ghz 15.0 peaking_db 0.5}
    }] z_code
} -result 1

test figures-choose-peaking-above-limit {a setting that peaks 1.5001 dB is passed over} -body {
    dict get [dz::figures::choose {
        {z_code 1 itune_ua 10 bw_ghz 20.0 peaking_db 1.5001}
        {z_code 2 itune_ua 20 bw_ghz 15.0 peaking_db 0.5}
    }] z_code
} -result 2

test figures-choose-widest-either-order {the widest allowed setting wins whichever comes first} -body {
    set narrow {z_code 1 itune_ua 10 bw_ghz 14.0 peaking_db 0.2}
    set wide {z_code 2 itune_ua 20 bw_ghz 16.0 peaking_db 1.0}
    list [dict get [dz::figures::choose [list $narrow $wide]] z_code] \
         [dict get [dz::figures::choose [list $wide $narrow]] z_code]
} -result {2 2}

test figures-choose-least-peaking-either-order {with none allowed, the least peaking wins whichever comes first} -body {
    set high {z_code 1 itune_ua 10 bw_ghz 20.0 peaking_db 2.5}
    set low {z_code 2 itune_ua 20 bw_ghz 12.0 peaking_db 1.8}
    list [dict get [dz::figures::choose [list $high $low]] z_code] \
         [dict get [dz::figures::choose [list $low $high]] z_code]
} -result {2 2}

test figures-choose-tie-no-crossing {of two allowed settings without a -3 dB crossing, the less peaking wins whichever comes first} -body {
    set more {z_code 1 itune_ua 10 peaking_db 1.2 reason {the response stays above -3 dB up to 40 GHz}}
    set less {z_code 2 itune_ua 20 peaking_db 0.3 reason {the response stays above -3 dB up to 40 GHz}}
    list [dict get [dz::figures::choose [list $more $less]] z_code] \
         [dict get [dz::figures::choose [list $less $more]] z_code]
} -result {2 2}

test figures-choose-tie-same-bandwidth {of two allowed settings with one bandwidth, the less peaking wins whichever comes first} -body {
    set more {z_code 1 itune_ua 10 bw_ghz 18.0 peaking_db 1.4}
    set less {z_code 2 itune_ua 20 bw_ghz 18.0 peaking_db 0.1}
    list [dict get [dz::figures::choose [list $more $less]] z_code] \
         [dict get [dz::figures::choose [list $less $more]] z_code]
} -result {2 2}

test figures-choose-tie-same-peaking {with none allowed and equal peaking, the wider wins whichever comes first} -body {
    set narrow {z_code 1 itune_ua 10 bw_ghz 10.0 peaking_db 2.0}
    set wide {z_code 2 itune_ua 20 bw_ghz 14.0 peaking_db 2.0}
    list [dict get [dz::figures::choose [list $narrow $wide]] z_code] \
         [dict get [dz::figures::choose [list $wide $narrow]] z_code]
} -result {2 2}

test figures-choose-other-limit {a given peaking limit replaces 1.5 dB} -body {
    dict get [dz::figures::choose {
        {z_code 1 itune_ua 10 bw_ghz 20.0 peaking_db 1.2}
        {z_code 2 itune_ua 20 bw_ghz 15.0 peaking_db 0.5}
    } 1.0] z_code
} -result 2

test figures-choose-without-bandwidth {an allowed setting that never falls 3 dB ranks above every bandwidth} -body {
    dict get [dz::figures::choose {
        {z_code 1 itune_ua 10 bw_ghz 30.0 peaking_db 0.5}
        {z_code 2 itune_ua 20 peaking_db 1.0 reason {the response stays above -3 dB up to 40 GHz}}
    }] z_code
} -result 2

test figures-choose-empty {no settings stop} -body {
    dz::figures::choose {}
} -returnCodes error -result {choose: there are no settings}

test figures-choose-garbled {a setting without a peaking number stops} -body {
    dz::figures::choose {{z_code 1 itune_ua 10 bw_ghz 20.0}}
} -returnCodes error -match glob -result {choose: setting 0 has no peaking_db number*}

# Bandwidth floor
test figures-bw-pass-at-floor {a bandwidth equal to the floor passes} -body {
    dz::figures::bw_pass 12.0 12
} -result 1

test figures-bw-pass-below-floor {a bandwidth just under the floor fails} -body {
    dz::figures::bw_pass 11.9999 12
} -result 0

test figures-bw-pass-garbled-floor {a floor that is no number stops} -body {
    dz::figures::bw_pass 14.0 twelve
} -returnCodes error -result {bw_pass: the floor 'twelve' is not a number}

# Tuning figures from points
puts "checking the tuning figures"

# Codes 1 to 3 cross xi 0.45 at wn 6, 10 and 8 GHz; codes 3 to 5 cross
# wn 8 GHz at xi 0.45, 0.25 and 0.85
set contour_points {
    {z_code 1 itune_ua 0 wn 5.0 xi 0.5}
    {z_code 1 itune_ua 10 wn 7.0 xi 0.4}
    {z_code 2 itune_ua 0 wn 9.0 xi 0.6}
    {z_code 2 itune_ua 10 wn 11.0 xi 0.3}
    {z_code 3 itune_ua 0 wn 7.0 xi 0.35}
    {z_code 3 itune_ua 10 wn 9.0 xi 0.55}
    {z_code 4 itune_ua 0 wn 7.0 xi 0.2}
    {z_code 4 itune_ua 10 wn 9.0 xi 0.3}
    {z_code 5 itune_ua 0 wn 6.0 xi 0.8}
    {z_code 5 itune_ua 10 wn 10.0 xi 0.9}
}

# Round each figure for comparison
proc rounded {figures} {
    set values {}
    dict for {name figure} $figures {
        lappend values $name [format %.6g [dict get $figure value]]
    }
    return $values
}

test figures-tuning-ends {the ends are the least and greatest contour values} -body {
    rounded [dz::figures::tuning_figures $contour_points]
} -result {fn_low_ghz 6 fn_high_ghz 10 xi_low 0.25 xi_high 0.85}

test figures-tuning-ends-reversed {the ends do not depend on the order of the points} -body {
    rounded [dz::figures::tuning_figures [lreverse $contour_points]]
} -result {fn_low_ghz 6 fn_high_ghz 10 xi_low 0.25 xi_high 0.85}

test figures-tuning-ends-where {each end records its Z code and interpolated ITUNE} -body {
    set figures [dz::figures::tuning_figures $contour_points]
    lmap name {fn_low_ghz fn_high_ghz xi_low xi_high} {
        format "%d@%.4g" [dict get $figures $name z_code] [dict get $figures $name itune_ua]
    }
} -result {1@5 2@5 4@5 5@5}

test figures-tuning-exact-point {a point exactly on the contour counts once, at its own value} -body {
    set figures [dz::figures::tuning_figures {
        {z_code 1 itune_ua 0 wn 5.0 xi 0.5}
        {z_code 1 itune_ua 10 wn 6.5 xi 0.45}
        {z_code 1 itune_ua 20 wn 7.0 xi 0.4}
    }]
    list [dict get $figures fn_low_ghz value] [dict get $figures fn_high_ghz value] \
         [dict get $figures fn_low_ghz lower] [dict get $figures fn_low_ghz upper]
} -result {6.5 6.5 10.0 10.0}

# xi falls from 0.5 to 0.3 and wn rises from 5 to 9 GHz over 20 uA, so
# xi = 0.45 lies a quarter of the way and wn = 8 GHz three quarters
set quarter_points {
    {z_code 1 itune_ua 0 wn 5.0 xi 0.5}
    {z_code 1 itune_ua 20 wn 9.0 xi 0.3}
}

# Fit order, held by a stored response of the block at tt (Z code 16,
# ITUNE 60 uA), written by tests/cases/write_block_response.tcl
source [file join $root tests cases block_response.tcl]

test figures-fit-order-block {the bench's fit leaves under 1e-5 error on the stored block response, which order 4 over 5 does not} -body {
    set point [lindex [dz::figures::fit_points [list [dict create samples $block_response where stored]]] 0]
    set fit [dz::fit::response $block_response {*}$dz::figures::fit_options]
    set lower [dz::fit::response $block_response -numerator 4 -denominator 5]
    list [format "%.4f %.4f" [dict get $point wn] [dict get $point xi]] \
        [expr {[dict get $fit error] < 1e-5}] [expr {[dict get $lower error] > 1e-5}]
} -result {{14.2805 0.4089} 1 1}

test figures-fit-order-four-refused {the order-4 fit of the stored block response is refused by the 1% acceptance limit} -body {
    dict get [dz::fit::response $block_response -numerator 4 -denominator 5] status
} -result above_limit

test figures-tuning-crossing-quarter {a crossing a quarter of the way up the bracket takes its ITUNE and value from the lower end} -body {
    set figures [dz::figures::tuning_figures $quarter_points]
    lmap name {fn_low_ghz xi_low} {
        set figure [dict get $figures $name]
        format "%.6g@%.6g in %g to %g" [dict get $figure value] [dict get $figure itune_ua] \
            [dict get $figure lower] [dict get $figure upper]
    }
} -result {{6@5 in 0 to 20} {0.35@15 in 0 to 20}}

test figures-tuning-crossing-quarter-reversed {the same crossing with the points in the other order} -body {
    set figures [dz::figures::tuning_figures [lreverse $quarter_points]]
    lmap name {fn_low_ghz xi_low} {
        format "%.6g@%.6g" [dict get $figures $name value] [dict get $figures $name itune_ua]
    }
} -result {6@5 0.35@15}

# Ties between contour points on two codes
set tied {
    {value 6.0 z_code 1 itune_ua 5.0}
    {value 6.0 z_code 2 itune_ua 7.0}
}

test figures-extreme-tie-least {of two equal least values the first found is kept, in either order} -body {
    list [dict get [dz::figures::extreme $tied min none] z_code] \
        [dict get [dz::figures::extreme [lreverse $tied] min none] z_code]
} -result {1 2}

test figures-extreme-tie-greatest {of two equal greatest values the first found is kept, in either order} -body {
    list [dict get [dz::figures::extreme $tied max none] z_code] \
        [dict get [dz::figures::extreme [lreverse $tied] max none] z_code]
} -result {1 2}

test figures-extreme-unequal {the least and greatest of unequal values, in either order} -body {
    set found {{value 6.0 z_code 1} {value 6.5 z_code 2}}
    list [dict get [dz::figures::extreme $found min none] z_code] \
        [dict get [dz::figures::extreme [lreverse $found] min none] z_code] \
        [dict get [dz::figures::extreme $found max none] z_code] \
        [dict get [dz::figures::extreme [lreverse $found] max none] z_code]
} -result {1 1 2 2}

test figures-tuning-failed-fit {a point without values is left out of the bracket} -body {
    set figures [dz::figures::tuning_figures {
        {z_code 1 itune_ua 0 wn 5.0 xi 0.5}
        {z_code 1 itune_ua 5 reason {fit error 3% is above the acceptance limit of 1%}}
        {z_code 1 itune_ua 10 wn 7.0 xi 0.4}
    }]
    format %.6g [dict get $figures fn_low_ghz value]
} -result 6

test figures-tuning-no-contour {figures without a contour give a reason and no value} -body {
    set figures [dz::figures::tuning_figures {
        {z_code 1 itune_ua 0 wn 7.0 xi 0.6}
        {z_code 1 itune_ua 10 wn 9.0 xi 0.7}
    }]
    list [dict get $figures fn_low_ghz] [dict get $figures fn_high_ghz] \
         [format %.6g [dict get $figures xi_low value]]
} -result {{reason {no xi 0.45 contour on any Z code}} {reason {no xi 0.45 contour on any Z code}} 0.65}

test figures-tuning-no-values {points without any values give a reason for every figure} -body {
    dict get [dz::figures::tuning_figures {{z_code 1 itune_ua 0 reason {no pair}}}] xi_high
} -result {reason {no point has a fitted wn and xi}}

test figures-tuning-twice {a point given twice stops} -body {
    dz::figures::tuning_figures {{z_code 1 itune_ua 0 wn 5 xi 0.5} {z_code 1 itune_ua 0.0 wn 6 xi 0.4}}
} -returnCodes error -result {tuning_figures: Z code 1 at ITUNE 0 uA is given twice}

test figures-format {figures print as name = number and reasons print without one} -body {
    set text [dz::figures::format_figures {
        fn_low_ghz {value 5.7312345}
        fn_high_ghz {reason {no xi 0.45 contour on any Z code}}
    }]
    list $text [lmap line [split $text \n] {looks_like_figure $line}]
} -result {{fn_low_ghz = 5.73123
no fn_high_ghz: no xi 0.45 contour on any Z code} {1 0}}

# Tuning search on the model
puts "searching the tuning range of the model"

# The refined ends must land within 1e-4 of the closed-form values, while
# the grid alone misses at least one of them by more than that
test figures-search-refined {bisection brings the grid figures within 1e-4 of the closed form} -body {
    set reference [closed_form_ends $all_codes]
    set points [dz::figures::tuning_search {model_measure 1.0} $all_codes $grid_itunes 8]
    set figures [dz::figures::tuning_figures $points]
    lmap name {fn_low_ghz fn_high_ghz xi_low xi_high} {
        compare [dict get $figures $name value] [dict get $reference $name] 1e-4
    }
} -result {within within within within}

test figures-search-grid-alone {the grid without bisection misses the closed form by more than 1e-4} -body {
    set reference [closed_form_ends $all_codes]
    set points [dz::figures::tuning_search {model_measure 1.0} $all_codes $grid_itunes 0]
    set figures [dz::figures::tuning_figures $points]
    set missed 0
    foreach name {fn_low_ghz fn_high_ghz xi_low xi_high} {
        if {![within [dict get $figures $name value] [dict get $reference $name] 1e-4]} {
            incr missed
        }
    }
    expr {$missed > 0}
} -result 1

test figures-search-two-itune-values {every Z code at the two ends of ITUNE, then bisection, lands within 1e-4 of the closed form} -body {
    set reference [closed_form_ends $all_codes]
    set points [dz::figures::tuning_search {model_measure 1.0} $all_codes {0 100} 8 {apply {{line} {}}}]
    set figures [dz::figures::tuning_figures $points]
    lmap name {fn_low_ghz fn_high_ghz xi_low xi_high} {
        compare [dict get $figures $name value] [dict get $reference $name] 1e-4
    }
} -result {within within within within}

test figures-search-coarse-z-grid {an end that lies on a Z code between the grid codes is still found} -body {
    set reference [closed_form_ends $all_codes]
    set points [dz::figures::tuning_search {model_measure 1.0} {0 8 16 24 31} $grid_itunes 8 {apply {{line} {}}}]
    set figures [dz::figures::tuning_figures $points]
    lmap name {fn_low_ghz fn_high_ghz xi_low xi_high} {
        compare [dict get $figures $name value] [dict get $reference $name] 1e-3
    }
} -result {within within within within}

test figures-search-two-itune-rounds {the two-value grid refines xi_high again on codes 30 and 29, 112 runs in all} -body {
    set ::reports {}
    set points [dz::figures::tuning_search {model_measure 1.0} $all_codes {0 100} 8 {lappend ::reports}]
    list [llength $points] [lmap line $::reports {
        if {[regexp {^xi_high refined on Z code (\d+)} $line -> code]} {set code} else continue
    }]
} -result {112 {31 30 29}}

# Give xi a square law in ITUNE on each code, so that the coarse bracket of
# every code reads 0.1 above its refined value and the next code down wins
proc square_law_measure {code itune} {
    set fraction [expr {$itune / 100.0}]
    dict create wn [expr {4.0 + 8.0 * $fraction}] \
        xi [expr {0.5 + 0.01 * $code + 0.4 * $fraction * $fraction}]
}

test figures-search-rounds-capped {an end refined on three codes stops and says that it stays on a coarse bracket} -body {
    set ::reports {}
    set points [dz::figures::tuning_search square_law_measure {0 1 2 3 4} {0 100} 8 {lappend ::reports}]
    set figures [dz::figures::tuning_figures $points]
    list [llength $points] [format %.4f [dict get $figures xi_high value]] \
        [dict get $figures xi_high z_code] [format %.4f [dict get $figures xi_low value]] \
        [lsearch -inline -glob $::reports {xi_high stays*}]
} -result {14 0.7100 1 0.6000 {xi_high stays on a coarse bracket at Z code 1 after refinement on three codes}}

test figures-search-square-law-end {with xi on a square law in ITUNE the search still finds the true xi_high of 0.64 on code 4} -body {
    set points [dz::figures::tuning_search square_law_measure {0 1 2 3 4} {0 100} 8 {apply {{line} {}}}]
    set figures [dz::figures::tuning_figures $points]
    list [format %.4f [dict get $figures xi_high value]] [dict get $figures xi_high z_code]
} -result {0.6400 4}

# Count each call to the model
proc counting_measure {code itune} {
    incr ::measure_calls
    model_measure 1.0 $code $itune
}

test figures-search-count {the search measures the grid and then 4 times the steps} -body {
    set ::measure_calls 0
    set points [dz::figures::tuning_search counting_measure $all_codes $grid_itunes 8]
    list [llength $points] $::measure_calls [expr {[llength $all_codes] * [llength $grid_itunes] + 4 * 8}]
} -result {384 384 384}

test figures-search-no-repeat {no Z code and ITUNE pair is measured twice} -body {
    set points [dz::figures::tuning_search {model_measure 1.0} $all_codes $grid_itunes 12]
    set keys [lmap point $points {list [dict get $point z_code] [expr {double([dict get $point itune_ua])}]}]
    expr {[llength [lsort -unique $keys]] == [llength $keys]}
} -result 1

# Fail the fit on Z code 0 between 14.5 and 16 uA, inside the bracket of fn_low_ghz
proc failing_measure {code itune} {
    incr ::measure_calls
    if {$code == 0 && $itune > 14.5 && $itune < 16.0} {
        return [dict create reason "fit error 2% is above the acceptance limit of 1%"]
    }
    model_measure 1.0 $code $itune
}

test figures-search-failed-midpoint {a midpoint without a value ends that end's refinement alone} -body {
    set ::measure_calls 0
    set ::reports {}
    set points [dz::figures::tuning_search failing_measure $all_codes $grid_itunes 8 {lappend ::reports}]
    set stopped [lsearch -all -inline -glob $::reports {fn_low_ghz refinement ends*}]
    list [llength $points] $::measure_calls [llength $stopped] \
        [dict exists [dz::figures::tuning_figures $points] fn_low_ghz value]
} -match glob -result {3?? 3?? 1 1}

test figures-search-failed-midpoint-count {the failed end takes fewer steps and the others take all of theirs} -body {
    set ::reports {}
    set points [dz::figures::tuning_search failing_measure $all_codes $grid_itunes 8 {lappend ::reports}]
    set grid [expr {[llength $all_codes] * [llength $grid_itunes]}]
    set extra [expr {[llength $points] - $grid}]
    list [expr {$extra >= 3 * 8 + 1 && $extra < 4 * 8}] \
        [llength [lsearch -all -glob $::reports {* in 8 of 8 steps}]]
} -result {1 3}

# Doubling z2 still lets the lowest codes reach xi 0.45 at the top of ITUNE,
# so the case without a contour takes z2 four times higher
test figures-search-no-contour {z2 four times higher leaves no xi 0.45 contour and keeps the xi figures} -body {
    set points [dz::figures::tuning_search {model_measure 4.0} $all_codes $grid_itunes 8 {lappend ::reports}]
    set figures [dz::figures::tuning_figures $points]
    set reference [closed_form_ends $all_codes 4.0]
    list [dict get $figures fn_low_ghz reason] [dict get $figures fn_high_ghz reason] \
        [compare [dict get $figures xi_low value] [dict get $reference xi_low] 1e-4] \
        [compare [dict get $figures xi_high value] [dict get $reference xi_high] 1e-4] \
        [expr {[llength $points] == [llength $all_codes] * [llength $grid_itunes] + 2 * 8}] \
        [dict exists $reference fn_low_ghz]
} -result {{no xi 0.45 contour on any Z code} {no xi 0.45 contour on any Z code} within within 1 0}

test figures-search-garbled-measure {a measurement with neither values nor a reason stops} -body {
    dz::figures::tuning_search {apply {{code itune} {dict create status ok}}} {0 1} {0 100} 2
} -returnCodes error -match glob -result {tuning_search: the measurement at Z code 0, ITUNE 0 uA gave neither*}

# Post scripts on folders written from the model
set tuning_codes {0 4 8 12 16 20 24 28 31}

test figures-tuning-post-model {the tuning script prints the figures of a model folder} -body {
    set folder [file join $runs tuning_model]
    puts "writing and fitting [expr {[llength $tuning_codes] * [llength $grid_itunes]}] model responses"
    cases::write_tuning_run $folder $tuning_codes $grid_itunes
    set run [run_post tuning_post.tcl $folder]
    set output [dict get $run output]
    set expected [grid_figures $tuning_codes $grid_itunes 1.0]
    list [dict get $run code] \
        {*}[lmap name {fn_low_ghz fn_high_ghz xi_low xi_high} {
            compare [read_figure $output $name] [dict get $expected $name value] 1e-4
        }] \
        [regexp -line {^read 99 responses from } $output] \
        [regexp -line {^fit failed at Z code 31, ITUNE 0 uA \(eq_z31_i0.txt\): no complex zero pair} $output]
} -result {0 within within within within 1 1}

test figures-tuning-post-no-contour {without an xi 0.45 contour the fn figures give their reason and the xi figures print} -body {
    set folder [file join $runs tuning_no_contour]
    set codes {0 8 16 24 31}
    puts "writing and fitting [expr {[llength $codes] * [llength $grid_itunes]}] model responses with z2 four times higher"
    cases::write_tuning_run $folder $codes $grid_itunes 4.0
    set run [run_post tuning_post.tcl $folder]
    set output [dict get $run output]
    set expected [grid_figures $codes $grid_itunes 4.0]
    set figure_lines [lsearch -all -inline -regexp [split $output \n] {^(no )?(fn|xi)_}]
    list [dict get $run code] [lrange $figure_lines 0 1] \
        [compare [read_figure $output xi_low] [dict get $expected xi_low value] 1e-4] \
        [compare [read_figure $output xi_high] [dict get $expected xi_high value] 1e-4] \
        [lmap line $figure_lines {looks_like_figure $line}]
} -result {0 {{no fn_low_ghz: no xi 0.45 contour on any Z code} {no fn_high_ghz: no xi 0.45 contour on any Z code}} within within {0 0 1 1}}

set cascade_codes {0 4 8 12 16 20 24 28 31}
set cascade_itunes {0 20 40 60 80 100}
set cascade_folder [file join $runs cascade_model]
puts "writing [expr {[llength $cascade_codes] * [llength $cascade_itunes]}] model cascade responses"
cases::write_cascade_run $cascade_folder $cascade_codes $cascade_itunes

# Choose among the settings on the analytic bandwidths
proc analytic_choice {codes itunes} {
    set settings {}
    foreach code $codes {
        foreach itune $itunes {
            set response [list dz::eq::cascade [cases::params $code $itune] [dz::eq::reference_vcsel]]
            lappend settings [dict merge [dict create z_code $code itune_ua $itune] \
                [dz::eq::bandwidth $response 200.0]]
        }
    }
    dz::figures::choose $settings
}

# The responses hold 100 samples a decade, so the sampled peak lies within
# 0.01 dB of the analytic one and the interpolated edge within 0.5%
test figures-cascade-post-model {the cascade script prints the chosen setting of a model folder} -body {
    set run [run_post cascade_post.tcl $cascade_folder]
    set output [dict get $run output]
    set expected [analytic_choice $cascade_codes $cascade_itunes]
    list [dict get $run code] \
        [compare [read_figure $output bw_ghz] [dict get $expected bw_ghz] 0.005] \
        [expr {abs([read_figure $output peaking_db] - [dict get $expected peaking_db]) <= 0.01}] \
        [expr {[read_figure $output z_code] == [dict get $expected z_code]}] \
        [expr {[read_figure $output itune_ua] == [dict get $expected itune_ua]}] \
        [regexp -line {^bw_pass} $output] \
        [regexp -line {^read 54 responses from } $output]
} -result {0 within 1 1 1 0 1}

# Two settings: a second order of 20 GHz whose peak rises 1.55 dB, with a
# sample on the peak, and a single pole of 15 GHz
proc peaking_folder {name order} {
    set folder [file join $::runs $name]
    set magnitude [expr {pow(10.0, 1.55 / 20.0)}]
    set xi [expr {sqrt((1.0 - sqrt(1.0 - 1.0 / ($magnitude * $magnitude))) / 2.0)}]
    set peak [expr {20.0 * sqrt(1.0 - 2.0 * $xi * $xi)}]
    set frequencies [lsort -real -unique [list {*}[cases::frequencies 100 0.1 60.0] $peak]]
    cases::write_wrdata [file join $folder wide.txt] [list second_order 20.0 $xi] $frequencies
    cases::write_wrdata [file join $folder narrow.txt] [list one_pole 15.0] $frequencies
    set lines [dict create wide "20 100 wide.txt" narrow "4 30 narrow.txt"]
    write_file [file join $folder points.txt] "[join [lmap which $order {dict get $lines $which}] \n]\n"
    return $folder
}

test figures-cascade-post-limit {of a setting peaking 1.55 dB and a narrower flat one, the narrower is chosen in either order} -body {
    lmap order {{wide narrow} {narrow wide}} {
        set run [run_post cascade_post.tcl [peaking_folder peaking_[join $order _] $order]]
        set output [dict get $run output]
        list [dict get $run code] [read_figure $output z_code] [compare [read_figure $output bw_ghz] 15.0 0.005]
    }
} -result {{0 4.0 within} {0 4.0 within}}

test figures-cascade-post-limit-wide-peak {the wider setting reads its 1.55 dB of peaking, just past the limit} -body {
    set folder [peaking_folder peaking_wide_alone wide]
    set run [run_post cascade_post.tcl $folder]
    set peaking [read_figure [dict get $run output] peaking_db]
    list [expr {$peaking > 1.549 && $peaking <= 1.55}] [expr {[read_figure [dict get $run output] bw_ghz] > 15.0}] \
        [regexp -line {^every setting peaks more than 1.5 dB} [dict get $run output]]
} -result {1 1 1}

test figures-cascade-post-floor-met {bw_pass is 1 where the chosen bandwidth meets the floor} -body {
    set run [run_post cascade_post.tcl $cascade_folder 30]
    list [dict get $run code] [read_figure [dict get $run output] bw_pass]
} -result {0 1.0}

test figures-cascade-post-floor-missed {bw_pass is 0 where the chosen bandwidth is under the floor} -body {
    set run [run_post cascade_post.tcl $cascade_folder 40]
    list [dict get $run code] [read_figure [dict get $run output] bw_pass]
} -result {0 0.0}

test figures-cascade-post-floor-garbled {a floor that is no number stops the script} -body {
    set run [run_post cascade_post.tcl $cascade_folder 12GHz]
    list [dict get $run code] [dict get $run errors]
} -result {1 {cascade_post: SIGNOFF_BW_FLOOR_GHZ is '12GHz', which is not a number}}

test figures-cascade-post-no-bandwidth {a chosen response that never falls 3 dB leaves bw_ghz and bw_pass out with their reason} -body {
    set folder [file join $runs cascade_flat]
    cases::write_wrdata [file join $folder flat.txt] {apply {{f} {list 1.0 0.0}}} [cases::frequencies 10]
    write_file [file join $folder points.txt] "3 50 flat.txt\n"
    set run [run_post cascade_post.tcl $folder 12]
    set output [dict get $run output]
    list [dict get $run code] \
        [lsearch -all -inline -regexp [split $output \n] {^no }] \
        [read_figure $output peaking_db] [read_figure $output z_code]
} -result {0 {{no bw_ghz: the response stays above -3 dB up to 40 GHz} {no bw_pass: no bandwidth to hold against the 12 GHz floor}} 0.0 3.0}

test figures-cascade-post-short-sweep {a response that begins above 0.1 GHz stops the script} -body {
    set folder [file join $runs cascade_short]
    cases::write_wrdata [file join $folder short.txt] {apply {{f} {list 1.0 0.0}}} [cases::frequencies 10 1.0 40.0]
    write_file [file join $folder points.txt] "3 50 short.txt\n"
    set run [run_post cascade_post.tcl $folder]
    list [dict get $run code] [dict get $run errors]
} -match glob -result {1 {cascade_post: */points.txt line 1: bandwidth: the samples begin at 1 GHz, above 0.1 GHz}}

test figures-tuning-post-short-sweep {a response with too few samples between 0.1 and 40 GHz to fit stops the script} -body {
    set folder [file join $runs tuning_short]
    cases::write_wrdata [file join $folder short.txt] [list dz::eq::equalizer [cases::params 4 40]] \
        [cases::frequencies 2 10.0 40.0]
    write_file [file join $folder points.txt] "4 40 short.txt\n"
    set run [run_post tuning_post.tcl $folder]
    list [dict get $run code] [dict get $run errors]
} -match glob -result {1 {tuning_post: */points.txt line 1: response: 3 samples between 0.1 and 40.0 GHz, at least 12 are needed}}

# Broken input for both scripts
puts "checking broken input"
set good_response [file join $runs good.txt]
cases::write_wrdata $good_response [list dz::eq::equalizer [cases::params 4 40]] [cases::frequencies 20]

# Write a run folder with the given points.txt and a good response
proc broken_folder {name points} {
    set folder [file join $::runs broken $name]
    file mkdir $folder
    file copy -force $::good_response [file join $folder good.txt]
    write_file [file join $folder points.txt] $points
    return $folder
}

set broken_cases {
    missing-folder {} {*does not exist}
    missing-points {} {*points.txt does not exist}
    empty-points {} {*points.txt lists no points}
    field-count "4 40 good.txt\n5 50\n" {*points.txt line 2 has 2 fields where 3 *}
    garbled-code "4 40 good.txt\nfour 50 good.txt\n" {*points.txt line 2: Z code 'four' is not a whole number}
    fraction-code "4.5 40 good.txt\n" {*points.txt line 1: Z code '4.5' is not a whole number}
    garbled-itune "4 40uA good.txt\n" {*points.txt line 1: ITUNE '40uA' is not a number}
    missing-response "4 40 good.txt\n5 40 absent.txt\n" {*points.txt line 2: response file */absent.txt does not exist}
    garbled-response "4 40 good.txt\n5 40 garbled.txt\n" {*points.txt line 2: read_response: */garbled.txt line 2 holds '0.5x', which is not a number}
    empty-response "4 40 empty.txt\n" {*points.txt line 1: read_response: */empty.txt holds no samples}
    repeated-point "4 40 good.txt\n4 40.0 good.txt\n" {*points.txt line 2 lists Z code 4 at ITUNE 40 uA again (first on line 1)}
}

foreach script {tuning_post cascade_post} {
    foreach {name points message} $broken_cases {
        test figures-[string map {_ -} $script]-$name "[string map {_ { }} $script] stops with a message on $name input" -body {
            set folder [broken_folder $script-$name $points]
            switch -- $name {
                missing-folder {
                    file delete -force $folder
                }
                missing-points {
                    file delete [file join $folder points.txt]
                }
                garbled-response {
                    write_file [file join $folder garbled.txt] "1e8 1.0 0.0\n2e8 0.5x 0.0\n"
                }
                empty-response {
                    write_file [file join $folder empty.txt] ""
                }
            }
            set run [run_post $script.tcl $folder]
            list [dict get $run code] [dict get $run errors] \
                [llength [lsearch -all -regexp [split [dict get $run output] \n] {^\S+ = }]]
        } -match glob -result [list 1 "$script: $message" 0]
    }
}

test figures-post-usage {a script without a folder stops} -body {
    set code [catch {exec [info nameofexecutable] [file join $root benches tuning_post.tcl] 2>@1} output]
    list $code $output
} -match glob -result {1 {tuning_post: usage: *}}

# Sample division and interpolation of the fault model
test figures-divide-hand {(2 + 2j)/(1 + 1j) = 2 and (0 + 1j)/(0 + 2j) = 0.5} -body {
    dz::figures::divide {{0.1 2.0 2.0} {1.0 0.0 1.0}} {{0.1 1.0 1.0} {1.0 0.0 2.0}}
} -result {{0.1 2.0 0.0} {1.0 0.5 0.0}}

test figures-divide-other-sweep {sweeps at different frequencies are refused} -body {
    dz::figures::divide {{0.1 1 0} {1.0 1 0}} {{0.1 1 0} {2.0 1 0}}
} -returnCodes error -result {divide: the two sweeps differ at 1.0 and 2.0 GHz}

test figures-divide-lengths {sweeps of different lengths are refused} -body {
    dz::figures::divide {{0.1 1 0} {1.0 1 0}} {{0.1 1 0}}
} -returnCodes error -result {divide: the sweeps have 2 and 1 samples}

test figures-divide-zero {a zero denominator is refused} -body {
    dz::figures::divide {{0.1 1 0}} {{0.1 0.0 0.0}}
} -returnCodes error -result {divide: the denominator is zero at 0.1 GHz}

test figures-divide-garbled {a garbled sample is refused} -body {
    dz::figures::divide {{0.1 1x 0}} {{0.1 1 0}}
} -returnCodes error -match glob -result {*1x*}

test figures-interpolate-hand {halfway between (10, 1) and (20, 3) is 2, and the ends are their values} -body {
    set points {{0 0} {10 1} {20 3}}
    list [dz::figures::interpolate $points 15] [dz::figures::interpolate $points 0] \
        [dz::figures::interpolate $points 20] [dz::figures::interpolate $points 10]
} -result {2.0 0.0 3.0 1.0}

test figures-interpolate-falling {a falling series is interpolated as well} -body {
    dz::figures::interpolate {{0 4} {10 2}} 2.5
} -result 3.5

test figures-interpolate-just-outside {a value just past either end is refused} -body {
    set points {{0 0} {100 1}}
    list [catch {dz::figures::interpolate $points 100.001} above] $above \
        [catch {dz::figures::interpolate $points -0.001} below] $below
} -result {1 {interpolate: 100.001 lies outside 0 to 100} 1 {interpolate: -0.001 lies outside 0 to 100}}

test figures-interpolate-unsorted {points out of order are refused} -body {
    dz::figures::interpolate {{0 0} {20 1} {10 2}} 5
} -returnCodes error -result {interpolate: the points are not in rising x (10 follows 20)}

test figures-interpolate-garbled {a garbled point is refused, even past the bracket} -body {
    dz::figures::interpolate {{0 0} {10 1} {20 x}} 5
} -returnCodes error -result {interpolate: the point '20 x' is not two numbers}

test figures-interpolate-one-point {a single point is refused} -body {
    dz::figures::interpolate {{0 0}} 0
} -returnCodes error -result {interpolate: at least two points are needed}

test figures-interpolate-garbled-x {an x that is no number is refused} -body {
    dz::figures::interpolate {{0 0} {10 1}} ten
} -returnCodes error -result {interpolate: 'ten' is not a number}

cleanupTests
