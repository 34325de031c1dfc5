# Eye diagram measurement

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require deltazeros::eye

set bit_time 25e-12
set per_bit 50
set step [expr {$bit_time / $per_bit}]
set period [dz::eye::prbs7]
set bits [concat $period $period $period]
set first_bit 127

# Say whether a figure lies within an absolute tolerance of its reference
proc near {value reference tolerance text} {
    set word [expr {abs($value - $reference) <= $tolerance ? "within" : "outside"}]
    puts [format "%s: %.6g against %.6g, to %g, %s" $word $value $reference $tolerance $text]
    expr {$word eq "within"}
}

# Give the longest run of a value in a list of bits
proc longest {bits value} {
    set best 0
    set length 0
    foreach bit $bits {
        set length [expr {$bit == $value ? $length + 1 : 0}]
        set best [expr {max($best, $length)}]
    }
    return $best
}

# Sample piecewise-linear points every step up to an end time
proc sampled {points end} {
    set samples {}
    set index 0
    set last [expr {[llength $points] - 2}]
    set count [expr {int(round($end / $::step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $::step}]
        while {$index < $last && [lindex $points $index+2] <= $time} {
            incr index 2
        }
        lassign [lrange $points $index $index+3] t0 v0 t1 v1
        if {$index >= $last || $time <= $t0} {
            lappend samples [list $time $v0]
        } else {
            lappend samples [list $time [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]]
        }
    }
    return $samples
}

# Build piecewise-linear points from a level per segment, with edges centred
# on the boundaries where the level changes
proc segments {levels duration edge delay} {
    set level [lindex $levels 0]
    set points [list 0.0 $level]
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set next [lindex $levels $index]
        if {$next == $level} continue
        set boundary [expr {$delay + $index * $duration}]
        lappend points [expr {$boundary - 0.5 * $edge}] $level [expr {$boundary + 0.5 * $edge}] $next
        set level $next
    }
    lappend points [expr {$delay + [llength $levels] * $duration}] $level
}

# Pass square bits through y' = (x - y) / tau, in closed form over each bit
# The output starts settled at the first bit's level and the last bit is held
# for five more bits, so that every latency searched is inside the record.
proc first_order {bits tau low high} {
    set levels [lmap bit [concat $bits [lrepeat 5 [lindex $bits end]]] {
        expr {$bit ? $high : $low}
    }]
    set decay [expr {exp(-$::step / $tau)}]
    set level [lindex $levels 0]
    set samples [list [list 0.0 $level]]
    set i 0
    foreach input $levels {
        for {set sample 0} {$sample < $::per_bit} {incr sample} {
            incr i
            set level [expr {$input + ($level - $input) * $decay}]
            lappend samples [list [expr {$i * $::step}] $level]
        }
    }
    return $samples
}

# Give the record of the bits through a pure delay
proc delayed {bits delay {low -0.25} {high 0.25}} {
    sampled [dz::eye::pwl $bits $::bit_time 5e-12 $low $high $delay] [expr {([llength $bits] + 5) * $::bit_time}]
}

proc measure {samples args} {
    dz::eye::measure $samples $::bits $::bit_time $::first_bit {*}$args
}

# Judge the measurement of a record in a few words
proc summary {result} {
    format "height %.4f, width %.4f UI, latency %.3f ps, swing %.4f V" [dict get $result height] \
        [dict get $result width_ui] [expr {[dict get $result latency] * 1e12}] [dict get $result swing]
}

puts "checking PRBS7 and the source"

test eye-prbs7-period {one period of PRBS7 holds 127 bits, 64 ones, and runs of at most 7 ones and 6 zeros} -body {
    list [llength $period] [llength [lsearch -all $period 1]] [llength [lsearch -all $period 0]] \
        [longest $period 1] [longest $period 0]
} -result {127 64 63 7 6}

# The all-ones seed is shifted out first
test eye-prbs7-first-bits {the default seed gives seven ones, then six zeros} -body {
    list [join [lrange $period 0 13] ""] [expr {[dz::eye::prbs7 0x7F] eq $period}] [expr {[dz::eye::prbs7 127] eq $period}]
} -result {11111110000001 1 1}

# A maximal-length sequence has every state of seven bits once in its period,
# so each of the 127 seeds starts it at its own place
test eye-prbs7-seed-rotation {every seed gives the default period rotated, each by its own shift} -body {
    set doubled [concat $period $period]
    set shifts {}
    for {set seed 1} {$seed <= 127} {incr seed} {
        set bits_of_seed [dz::eye::prbs7 $seed]
        set shift -1
        for {set offset 0} {$offset < 127} {incr offset} {
            if {[lrange $doubled $offset [expr {$offset + 126}]] eq $bits_of_seed} {
                set shift $offset
                break
            }
        }
        lappend shifts $shift
    }
    list [llength [lsearch -all $shifts -1]] [llength [lsort -unique $shifts]] [lindex $shifts 126] \
        [expr {[dz::eye::prbs7 5] ne $period}]
} -result {0 127 0 1}

test eye-prbs7-bad-seed {a seed of 0, or outside 1 to 127, or not a whole number is refused} -body {
    lmap seed {0 128 -1 0x80 1.5 ones {}} {
        list [catch {dz::eye::prbs7 $seed} message] $message
    }
} -result {{1 {prbs7: the seed '0' is not a whole number from 1 to 127}} {1 {prbs7: the seed '128' is not a whole number from 1 to 127}} {1 {prbs7: the seed '-1' is not a whole number from 1 to 127}} {1 {prbs7: the seed '0x80' is not a whole number from 1 to 127}} {1 {prbs7: the seed '1.5' is not a whole number from 1 to 127}} {1 {prbs7: the seed 'ones' is not a whole number from 1 to 127}} {1 {prbs7: the seed '' is not a whole number from 1 to 127}}}

test eye-pwl-points {the source holds the first level from 0, has an edge only where the bit changes, and ends with the last bit} -body {
    list [dz::eye::pwl {0 1 1 0} 1.0 0.25 0 1 0.5] [dz::eye::pwl {1 1 0} 1.0 0.5 -2 3] [dz::eye::pwl {1 1} 1.0 0.5 -2 3]
} -result {{0.0 0.0 1.375 0.0 1.625 1.0 3.375 1.0 3.625 0.0 4.5 0.0} {0.0 3.0 1.75 3.0 2.25 -2.0 3.0 -2.0} {0.0 3.0 2.0 3.0}}

test eye-pwl-stream {the source of three periods rises in time and has two points per change} -body {
    set points [dz::eye::pwl $bits $bit_time 24.9e-12 -0.25 0.25 7.3e-12]
    set changes 0
    foreach previous [lrange $bits 0 end-1] bit [lrange $bits 1 end] {
        incr changes [expr {$previous != $bit}]
    }
    set rising 1
    foreach {time -} [lrange $points 2 end] {previous -} [lrange $points 0 end-2] {
        if {$time <= $previous} {
            set rising 0
        }
    }
    list $rising [expr {[llength $points] == 2 * (2 + 2 * $changes)}] [lindex $points end-1]
} -result {1 1 9.5323e-9}

test eye-pwl-bad-edge {an edge that is not positive or not shorter than the bit time is refused} -body {
    lmap edge {25e-12 30e-12 0 -1e-12} {
        list [catch {dz::eye::pwl {0 1 0} $bit_time $edge 0 1} message] $message
    }
} -result {{1 {pwl: the edge 2.5e-11 s must be positive and shorter than the bit time 2.5e-11 s}} {1 {pwl: the edge 3e-11 s must be positive and shorter than the bit time 2.5e-11 s}} {1 {pwl: the edge 0.0 s must be positive and shorter than the bit time 2.5e-11 s}} {1 {pwl: the edge -1e-12 s must be positive and shorter than the bit time 2.5e-11 s}}}

test eye-pwl-bad-input {bits other than 0 and 1, no bits, a bit time that is not positive and a negative delay are refused} -body {
    list [catch {dz::eye::pwl {0 2 1} $bit_time 5e-12 0 1} message] $message \
        [catch {dz::eye::pwl {} $bit_time 5e-12 0 1} message] $message \
        [catch {dz::eye::pwl {0 1} 0 5e-12 0 1} message] $message \
        [catch {dz::eye::pwl {0 1} $bit_time 5e-12 0 high} message] $message \
        [catch {dz::eye::pwl {0 1} $bit_time 5e-12 0 1 -1e-12} message] $message
} -result {1 {pwl: bit 1 is '2', not 0 or 1} 1 {pwl: there are no bits} 1 {pwl: the bit time 0.0 s is not positive} 1 {pwl: high 'high' is not a number} 1 {pwl: the delay -1e-12 s is negative}}

puts "measuring a pure delay"

set delay_record [delayed $bits 7.3e-12]
puts "the records hold [llength $delay_record] samples"

# A threshold at 0 V is crossed exactly at the middle of each edge, so the eye
# is open at every phase but the crossing, 7.3 ps after the bit starts. The
# 64 phases from 7.42 to 32.03 ps are open. The flat tops run from 9.8 to
# 29.8 ps and the earliest phase there is step 26 (10.16 ps).
test eye-pure-delay {a delay of 7.3 ps gives the full height, a width of 1 UI and the earliest instant on the flat top} -body {
    set result [measure $delay_record]
    puts [summary $result]
    set latency [dict get $result latency]
    list [near [dict get $result height] 1.0 1e-6 "height of the pure delay"] \
        [near [dict get $result width_ui] 1.0 1e-9 "width of the pure delay in UI"] \
        [expr {$latency > 9.8e-12 && $latency < 29.8e-12}] [near $latency [expr {26 * $bit_time / 64}] 1e-16 "latency"] \
        [near [dict get $result swing] 0.5 1e-9 "swing"] [near [dict get $result threshold] 0.0 1e-9 "threshold"] \
        [dict get $result one_min] [dict get $result zero_max] [dict get $result ones] [dict get $result zeros]
} -result {1 1 1 1 1 1 0.25 -0.25 128 126}

# The bench measures about 20,000 samples once per run. A scan of the whole
# record for every bit and phase would take minutes here.
test eye-measure-time {a record of about 20,000 samples is measured in under 2 s} -body {
    set microseconds [lindex [time {measure $delay_record}] 0]
    puts [format "measure takes %.0f ms on %d samples" [expr {$microseconds / 1e3}] [llength $delay_record]]
    expr {$microseconds < 2e6}
} -result 1

puts "measuring a first-order channel"

# With tau = T/2 a bit decays by exp(-T/tau) = exp(-2) and every sample is
# best at the end of its bit, latency T. The worst one follows the run of six
# zeros, starting from y1 exp(-12) where y1 is the one before them:
# 1 - exp(-2) + y1 exp(-14), or 0.864665 to 1e-6. The worst zero follows the
# run of seven ones: exp(-2) (1 - (1 - y0) exp(-14)), or 0.135335 to 1e-6.
# Their difference is 1 - 2 exp(-2) = 0.729329. The settled levels over the
# last quarter of each run are within 1.3e-4 of 1 and 0. A phase one grid
# step (T/64) off the end of the bit would move each extreme by at most
# exp(-2) (T/64) / tau = exp(-2)/32, so the height by at most 0.0085.
test eye-first-order-half-bit {a first-order channel with tau = T/2 gives 1 - 2 exp(-2) at the end of the bit} -body {
    set result [measure [first_order $bits [expr {$bit_time / 2}] 0.0 1.0]]
    puts [summary $result]
    list [near [dict get $result height] 0.729329 0.01 "height with tau T/2"] \
        [near [dict get $result one_min] 0.864665 0.005 "least one"] \
        [near [dict get $result zero_max] 0.135335 0.005 "greatest zero"] \
        [near [dict get $result latency] $bit_time [expr {$bit_time / 64}] "latency"] \
        [near [dict get $result swing] 1.0 0.001 "swing"]
} -result {1 1 1 1 1}

# The crossings of 0.5 lie tau ln 2 after a boundary from a settled level and
# tau ln(2 (1 - exp(-T/tau))) after one from a single bit, so the eye is
# 1 + (tau/T) ln(1 - exp(-T/tau)) wide, 0.9273 UI for tau = T/2. The grid's
# step of 1/64 UI bounds the error in counting the open phases.
test eye-first-order-width {the width with tau = T/2 is 1 + ln(1 - exp(-2))/2 UI} -body {
    set result [measure [first_order $bits [expr {$bit_time / 2}] 0.0 1.0]]
    near [dict get $result width_ui] 0.927293 [expr {1.0 / 64}] "width with tau T/2"
} -result 1

# Halving tau gives 1 - 2 exp(-4) = 0.963369 and doubling it gives
# 1 - 2 exp(-1) = 0.264241 plus the longer tails, which add 0.003 here.
test eye-first-order-tau {tau = T/4 and tau = T give 1 - 2 exp(-4) and 1 - 2 exp(-1), both far from the value at T/2} -body {
    set quarter [measure [first_order $bits [expr {$bit_time / 4}] 0.0 1.0]]
    set whole [measure [first_order $bits $bit_time 0.0 1.0]]
    puts [summary $quarter]
    puts [summary $whole]
    list [near [dict get $quarter height] 0.963369 0.01 "height with tau T/4"] \
        [near [dict get $whole height] 0.264241 0.01 "height with tau T"] \
        [expr {abs([dict get $quarter height] - 0.729329) > 0.2 && abs([dict get $whole height] - 0.729329) > 0.2}]
} -result {1 1 1}

puts "refusing a swapped channel"

# Divided by the negative swing, the negative difference of an inverted
# output would read as an open eye
test eye-swapped-output {an output with ones and zeros swapped reads closed, for the first-order channel and the pure delay} -body {
    set first [measure [first_order $bits [expr {$bit_time / 2}] 1.0 0.0]]
    set delay [measure [delayed $bits 7.3e-12 0.25 -0.25]]
    list [expr {[dict get $first height] < -0.5}] [dict get $first width_ui] [dict get $first inverted] \
        [dict get $delay height] [dict get $delay width_ui] [dict get $delay inverted]
} -result {1 0.0 1 -1.0 0.0 1}

test eye-swapped-bits {a true output judged against the bits swapped reads closed} -body {
    set swapped [lmap bit $bits {expr {1 - $bit}}]
    set first [dz::eye::measure [first_order $bits [expr {$bit_time / 2}] 0.0 1.0] $swapped $bit_time $first_bit]
    set delay [dz::eye::measure $delay_record $swapped $bit_time $first_bit]
    list [expr {[dict get $first height] < -0.5}] [dict get $first width_ui] \
        [dict get $delay height] [dict get $delay width_ui] [dict get $delay inverted]
} -result {1 0.0 -1.0 0.0 1}

test eye-flat-output {an output that does not respond is refused} -body {
    list [catch {measure [lmap sample $delay_record {list [lindex $sample 0] 0.1}]} message options] $message \
        [dict get $options -errorcode]
} -result {1 {measure: the ones settle at 0.1 V and the zeros at 0.1 V, a swing under the floor of 0.0001 V, so the output does not respond} {DZ EYE FLAT}}

set floor_kept $dz::eye::swing_floor

# Judged from bit 200 or 254 the two settling windows of a constant 0.1 V
# average 1.4e-17 V apart, and from bit 127 those of 0.3 V and 0.7 V do
test eye-flat-window-moved {a constant output is refused wherever its settling windows lie} -body {
    lmap {level first} {0.1 200 0.1 254 0.3 127 0.7 127} {
        set record [lmap sample $delay_record {list [lindex $sample 0] $level}]
        set failed [catch {dz::eye::measure $record $bits $bit_time $first} message options]
        list $failed [expr {$failed ? [dict get $options -errorcode] : $message}]
    }
} -result {{1 {DZ EYE FLAT}} {1 {DZ EYE FLAT}} {1 {DZ EYE FLAT}} {1 {DZ EYE FLAT}}}

test eye-dead-output-noise {a dead output with 1e-12 V of noise is refused} -body {
    set index 0
    set record [lmap sample $delay_record {
        list [lindex $sample 0] [expr {0.1 + 1e-12 * sin(1.7 * [incr index])}]
    }]
    list [catch {measure $record} message options] [dict get $options -errorcode]
} -result {1 {DZ EYE FLAT}}

# A pure delay between -s/2 and s/2 settles to a swing of s exactly
test eye-swing-floor {a swing 1% over the floor is measured and one 1% under it is refused} -body {
    set floor $dz::eye::swing_floor
    lmap factor {1.01 0.99} {
        set half [expr {0.5 * $factor * $floor}]
        set failed [catch {measure [delayed $bits 7.3e-12 [expr {-$half}] $half]} result options]
        if {$failed} {
            list refused [dict get $options -errorcode]
        } else {
            list [near [dict get $result height] 1.0 1e-9 "height"] \
                [near [dict get $result swing] [expr {$factor * $floor}] 1e-12 "swing"]
        }
    }
} -result {{1 1} {refused {DZ EYE FLAT}}}

# The floor itself responds; only a swing under it is refused
test eye-swing-at-floor {a swing exactly on the floor is measured} -body {
    set record [delayed $bits 7.3e-12 0.0 1e-4]
    set dz::eye::swing_floor [dict get [measure $record] swing]
    list [catch {measure $record} result] [near [dict get $result height] 1.0 1e-9 "height"]
} -cleanup {
    set dz::eye::swing_floor $floor_kept
} -result {0 1}

puts "refusing short and broken records"

# Every judged bit must be inside the record at a latency for it to be used
test eye-record-short {a record that ends before the last judged bit at every latency is refused} -body {
    list [catch {measure [lrange $delay_record 0 [expr {300 * $per_bit}]]} message] $message
} -result {1 {measure: the record from 0 to 7.5e-09 s is too short to judge bits 127 to 380 at any latency up to 1e-10 s}}

test eye-record-one-period {fewer judged bits than one PRBS7 period are refused, and exactly one period is measured} -body {
    list [catch {dz::eye::measure $delay_record $bits $bit_time 255} message] $message \
        [dict get [dz::eye::measure $delay_record $bits $bit_time 254] height]
} -result {1 {measure: 126 bits are judged from bit 255, fewer than one PRBS7 period of 127} 1.0}

# A record that stops 4.5 ps after the last bit is used up to latency T + 4.5 ps
test eye-record-end {a record that stops soon after the last bit is measured at the latencies it covers} -body {
    set result [measure [lrange $delay_record 0 [expr {381 * $per_bit + 9}]]]
    list [dict get $result height] [near [dict get $result latency] [expr {26 * $bit_time / 64}] 1e-16 "latency"]
} -result {1.0 1}

test eye-garbled-sample {a sample that is not a pair of numbers is refused} -body {
    lmap garbled {{1e-12 abc} 1e-12 {1e-12 0.1 0.2} {} {nan 0.1} {1e-12 Inf}} {
        set record $delay_record
        lset record 5000 $garbled
        list [catch {measure $record} message] $message
    }
} -result {{1 {measure: sample 5000 '1e-12 abc' is not a pair of numbers (time in s, level in V)}} {1 {measure: sample 5000 '1e-12' is not a pair of numbers (time in s, level in V)}} {1 {measure: sample 5000 '1e-12 0.1 0.2' is not a pair of numbers (time in s, level in V)}} {1 {measure: sample 5000 '' is not a pair of numbers (time in s, level in V)}} {1 {measure: sample 5000 'nan 0.1' is not a pair of numbers (time in s, level in V)}} {1 {measure: sample 5000 '1e-12 Inf' is not a pair of numbers (time in s, level in V)}}}

test eye-time-backwards {a time that goes backwards or repeats is refused} -body {
    set backwards $delay_record
    lset backwards 5000 0 2.4e-9
    set repeated $delay_record
    lset repeated 5000 0 [lindex $repeated 4999 0]
    list [catch {measure $backwards} message] $message [catch {measure $repeated} message] $message
} -result {1 {measure: the time of sample 5000, 2.4e-9 s, does not follow 2.4995e-9 s} 1 {measure: the time of sample 5000, 2.4995e-9 s, does not follow 2.4995e-9 s}}

test eye-broken-arguments {bad bits, bit time, first bit, options and judged bits of one value are refused} -body {
    set judged_ones [concat [lrepeat 127 0] [lrepeat 254 1]]
    set judged_zeros [concat [lrepeat 127 1] [lrepeat 254 0]]
    list [catch {dz::eye::measure $delay_record [lreplace $bits 9 9 2] $bit_time 127} message] $message \
        [catch {dz::eye::measure $delay_record $bits 0 127} message] $message \
        [catch {dz::eye::measure $delay_record $bits -25e-12 127} message] $message \
        [catch {dz::eye::measure $delay_record $bits $bit_time 381} message] $message \
        [catch {dz::eye::measure $delay_record $bits $bit_time -1} message] $message \
        [catch {dz::eye::measure $delay_record $bits $bit_time first} message] $message \
        [catch {dz::eye::measure $delay_record $judged_ones $bit_time 127} message] $message \
        [catch {dz::eye::measure $delay_record $judged_zeros $bit_time 127} message] $message \
        [catch {measure $delay_record -steps 0} message] $message \
        [catch {measure $delay_record -latency_max -1e-12} message] $message \
        [catch {measure $delay_record -phases 64} message] $message \
        [catch {measure $delay_record -steps} message] $message
} -result {1 {measure: bit 9 is '2', not 0 or 1} 1 {measure: the bit time 0.0 s is not positive} 1 {measure: the bit time -2.5e-11 s is not positive} 1 {measure: the first bit judged '381' is not an index of the 381 bits} 1 {measure: the first bit judged '-1' is not an index of the 381 bits} 1 {measure: the first bit judged 'first' is not an index of the 381 bits} 1 {measure: the judged bits are all ones} 1 {measure: the judged bits are all zeros} 1 {measure: -steps '0' is not a positive whole number} 1 {measure: -latency_max -1e-12 s is negative} 1 {measure: unknown option '-phases', where -latency_max and -steps are known} 1 {measure: the options '-steps' are not in pairs}}

puts "checking the limits"

# 1 - 2 exp(-T/tau) = 0.5 at tau = T/ln 4 = 18.03 ps. Taken 3% smaller or
# larger, tau gives 0.5210 or 0.4794, and the tails add less than 0.002.
test eye-height-limit {the height falls above 0.5 with tau 3% under T/ln 4 and below it with tau 3% over} -body {
    lmap factor {0.97 1.03} {
        set result [measure [first_order $bits [expr {$factor * $bit_time / log(4)}] 0.0 1.0]]
        puts "tau [format %.3f [expr {$factor * $bit_time / log(4) * 1e12}]] ps: [summary $result]"
        expr {[dict get $result height] > 0.5}
    }
} -result {1 0}

# 1 + (tau/T) ln(1 - exp(-T/tau)) = 0.7 at tau = 0.83487 T = 20.87 ps. Taken
# 3% smaller or larger, tau gives 0.7216 or 0.6777 UI. The phases are taken
# 256 to a bit, so that the count is within 0.004 UI.
test eye-width-limit {the width falls above 0.7 UI with tau 3% under 20.87 ps and below it with tau 3% over} -body {
    lmap factor {0.97 1.03} {
        set result [measure [first_order $bits [expr {$factor * 0.83487 * $bit_time}] 0.0 1.0] -steps 256]
        puts "tau [format %.3f [expr {$factor * 0.83487 * $bit_time * 1e12}]] ps: [summary $result]"
        expr {[dict get $result width_ui] > 0.7}
    }
} -result {1 0}

puts "checking the worst and best picks"

# Give the levels of the bits, with some bits moved to other levels
proc levels {changes} {
    set levels [lmap bit $::bits {expr {$bit ? 0.25 : -0.25}}]
    foreach {index level} $changes {
        lset levels $index $level
    }
    return $levels
}

# Bits 152 and 360 are ones and 151 and 361 zeros, away from the longest runs
test eye-least-one {of two low ones, early and late, the lower sets one_min, in either order} -body {
    lmap changes {{152 0.20 360 0.15} {152 0.15 360 0.20}} {
        set record [sampled [segments [levels $changes] $bit_time 5e-12 7.3e-12] [expr {386 * $bit_time}]]
        set result [measure $record]
        list [dict get $result one_min] [dict get $result zero_max] [format %.4f [dict get $result height]]
    }
} -result {{0.15 -0.25 0.8000} {0.15 -0.25 0.8000}}

test eye-greatest-zero {of two high zeros, early and late, the higher sets zero_max, in either order} -body {
    lmap changes {{151 -0.20 361 -0.15} {151 -0.15 361 -0.20}} {
        set record [sampled [segments [levels $changes] $bit_time 5e-12 7.3e-12] [expr {386 * $bit_time}]]
        set result [measure $record]
        list [dict get $result one_min] [dict get $result zero_max] [format %.4f [dict get $result height]]
    }
} -result {{0.25 -0.15 0.8000} {0.25 -0.15 0.8000}}

# Each bit holds one level in its first half and another in its second, with
# 2 ps edges between. Delayed by 7.3 ps, the first halves are flat from 8.3 to
# 18.8 ps and the second halves from 20.8 to 31.3 ps.
proc halves {first second} {
    set levels {}
    foreach bit $::bits {
        set sign [expr {$bit ? 1 : -1}]
        lappend levels [expr {$sign * $first}] [expr {$sign * $second}]
    }
    sampled [segments $levels [expr {$::bit_time / 2}] 2e-12 7.3e-12] [expr {386 * $::bit_time}]
}

test eye-best-instant {of two instants in each bit, the wider opening is taken, in either order} -body {
    set late [measure [halves 0.20 0.25]]
    set early [measure [halves 0.25 0.20]]
    list [expr {[dict get $late latency] > 20.8e-12 && [dict get $late latency] < 31.3e-12}] \
        [expr {[dict get $early latency] > 8.3e-12 && [dict get $early latency] < 18.8e-12}] \
        [dict get $late one_min] [dict get $early one_min]
} -result {1 1 0.25 0.25}

# Over the flat top every phase gives the same height, and step 22 (8.59 ps)
# is the first after 8.3 ps
test eye-best-tie {of instants of equal height, the earliest is taken} -body {
    set result [measure [halves 0.25 0.25]]
    near [dict get $result latency] [expr {22 * $bit_time / 64}] 1e-16 "latency of the tie"
} -result 1

puts "checking the edges of the search and of the settled levels"

# Step 26 (10.16 ps) is the first on the flat top of the 7.3 ps delay. A
# last step taken one short of -latency_max leaves only step 25, which is
# still on the edge. With 8.5 ps the flat top starts at 11.0 ps, and step 29
# (11.33 ps) is the first on it; 29T/64 divided by T/64 rounds to just under
# 29, so the last step must be taken with some slack.
test eye-latency-max-edge {delays of 7.3 and 8.5 ps searched up to 26T/64 and 29T/64 are found at that step with the full height} -body {
    lmap {record last} [list $delay_record 26 [delayed $bits 8.5e-12] 29] {
        set latency_max [expr {$last * $bit_time / 64}]
        set result [measure $record -latency_max $latency_max]
        list [near [dict get $result latency] $latency_max 1e-16 "latency"] \
            [near [dict get $result height] 1.0 1e-9 "height"]
    }
} -result {{1 1} {1 1}}

# Every bit in quarters, delayed by 7.3 ps, with 2 ps edges. Bit 152 (a
# one) holds 0 V, the threshold exactly, from 8.3 to 12.55 ps into its slot
# and rises to 0.25 V by 14.55 ps. Step 32 (12.5 ps) lies on that shoulder,
# so the open span runs from step 33 to step 82 (32.03 ps), 50 steps.
test eye-width-threshold-edge {a one exactly on the threshold next to the open span is left out of the width} -body {
    set levels {}
    set index 0
    foreach bit $bits {
        set quarters [lrepeat 4 [expr {$bit ? 0.25 : -0.25}]]
        if {$index == 152} {
            lset quarters 0 0.0
        }
        lappend levels {*}$quarters
        incr index
    }
    set result [measure [sampled [segments $levels [expr {$bit_time / 4}] 2e-12 7.3e-12] [expr {386 * $bit_time}]]]
    puts [summary $result]
    list [dict get $result threshold] [expr {[dict get $result width_ui] * 64}]
} -result {0.0 50.0}

# The judged bits hold two runs of seven ones (127 to 133 and 254 to 260),
# and the earlier one sets the settled level
test eye-settled-earliest-run {with the second run of seven ones at 0.20 V the swing is read from the first run} -body {
    set changes {}
    foreach index {254 255 256 257 258 259 260} {
        lappend changes $index 0.20
    }
    set record [sampled [segments [levels $changes] $bit_time 5e-12 7.3e-12] [expr {386 * $bit_time}]]
    set result [measure $record]
    list [near [dict get $result swing] 0.5 1e-12 "swing"] [dict get $result one_min]
} -result {1 0.2}

# Each run of seven ones climbs from 0.20 V by 0.0125 V a bit over its first
# four bits, so only its last quarter is settled at 0.25 V
test eye-settled-last-quarter {runs of seven ones rising 0.05 V over their first four bits settle at 0.25 V} -body {
    set changes {}
    foreach start {0 127 254} {
        foreach offset {0 1 2 3} {
            lappend changes [expr {$start + $offset}] [expr {0.20 + 0.0125 * $offset}]
        }
    }
    set record [sampled [segments [levels $changes] $bit_time 5e-12 7.3e-12] [expr {386 * $bit_time}]]
    set result [measure $record]
    list [near [dict get $result swing] 0.5 1e-12 "swing"] [dict get $result one_min]
} -result {1 0.2}

cleanupTests
