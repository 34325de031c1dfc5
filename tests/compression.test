# Compression figures

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require deltazeros::compression

set frequency 1e9
set period [expr {1.0 / $frequency}]
set pi [expr {acos(-1)}]

# Say whether a figure lies within an absolute tolerance of its reference
proc near {value reference tolerance text} {
    set word [expr {abs($value - $reference) <= $tolerance ? "within" : "outside"}]
    puts [format "%s: %.6g against %.6g, to %g, %s" $word $value $reference $tolerance $text]
    expr {$word eq "within"}
}

# Sample a sum of harmonics {order amplitude phase} up to an end time, on
# steps that vary between a fifth of and the whole of 1/200 of the period
proc record {harmonics end {offset 0.0}} {
    set samples {}
    set time 0.0
    set count 0
    while {1} {
        set level $offset
        foreach {order amplitude phase} $harmonics {
            set level [expr {$level + $amplitude * sin(2 * $::pi * $order * $::frequency * $time + $phase)}]
        }
        lappend samples [list $time $level]
        if {$time >= $end} break
        set fraction [expr {fmod($count * 0.6180339887, 1.0)}]
        set time [expr {min($end, $time + $::period / 200 * (0.2 + 0.8 * $fraction))}]
        incr count
    }
    return $samples
}

# Give a gain table {amplitude gain} from levels in dB against a gain of 0.05
proc table {rows} {
    lmap {amplitude db} $rows {
        list $amplitude [expr {0.05 * pow(10.0, $db / 20.0)}]
    }
}

# Give the kind and amplitude of the 1 dB point, the amplitude to 1e-9
proc point {rows} {
    set figures [dz::compression::one_db_point [table $rows]]
    set amplitude [dict get $figures amplitude]
    if {$amplitude ne ""} {
        set amplitude [format %.9g $amplitude]
    }
    list [dict get $figures kind] $amplitude
}

test compression-pure-sine {a sine of 0.3 V at 0.7 rad on a variable step gives its amplitude and phase} -body {
    set result [dz::compression::fundamental [record {1 0.3 0.7} 4.2e-9] $frequency 1.37e-9 2]
    list [near [dict get $result amplitude] 0.3 3e-4 "amplitude"] \
        [near [dict get $result phase] 0.7 1e-3 "phase"]
} -result {1 1}

test compression-third-harmonic {a third harmonic of half the fundamental and an offset leave the fundamental unchanged} -body {
    set samples [record {1 0.2 -1.1 3 0.1 0.4} 4e-9 0.35]
    set result [dz::compression::fundamental $samples $frequency 1e-9 3]
    set third [dz::compression::fundamental $samples [expr {3 * $frequency}] 1e-9 9]
    list [near [dict get $result amplitude] 0.2 2e-4 "fundamental"] \
        [near [dict get $result phase] -1.1 1e-3 "phase"] \
        [near [dict get $third amplitude] 0.1 1e-4 "third harmonic"]
} -result {1 1 1}

test compression-equal-times {two samples at one printed time are taken, and a time that goes back is refused} -body {
    set samples [record {1 0.3 0.0} 2e-9]
    set doubled [linsert $samples 100 [lindex $samples 100]]
    set result [dz::compression::fundamental $doubled $frequency 0 2]
    set backwards [lreplace $samples 101 101 [list 0.0 0.0]]
    list [near [dict get $result amplitude] 0.3 3e-4 "amplitude"] \
        [catch {dz::compression::fundamental $backwards $frequency 0 2} message] $message
} -match glob -result {1 1 {fundamental: the time of sample 101, 0.0 s, goes back from * s}}

test compression-compresses {levels of 0, -0.2, -0.6 and -1.6 dB at 10, 50, 100 and 200 mV compress 1 dB at 140 mV} -body {
    set figures [dz::compression::one_db_point [table {10 0 50 -0.2 100 -0.6 200 -1.6}]]
    list [format %.6g [dict get $figures small_signal]] [point {10 0 50 -0.2 100 -0.6 200 -1.6}]
} -result {0.05 {compression 140}}

test compression-expands {levels of 0, 0.5 and 2 dB at 10, 100 and 300 mV expand 1 dB at 166.7 mV} -body {
    point {10 0 100 0.5 300 2.0}
} -result {expansion 166.666667}

test compression-first-crossing {of an expansion then a compression, or the reverse, the first is taken, in either order of rows} -body {
    list [point {10 0 50 -0.5 100 1.5 200 -3.0}] [point {200 -3.0 100 1.5 50 -0.5 10 0}] \
        [point {10 0 50 0.5 100 -1.5 200 3.0}] [point {200 3.0 10 0 100 -1.5 50 0.5}]
} -result {{expansion 87.5} {expansion 87.5} {compression 87.5} {compression 87.5}}

# 20 log10(0.1) is -20 dB exactly, so a limit of 20 dB is reached at 2
test compression-at-limit {a gain that falls exactly by the limit compresses at that amplitude} -body {
    set figures [dz::compression::one_db_point {{1 1.0} {2 0.1}} 20]
    list [dict get $figures kind] [dict get $figures amplitude]
} -result {compression 2.0}

test compression-never {a table that stays within 1 dB has no 1 dB point} -body {
    set figures [dz::compression::one_db_point [table {10 0 100 -0.3 200 -0.9 400 0.5}]]
    list [dict get $figures kind] [dict get $figures amplitude] \
        [lmap level [dict get $figures levels] {format %.3g [lindex $level 1]}]
} -result {none {} {0 -0.3 -0.9 0.5}}

test compression-bad-record {a garbled sample, an empty record and a record shorter than one period are refused} -body {
    set samples [record {1 0.3 0.0} 2e-9]
    set garbled [lreplace $samples 50 50 {5e-11 high}]
    set results {}
    foreach arguments [list [list $garbled $frequency 0 2] [list {} $frequency 0 1] \
            [list [record {1 0.3 0.0} 0.8e-9] $frequency 0 1] [list $samples $frequency 0.5e-9 2]] {
        lappend results [catch {dz::compression::fundamental {*}$arguments} message] $message
    }
    return $results
} -match glob -result {1 {fundamental: sample 50 '5e-11 high' is not a pair of numbers *} 1 {fundamental: the record holds 0 samples, fewer than two} 1 {fundamental: the record runs from 0 to 8e-10 s, 0.8 periods, and does not cover 1 periods from 0 s} 1 {fundamental: the record runs from 0 to 2e-09 s, 2 periods, and does not cover 2 periods from 5e-10 s}}

test compression-record-edge {a record 0.5% of a period short of its two periods is refused, and one that reaches them is measured} -body {
    set short [record {1 0.3 0.0} [expr {1.995 * $period}]]
    set whole [record {1 0.3 0.0} [expr {2.0 * $period}]]
    list [catch {dz::compression::fundamental $short $frequency 0 2} message] $message \
        [near [dict get [dz::compression::fundamental $whole $frequency 0 2] amplitude] 0.3 3e-4 "amplitude"]
} -result {1 {fundamental: the record runs from 0 to 1.995e-09 s, 2 periods, and does not cover 2 periods from 0 s} 1}

test compression-bad-frequency {a frequency that is zero, negative or not a number, and periods that are not a positive whole number are refused} -body {
    set samples [record {1 0.3 0.0} 2e-9]
    set results {}
    foreach {value periods} {0 1 -1e9 1 1GHz 1 1e9 0 1e9 1.5} {
        lappend results [catch {dz::compression::fundamental $samples $value 0 $periods} message] $message
    }
    return $results
} -result {1 {fundamental: the frequency 0.0 Hz is not positive} 1 {fundamental: the frequency -1000000000.0 Hz is not positive} 1 {fundamental: frequency '1GHz' is not a number} 1 {fundamental: '0' periods is not a positive whole number} 1 {fundamental: '1.5' periods is not a positive whole number}}

test compression-bad-table {a gain that is not a number or not positive, a repeated amplitude and a table of one row are refused} -body {
    set results {}
    foreach rows {{{10 0.05} {100 -}} {{10 0.05} {100 0}} {{10 0.05} {10 0.04}} {{10 0.05}} {}} {
        lappend results [catch {dz::compression::one_db_point $rows} message] $message
    }
    return $results
} -result {1 {one_db_point: gain '-' is not a number} 1 {one_db_point: '100 0' holds a value at or below zero} 1 {one_db_point: the amplitude 10.0 is listed twice} 1 {one_db_point: the table holds 1 amplitudes, fewer than two} 1 {one_db_point: the table holds 0 amplitudes, fewer than two}}

cleanupTests
