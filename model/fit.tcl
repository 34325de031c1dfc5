# Rational fit of a sampled response

source [file join [file dirname [file normalize [info script]]] complex.tcl]

namespace eval dz::fit {
    variable defaults {
        band {0.1 40.0}
        numerator 4
        denominator 5
        iterations 8
        pair_below 20.0
        limit 0.01
        scale 10.0
    }
}

# Read an ngspice wrdata file of one complex vector (Hz, real, imaginary)
proc dz::fit::read_response {path} {
    if {![file exists $path]} {
        error "read_response: $path does not exist"
    }
    if {[catch {open $path} handle]} {
        error "read_response: cannot read $path ($handle)"
    }
    set text [read $handle]
    close $handle

    set samples {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set line_number 0
    set previous 0.0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != 3} {
            error "read_response: $path line $line_number has [llength $fields] fields where 3 (Hz, real, imaginary) are expected: '$line'"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "read_response: $path line $line_number holds '$field', which is not a number"
            }
        }
        lassign $fields hertz re im
        if {$hertz <= $previous} {
            error "read_response: $path line $line_number has frequency $hertz Hz, not above the line before"
        }
        set previous $hertz
        lappend samples [list [expr {$hertz * 1e-9}] [expr {double($re)}] [expr {double($im)}]]
    }
    if {![llength $samples]} {
        error "read_response: $path holds no samples"
    }
    return $samples
}

# Fit samples {f_ghz re im} with numerator and denominator polynomials in
# x = j f/scale, denominator constant term 1
proc dz::fit::response {samples args} {
    variable defaults
    set options $defaults
    foreach {key value} $args {
        set name [string trimleft $key -]
        if {![dict exists $defaults $name]} {
            error "response: unknown option '$key'"
        }
        dict set options $name $value
    }
    dict with options {}
    lassign $band band_low band_high

    # Keep the samples in the band
    set points {}
    foreach sample $samples {
        if {[llength $sample] != 3} {
            error "response: sample '$sample' is not {f_ghz re im}"
        }
        lassign $sample f re im
        if {$f < $band_low * (1 - 1e-9) || $f > $band_high * (1 + 1e-9)} continue
        if {hypot($re, $im) == 0.0} {
            error "response: the response is zero at $f GHz"
        }
        lappend points [list [list 0.0 [expr {$f / $scale}]] [list $re $im]]
    }
    set unknowns [expr {$numerator + 1 + $denominator}]
    if {[llength $points] < $unknowns} {
        error "response: [llength $points] samples between $band_low and $band_high GHz, at least $unknowns are needed"
    }

    # Start with unit weights, then iterate on the last denominator
    set weights [lrepeat [llength $points] 1.0]
    for {set iteration 0} {$iteration <= $iterations} {incr iteration} {
        set rows {}
        set right {}
        foreach point $points weight $weights {
            lassign $point x h
            set w [expr {$weight / [dz::cx::abs $h]}]
            set row_re {}
            set row_im {}
            set power {1.0 0.0}
            for {set i 0} {$i <= $numerator} {incr i} {
                lappend row_re [expr {$w * [lindex $power 0]}]
                lappend row_im [expr {$w * [lindex $power 1]}]
                set power [dz::cx::mul $power $x]
            }
            set power $x
            for {set i 1} {$i <= $denominator} {incr i} {
                set term [dz::cx::mul $h $power]
                lappend row_re [expr {-$w * [lindex $term 0]}]
                lappend row_im [expr {-$w * [lindex $term 1]}]
                set power [dz::cx::mul $power $x]
            }
            lappend rows $row_re $row_im
            lappend right [expr {$w * [lindex $h 0]}] [expr {$w * [lindex $h 1]}]
        }
        set solution [dz::fit::least_squares $rows $right]
        set num [lrange $solution 0 $numerator]
        set den [concat 1.0 [lrange $solution [expr {$numerator + 1}] end]]

        set weights {}
        foreach point $points {
            set value [dz::cx::abs [dz::cx::polyval $den [lindex $point 0]]]
            if {$value == 0.0} {
                error "response: the fitted denominator vanishes on a sample"
            }
            lappend weights [expr {1.0 / $value}]
        }
    }

    # Largest error relative to each sample
    set worst 0.0
    foreach point $points {
        lassign $point x h
        set model [dz::cx::div [dz::cx::polyval $num $x] [dz::cx::polyval $den $x]]
        set worst [expr {max($worst, [dz::cx::abs [dz::cx::sub $model $h]] / [dz::cx::abs $h])}]
    }

    set zeros [dz::fit::to_ghz [dz::cx::roots $num] $scale]
    set poles [dz::fit::to_ghz [dz::cx::roots $den] $scale]
    lassign [dz::fit::drop_doublets $zeros $poles] zeros poles
    set result [dict create error $worst limit $limit zeros $zeros poles $poles \
        numerator $num denominator $den scale $scale]

    # Find the one complex pair below the limit frequency
    set pairs {}
    foreach zero $zeros {
        lassign $zero re im
        set wn [dz::cx::abs $zero]
        if {$im > 1e-6 * $wn && $wn < $pair_below} {
            lappend pairs [list $wn [expr {-$re / $wn}]]
        }
    }
    if {$worst > $limit} {
        dict set result status above_limit
        dict set result reason [format "fit error %.3g%% is above the acceptance limit of %.3g%%" \
            [expr {100.0 * $worst}] [expr {100.0 * $limit}]]
    } elseif {[llength $pairs] == 0} {
        dict set result status no_pair
        dict set result reason "no complex zero pair below $pair_below GHz (zeros at [dz::fit::describe $zeros] GHz)"
    } elseif {[llength $pairs] > 1} {
        dict set result status no_pair
        dict set result reason "[llength $pairs] complex zero pairs below $pair_below GHz (zeros at [dz::fit::describe $zeros] GHz)"
    } else {
        lassign [lindex $pairs 0] wn xi
        dict set result status ok
        dict set result reason "fit error [format %.3g [expr {100.0 * $worst}]]%"
        dict set result wn $wn
        dict set result xi $xi
    }
    return $result
}

# Fit a wrdata file
proc dz::fit::response_file {path args} {
    dz::fit::response [dz::fit::read_response $path] {*}$args
}

proc dz::fit::to_ghz {roots scale} {
    lmap root $roots {dz::cx::scale $root $scale}
}

# Drop zero and pole pairs that cancel within 0.1%
proc dz::fit::drop_doublets {zeros poles} {
    set kept {}
    foreach zero $zeros {
        set nearest -1
        set distance Inf
        set index 0
        foreach pole $poles {
            set gap [dz::cx::abs [dz::cx::sub $zero $pole]]
            if {$gap < $distance} {
                set distance $gap
                set nearest $index
            }
            incr index
        }
        if {$nearest >= 0 && $distance <= 1e-3 * [dz::cx::abs $zero]} {
            set poles [lreplace $poles $nearest $nearest]
        } else {
            lappend kept $zero
        }
    }
    list $kept $poles
}

proc dz::fit::describe {roots} {
    if {![llength $roots]} {
        return "none"
    }
    join [lmap root $roots {
        lassign $root re im
        format "%.3g%+.3gj" $re $im
    }] ", "
}

# Least squares by Householder QR with column pivoting; columns that are
# dependent within 1e-11 of the largest are set to zero
proc dz::fit::least_squares {rows right} {
    set m [llength $rows]
    set n [llength [lindex $rows 0]]

    # Scale the columns to unit norm
    set norms {}
    for {set j 0} {$j < $n} {incr j} {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $j] ** 2}]
        }
        lappend norms [expr {$sum > 0.0 ? sqrt($sum) : 1.0}]
    }
    set columns {}
    for {set j 0} {$j < $n} {incr j} {
        set norm [lindex $norms $j]
        lappend columns [lmap row $rows {expr {[lindex $row $j] / $norm}}]
    }

    # Carry the right-hand side as the last column, outside the pivoting
    lappend columns $right
    set order {}
    for {set j 0} {$j < $n} {incr j} {
        lappend order $j
    }

    set rank 0
    set largest 0.0
    for {set k 0} {$k < $n} {incr k} {
        # Bring the column with the largest remaining norm forward
        set best $k
        set best_norm -1.0
        for {set j $k} {$j < $n} {incr j} {
            set sum 0.0
            foreach value [lrange [lindex $columns $j] $k end] {
                set sum [expr {$sum + $value * $value}]
            }
            if {$sum > $best_norm} {
                set best_norm $sum
                set best $j
            }
        }
        if {$best != $k} {
            set swap [lindex $columns $k]
            lset columns $k [lindex $columns $best]
            lset columns $best $swap
            set swap [lindex $order $k]
            lset order $k [lindex $order $best]
            lset order $best $swap
        }
        set alpha [expr {sqrt($best_norm)}]
        if {$k == 0} {
            set largest $alpha
        }
        if {$alpha <= 1e-11 * $largest || $alpha == 0.0} break
        incr rank

        # Reflect the column onto its diagonal
        set column [lindex $columns $k]
        if {[lindex $column $k] > 0} {
            set alpha [expr {-$alpha}]
        }
        set v [lrepeat $m 0.0]
        for {set i $k} {$i < $m} {incr i} {
            lset v $i [lindex $column $i]
        }
        lset v $k [expr {[lindex $v $k] - $alpha}]
        set vv 0.0
        foreach value [lrange $v $k end] {
            set vv [expr {$vv + $value * $value}]
        }
        if {$vv == 0.0} continue
        for {set j $k} {$j <= $n} {incr j} {
            set column [lindex $columns $j]
            set dot 0.0
            for {set i $k} {$i < $m} {incr i} {
                set dot [expr {$dot + [lindex $v $i] * [lindex $column $i]}]
            }
            set factor [expr {2.0 * $dot / $vv}]
            for {set i $k} {$i < $m} {incr i} {
                lset column $i [expr {[lindex $column $i] - $factor * [lindex $v $i]}]
            }
            lset columns $j $column
        }
    }

    # Back-substitute over the rank, zero the rest
    set pivoted [lrepeat $n 0.0]
    for {set k [expr {$rank - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $columns $n $k]
        for {set j [expr {$k + 1}]} {$j < $rank} {incr j} {
            set sum [expr {$sum - [lindex $columns $j $k] * [lindex $pivoted $j]}]
        }
        lset pivoted $k [expr {$sum / [lindex $columns $k $k]}]
    }
    set solution [lrepeat $n 0.0]
    for {set k 0} {$k < $n} {incr k} {
        set j [lindex $order $k]
        lset solution $j [expr {[lindex $pivoted $k] / [lindex $norms $j]}]
    }
    return $solution
}
