# Eye diagram measurement

package require Tcl 8.6

namespace eval dz::eye {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable period 127

    # Least settled swing of an output that responds, in V. The least swing
    # of a working output in the sign-off is 3.6 mV (the block at the fast
    # corner, 100 mV in), and a dead output shows only rounding and solver
    # noise, under ngspice's voltage tolerance of 1 uV.
    variable swing_floor 1e-4
}

# Give one period of PRBS7 (x^7 + x^6 + 1) from a seed
proc dz::eye::prbs7 {{seed 0x7F}} {
    if {![string is entier -strict $seed] || $seed < 1 || $seed > 127} {
        error "prbs7: the seed '$seed' is not a whole number from 1 to 127"
    }
    set state [expr {$seed + 0}]
    set bits {}
    for {set count 0} {$count < 127} {incr count} {
        lappend bits [expr {($state >> 6) & 1}]
        set state [expr {(($state << 1) | ((($state >> 6) ^ ($state >> 5)) & 1)) & 0x7F}]
    }
    return $bits
}

# Check that a list holds only bits
proc dz::eye::check_bits {caller bits} {
    if {![llength $bits]} {
        error "$caller: there are no bits"
    }
    foreach index [lsearch -exact -not -all $bits 0] {
        if {[lindex $bits $index] ne "1"} {
            error "$caller: bit $index is '[lindex $bits $index]', not 0 or 1"
        }
    }
}

# Read a number among the arguments
proc dz::eye::check_number {caller name value} {
    variable number
    if {![regexp $number $value]} {
        error "$caller: $name '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Build the piecewise-linear source of a bit stream
# The list ends with a point at the end of the last bit, so that the
# waveform covers the whole stream.
proc dz::eye::pwl {bits bit_time edge low high {delay 0}} {
    check_bits pwl $bits
    foreach name {bit_time edge low high delay} {
        set $name [check_number pwl $name [set $name]]
    }
    if {$bit_time <= 0} {
        error "pwl: the bit time $bit_time s is not positive"
    }
    if {$edge <= 0 || $edge >= $bit_time} {
        error "pwl: the edge $edge s must be positive and shorter than the bit time $bit_time s"
    }
    if {$delay < 0} {
        error "pwl: the delay $delay s is negative"
    }

    set levels [list $low $high]
    set bit [lindex $bits 0]
    set level [lindex $levels $bit]
    set points [list 0.0 $level]
    set previous 0.0
    for {set index 1} {$index < [llength $bits]} {incr index} {
        if {[lindex $bits $index] == $bit} continue
        set bit [lindex $bits $index]
        set next [lindex $levels $bit]

        # Centre the edge on the boundary
        set boundary [expr {$delay + $index * $bit_time}]
        set start [expr {$boundary - 0.5 * $edge}]
        set end [expr {$boundary + 0.5 * $edge}]
        if {$start <= $previous || $end <= $start} {
            error "pwl: the edge of $edge s cannot be resolved at [format %g $boundary] s"
        }
        lappend points $start $level $end $next
        set previous $end
        set level $next
    }
    lappend points [expr {$delay + [llength $bits] * $bit_time}] $level
    return $points
}

# Read the options of measure
proc dz::eye::measure_options {bit_time options} {
    set settings [dict create -latency_max [expr {4.0 * $bit_time}] -steps 64]
    if {[llength $options] % 2} {
        error "measure: the options '$options' are not in pairs"
    }
    foreach {name value} $options {
        if {![dict exists $settings $name]} {
            error "measure: unknown option '$name', where -latency_max and -steps are known"
        }
        dict set settings $name $value
    }
    set latency_max [check_number measure -latency_max [dict get $settings -latency_max]]
    if {$latency_max < 0} {
        error "measure: -latency_max $latency_max s is negative"
    }
    set steps [dict get $settings -steps]
    if {![string is entier -strict $steps] || $steps < 1} {
        error "measure: -steps '$steps' is not a positive whole number"
    }
    list $latency_max [expr {$steps + 0}]
}

# Split a record into times and values
# Inf and NaN pass string is double, but expr refuses to multiply them by
# zero, so the catch refuses them.
proc dz::eye::read_record {samples} {
    if {[llength $samples] < 2} {
        error "measure: the record holds [llength $samples] samples, fewer than two"
    }
    set times {}
    set values {}
    set previous -Inf
    set index 0
    foreach sample $samples {
        lassign $sample time value
        if {[llength $sample] != 2 || ![string is double -strict $time] || ![string is double -strict $value]
                || [catch {expr {$time * 0.0 + $value * 0.0}}]} {
            error "measure: sample $index '$sample' is not a pair of numbers (time in s, level in V)"
        }
        if {$time <= $previous} {
            error "measure: the time of sample $index, $time s, does not follow $previous s"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
        set previous $time
        incr index
    }
    list $times $values
}

# Find the last sample at or before a time by bisection
proc dz::eye::locate {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Average the record over a window, as its linear interpolation
proc dz::eye::average {times values start end} {
    set start [expr {max($start, [lindex $times 0])}]
    set end [expr {min($end, [lindex $times end])}]
    set index [locate $times $start]
    set last [expr {[llength $times] - 1}]
    set area 0.0
    set time $start
    set level [interpolate $times $values $index $start]
    while {$time < $end} {
        set next [expr {$index < $last ? min($end, [lindex $times $index+1]) : $end}]
        set next_level [interpolate $times $values $index $next]
        set area [expr {$area + 0.5 * ($level + $next_level) * ($next - $time)}]
        set time $next
        set level $next_level
        incr index
    }
    if {$end <= $start} {
        return $level
    }
    expr {$area / ($end - $start)}
}

# Interpolate the record at a time from the sample at or before it
proc dz::eye::interpolate {times values index time} {
    set last [expr {[llength $times] - 1}]
    if {$index >= $last} {
        return [lindex $values $last]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Give the earliest longest run of a bit value as first and last index
proc dz::eye::longest_run {bits value offset} {
    set best {}
    set length 0
    set start 0
    set index -1
    foreach bit $bits {
        incr index
        if {$bit == $value} {
            if {$length == 0} {
                set start $index
            }
            incr length
            if {$best eq "" || $length > [lindex $best 1] - [lindex $best 0] + 1} {
                set best [list [expr {$start + $offset}] [expr {$index + $offset}]]
            }
        } else {
            set length 0
        }
    }
    return $best
}

# Measure the eye of a record against the bits that were sent
# The sample of bit k at latency d is the record at k * bit_time + d. Every
# latency from 0 to -latency_max in steps of bit_time / -steps is tried, and
# one whose instants do not all lie inside the record is skipped.
proc dz::eye::measure {samples bits bit_time first_bit args} {
    variable period
    variable swing_floor

    # Check the arguments
    check_bits measure $bits
    set bit_time [check_number measure "the bit time" $bit_time]
    if {$bit_time <= 0} {
        error "measure: the bit time $bit_time s is not positive"
    }
    set count [llength $bits]
    if {![string is entier -strict $first_bit] || $first_bit < 0 || $first_bit >= $count} {
        error "measure: the first bit judged '$first_bit' is not an index of the $count bits"
    }
    set first_bit [expr {$first_bit + 0}]
    set judged [lrange $bits $first_bit end]
    if {[llength $judged] < $period} {
        error "measure: [llength $judged] bits are judged from bit $first_bit, fewer than one PRBS7 period of $period"
    }
    set ones [llength [lsearch -all -exact $judged 1]]
    set zeros [expr {[llength $judged] - $ones}]
    if {$ones == 0 || $zeros == 0} {
        error "measure: the judged bits are all [expr {$ones ? "ones" : "zeros"}]"
    }
    lassign [measure_options $bit_time $args] latency_max steps
    lassign [read_record $samples] times values

    # Interpolate the record on the grid of every instant
    # Instant g lies at first_bit * bit_time + g * bit_time / steps, so the
    # sample of bit k at latency step j is at g = (k - first_bit) * steps + j.
    # An instant within 1e-9 of a bit time outside the record is taken at the
    # record's nearest end, because the grid's rounding can put an instant
    # that falls on the last sample just past it.
    set step [expr {$bit_time / $steps}]
    set last_step [expr {int(floor($latency_max / $step + 1e-9))}]
    set span [expr {($count - 1 - $first_bit) * $steps + $last_step}]
    set slack [expr {1e-9 * $bit_time}]
    set record_start [lindex $times 0]
    set record_end [lindex $times end]
    set origin [expr {$first_bit * $bit_time}]
    set grid {}
    set last [expr {[llength $times] - 1}]
    set index 0
    lassign [lrange $times 0 1] t0 t1
    lassign [lrange $values 0 1] v0 v1
    for {set g 0} {$g <= $span} {incr g} {
        set time [expr {$origin + $g * $step}]
        if {$time < $record_start - $slack || $time > $record_end + $slack} {
            lappend grid {}
            continue
        }
        if {$time > $record_end} {
            set time $record_end
        } elseif {$time < $record_start} {
            set time $record_start
        }
        while {$t1 < $time && $index < $last - 1} {
            incr index
            set t0 $t1
            set v0 $v1
            set t1 [lindex $times [expr {$index + 1}]]
            set v1 [lindex $values [expr {$index + 1}]]
        }
        lappend grid [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }

    # Split the judged bits into offsets on the grid
    set one_offsets {}
    set zero_offsets {}
    set offset 0
    foreach bit $judged {
        if {$bit} {
            lappend one_offsets $offset
        } else {
            lappend zero_offsets $offset
        }
        incr offset $steps
    }
    set final_offset [expr {$offset - $steps}]

    # Find the extremes at every usable latency
    set extremes [dict create]
    set best {}
    for {set j 0} {$j <= $last_step} {incr j} {
        if {[lindex $grid $j] eq "" || [lindex $grid $final_offset+$j] eq ""} continue
        set one_min Inf
        foreach offset $one_offsets {
            set level [lindex $grid [expr {$offset + $j}]]
            if {$level < $one_min} {
                set one_min $level
            }
        }
        set zero_max -Inf
        foreach offset $zero_offsets {
            set level [lindex $grid [expr {$offset + $j}]]
            if {$level > $zero_max} {
                set zero_max $level
            }
        }
        dict set extremes $j [list $one_min $zero_max]
        if {$best eq "" || $one_min - $zero_max > [lindex $best 1]} {
            set best [list $j [expr {$one_min - $zero_max}]]
        }
    }
    if {$best eq ""} {
        error [format "measure: the record from %g to %g s is too short to judge bits %d to %d at any latency up to %g s" \
            $record_start $record_end $first_bit [expr {$count - 1}] $latency_max]
    }
    set best_step [lindex $best 0]
    set latency [expr {$best_step * $step}]
    lassign [dict get $extremes $best_step] one_min zero_max

    # Settle each level over the last quarter of its longest run
    # The window ends at the instant of the run's last bit, so that it stays
    # inside the run as received whatever the sampling phase.
    foreach value {1 0} {
        lassign [longest_run $judged $value $first_bit] run_first run_last
        set end [expr {$run_last * $bit_time + $latency}]
        set start [expr {$end - 0.25 * ($run_last - $run_first + 1) * $bit_time}]
        set settled($value) [average $times $values $start $end]
    }
    set swing [expr {$settled(1) - $settled(0)}]
    set threshold [expr {0.5 * ($settled(1) + $settled(0))}]

    # Refuse an output that does not respond, and read an inverted one as
    # closed. Divided by its negative swing, the negative difference of an
    # inverted output would read as an open eye, so it is divided by the
    # swing's size and its height is never above zero.
    if {abs($swing) < $swing_floor} {
        return -code error -errorcode {DZ EYE FLAT} [format "measure: the ones settle at %.6g V and the zeros at %.6g V, a swing under the floor of %g V, so the output does not respond" \
            $settled(1) $settled(0) $swing_floor]
    }
    set inverted [expr {$swing < 0}]

    # Widen the open span around the best instant
    set open 0
    lassign [dict get $extremes $best_step] low high
    set directions [expr {$low > $threshold && $high < $threshold ? {-1 1} : {}}]
    foreach direction $directions {
        set j [expr {$direction < 0 ? $best_step : $best_step + 1}]
        while {[dict exists $extremes $j]} {
            lassign [dict get $extremes $j] low high
            if {$low <= $threshold || $high >= $threshold} break
            incr open
            incr j $direction
        }
    }

    set height [expr {($one_min - $zero_max) / abs($swing)}]
    if {$inverted} {
        set height [expr {min($height, 0.0)}]
        set open 0
    }
    dict create height $height width_ui [expr {double($open) / $steps}] \
        latency $latency swing $swing one_min $one_min zero_max $zero_max threshold $threshold \
        ones $ones zeros $zeros inverted $inverted
}

package provide deltazeros::eye 0.1
