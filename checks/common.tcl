# Shared inputs of the layout checks

namespace eval check {
    # Name that begins every message of the check that sources this file
    variable program check
}

proc check::stop {message} {
    variable program
    return -code error -errorcode {CHECK INPUT} "$program: $message"
}

proc check::read_text {path what} {
    if {[catch {open $path} handle]} {
        check::stop "cannot read the $what $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Cut rules of VIA1 to VIA5 from Magic's GDS output rules, in um: border, cut
# size, space, the space in a large via, and the least width in both directions
# that makes a via large (Magic's viaNlarge layer: shrink by a half, grow back).
# VIA5 (TopVia1) has no large variant, so its large space is its space and its
# threshold is "".
proc check::cut_rules {text} {
    set rules [dict create]
    set found [dict create]
    set layer ""
    set kind ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^layer\s+(via[1-4])large\s} $line -> name]} {
            set layer $name
            set kind threshold
            continue
        }
        if {[regexp {^layer\s+VIA([1-5])\s} $line -> level]} {
            set layer via$level
            set kind plain
            continue
        }
        if {[regexp {^layer\s} $line]} {
            set layer ""
            continue
        }
        if {$layer eq ""} continue
        if {$kind eq "threshold" && [regexp {^shrink\s+(\S+)$} $line -> half]} {
            if {![string is integer -strict $half] || $half <= 0} {
                check::stop "the large-via rule of $layer is '$line', which is not a length in nm"
            }
            if {![dict exists $found $layer,threshold]} {
                dict set found $layer,threshold [expr {2 * $half / 1000.0}]
            }
            continue
        }
        if {[regexp {^and-not\s+via[1-4]large} $line]} {
            set kind normal
        } elseif {[regexp {^and\s+via[1-4]large} $line]} {
            set kind large
        }
        if {$kind in {plain normal large} && [regexp {^squares-grid\s+(\S+)\s+(\S+)\s+(\S+)} $line -> border size space]} {
            foreach value [list $border $size $space] {
                if {![string is integer -strict $value] || $value < 0} {
                    check::stop "the cut rule of $layer is '$line', which is not three lengths in nm"
                }
            }
            if {![dict exists $found $layer,$kind]} {
                dict set found $layer,$kind [list [expr {$border / 1000.0}] [expr {$size / 1000.0}] [expr {$space / 1000.0}]]
            }
        }
    }
    foreach layer {via1 via2 via3 via4} {
        foreach kind {normal large threshold} {
            if {![dict exists $found $layer,$kind]} {
                check::stop "the GDS output rules have no $kind cut rule for $layer"
            }
        }
        lassign [dict get $found $layer,normal] border size space
        lassign [dict get $found $layer,large] large_border large_size large_space
        if {$large_border != $border || $large_size != $size} {
            check::stop "the large cuts of $layer differ from the others in border or size"
        }
        dict set rules $layer [list $border $size $space $large_space [dict get $found $layer,threshold]]
    }
    if {![dict exists $found via5,plain]} {
        check::stop "the GDS output rules have no cut rule for via5"
    }
    lassign [dict get $found via5,plain] border size space
    dict set rules via5 [list $border $size $space $space ""]
    return $rules
}

# Cuts in a via box: as many as fit in each direction after the border, at the
# large space where the box is wider than the threshold both ways
proc check::cuts {rule x1 y1 x2 y2} {
    lassign $rule border size space large_space threshold
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    if {$threshold ne "" && $width > $threshold + 1e-9 && $height > $threshold + 1e-9} {
        set space $large_space
    }
    set count 1
    foreach length [list $width $height] {
        set fit [expr {max(0, int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-9)))}]
        set count [expr {$count * $fit}]
    }
    return $count
}
