# Compression figures

package require Tcl 8.6

namespace eval dz::compression {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable grid 256
}

# Read one number among the arguments
proc dz::compression::check_number {caller name value} {
    variable number
    if {![regexp $number $value]} {
        error "$caller: $name '$value' is not a number"
    }
    expr {double($value)}
}

# Split a record of {t v} pairs into times and values. ngspice can take steps
# finer than wrdata prints, so equal times are kept and only a step back is refused.
proc dz::compression::read_record {samples} {
    variable number
    if {[llength $samples] < 2} {
        error "fundamental: the record holds [llength $samples] samples, fewer than two"
    }
    set times {}
    set values {}
    set previous -Inf
    set index 0
    foreach sample $samples {
        lassign $sample time value
        if {[llength $sample] != 2 || ![regexp $number $time] || ![regexp $number $value]} {
            error "fundamental: sample $index '$sample' is not a pair of numbers (time in s, level in V)"
        }
        if {$time < $previous} {
            error "fundamental: the time of sample $index, $time s, goes back from $previous s"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
        set previous $time
        incr index
    }
    list $times $values
}

# Measure the component at one frequency over whole periods from a start time.
# The record is interpolated onto a uniform grid first, because ngspice writes
# a variable step. The phase is that of a sine, amplitude * sin(2 pi f t + phase).
proc dz::compression::fundamental {samples frequency start periods} {
    variable grid
    set frequency [check_number fundamental frequency $frequency]
    set start [check_number fundamental "start time" $start]
    if {$frequency <= 0} {
        error "fundamental: the frequency $frequency Hz is not positive"
    }
    if {![string is entier -strict $periods] || $periods < 1} {
        error "fundamental: '$periods' periods is not a positive whole number"
    }
    lassign [read_record $samples] times values

    # Check that the record spans the periods analysed
    set period [expr {1.0 / $frequency}]
    set stop [expr {$start + $periods * $period}]
    set slack [expr {1e-6 * $period}]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$first > $start + $slack || $last < $stop - $slack} {
        error [format "fundamental: the record runs from %g to %g s, %.3g periods, and does not cover %d periods from %g s" \
            $first $last [expr {($last - $first) * $frequency}] $periods $start]
    }

    # Sum the uniform grid against a sine and a cosine
    set count [expr {$periods * $grid}]
    set index 0
    set end [expr {[llength $times] - 1}]
    set sine 0.0
    set cosine 0.0
    set pi [expr {acos(-1)}]
    set offset [expr {2 * $pi * fmod($start * $frequency, 1.0)}]
    for {set point 0} {$point < $count} {incr point} {
        set time [expr {$start + $point * $period / $grid}]
        while {$index < $end - 1 && [lindex $times $index+1] <= $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        set level [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v1}]
        set angle [expr {$offset + 2 * $pi * ($point % $grid) / $grid}]
        set sine [expr {$sine + $level * sin($angle)}]
        set cosine [expr {$cosine + $level * cos($angle)}]
    }
    set in_phase [expr {2.0 * $sine / $count}]
    set quadrature [expr {2.0 * $cosine / $count}]
    dict create amplitude [expr {hypot($in_phase, $quadrature)}] \
        phase [expr {atan2($quadrature, $in_phase)}]
}

# Find the first amplitude where the gain has moved by the limit in dB either
# way, from {amplitude gain} pairs in any order, interpolating linearly in dB.
# The gain at the least amplitude is taken as the small-signal gain.
proc dz::compression::one_db_point {table {limit 1.0}} {
    set limit [check_number one_db_point limit $limit]
    if {$limit <= 0} {
        error "one_db_point: the limit $limit dB is not positive"
    }
    if {[llength $table] < 2} {
        error "one_db_point: the table holds [llength $table] amplitudes, fewer than two"
    }
    set rows {}
    foreach row $table {
        if {[llength $row] != 2} {
            error "one_db_point: '$row' is not an amplitude and a gain"
        }
        lassign $row amplitude gain
        set amplitude [check_number one_db_point amplitude $amplitude]
        set gain [check_number one_db_point gain $gain]
        if {$amplitude <= 0 || $gain <= 0} {
            error "one_db_point: '$row' holds a value at or below zero"
        }
        lappend rows [list $amplitude $gain]
    }
    set rows [lsort -real -index 0 $rows]
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 0] == [lindex $rows $index-1 0]} {
            error "one_db_point: the amplitude [lindex $rows $index 0] is listed twice"
        }
    }

    # Express each gain in dB from the small-signal gain
    set small [lindex $rows 0 1]
    set levels [lmap row $rows {
        list [lindex $row 0] [expr {20.0 * log10([lindex $row 1] / $small)}]
    }]

    # Take the first level that has moved by the limit
    set result [dict create small_signal $small kind none amplitude {} levels $levels]
    for {set index 1} {$index < [llength $levels]} {incr index} {
        lassign [lindex $levels $index] high high_db
        if {abs($high_db) < $limit} continue
        lassign [lindex $levels $index-1] low low_db
        set target [expr {$high_db < 0 ? -$limit : $limit}]
        set amplitude [expr {$low + ($high - $low) * ($target - $low_db) / ($high_db - $low_db)}]
        dict set result kind [expr {$high_db < 0 ? "compression" : "expansion"}]
        dict set result amplitude $amplitude
        break
    }
    return $result
}

package provide deltazeros::compression 0.1
