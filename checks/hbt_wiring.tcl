# Wiring resistance of the HBT pair, from its drawing and the kit's sheet resistances
#
#   tclsh checks/hbt_wiring.tcl ?PARAMS? ?EXTRACT_TECH CIFOUT_TECH?
#
# PARAMS is a Tcl file that sets hbt_pair_params (default cells/hbt_pair/params.tcl);
# the two tech files default to the kit's Magic files under $PDK_ROOT. Magic's
# resistance extraction gives the pair's nets no resistance (signoff/pending,
# primitive:hbt_pair_resistance), so this check stands in for it. It walks the
# wiring that dz::hbt_pair_plan lays out, the same plan that dz::hbt_pair paints,
# with the typical sheet and via resistances.
#
# A unit's path runs from its device terminal (the emitter plate, the base or the
# collector contact) up its tap and along the bus to the left end of the net's
# labelled piece, through the crossover for a unit on the right. With the same
# current in every unit and the net joined at that end, the mean voltage of the
# units is, to first order, the total current times the net's effective resistance
#
#     R = (sum of the taps + sum over every ordered pair j, k of units of the bus
#          resistance that their paths share) / N^2
#
# where j = k counts too, and a unit shares its whole bus with itself. For C, B and
# E of A and of B the check prints R in ohm and the difference between A and B
# in percent of the smaller; r_imbalance_pct is the largest of the three. It
# judges nothing: it fails only where it cannot read its inputs.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]

source [file join $here common.tcl]
set check::program hbt_wiring

namespace eval wiring {}

# Typical sheet resistances (ohm/sq) of metal1 to metal5 and via resistances
# (ohm/cut) of via1 to via4, from the block of a Magic extract section whose
# variants include the default one, (), and which gives metal resistances
proc wiring::sheet_resistances {text} {
    set values [dict create]
    set typical 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^variants\s+(.*)$} $line -> names]} {
            set typical [expr {"()" in [split [string map {" " ""} $names] ,]}]
            continue
        }
        if {!$typical} continue
        if {[regexp {^resist\s+\(allm([1-5])\)/metal[1-5]\s+(\S+)} $line -> level value]} {
            set key metal$level
        } elseif {[regexp {^contact\s+(via[1-4])\s+(\S+)} $line -> key value]} {
        } else {
            continue
        }
        if {![string is double -strict $value] || $value <= 0} {
            check::stop "the value of $key is '$value', which is not a resistance in milliohms"
        }
        if {[dict exists $values $key]} {
            check::stop "$key is given twice in the typical block"
        }
        dict set values $key [expr {$value / 1000.0}]
    }
    foreach key {metal1 metal2 metal3 metal4 metal5 via1 via2 via3 via4} {
        if {![dict exists $values $key]} {
            check::stop "the typical block has no resistance for $key"
        }
    }
    return $values
}

# Resistance of a path of elements: wire LAYER LENGTH WIDTH, via LAYER X1 Y1 X2 Y2
proc wiring::path {elements sheet rules} {
    set total 0.0
    foreach element $elements {
        switch [lindex $element 0] {
            wire {
                lassign $element - layer length width
                if {$width <= 0} {
                    check::stop "a wire on $layer has width $width"
                }
                set total [expr {$total + [dict get $sheet $layer] * $length / $width}]
            }
            via {
                lassign $element - layer x1 y1 x2 y2
                set cuts [check::cuts [dict get $rules $layer] $x1 $y1 $x2 $y2]
                if {$cuts < 1} {
                    check::stop "a $layer box $x1 $y1 $x2 $y2 holds no cut"
                }
                set total [expr {$total + [dict get $sheet $layer] / $cuts}]
            }
            default {
                check::stop "unknown wiring element '$element'"
            }
        }
    }
    return $total
}

# Each unit's tap resistance, and the bus resistance from the port to its tap:
# along the net's left piece from its left end, and for a unit on the right also
# through the crossover and along the right piece. Lists in the order of the taps.
proc wiring::units {net sheet rules} {
    set taps [dict get $net taps]
    if {![llength $taps]} {
        check::stop "a net has no tap"
    }
    set layer [dict get $net layer]
    set width [dict get $net width]
    set port [lindex [dict get $net pieces] 0 0]
    lassign [dict get $net joins] join_left join_right
    set cross [wiring::path [dict get $net cross] $sheet $rules]
    set tap_resistances {}
    set bus_resistances {}
    foreach tap $taps {
        lassign $tap side x elements
        if {$side == 0} {
            set run [expr {$x - $port}]
            set extra 0.0
        } else {
            set run [expr {($x - $join_right) + ($join_left - $port)}]
            set extra $cross
        }
        if {$run < 0} {
            check::stop "a tap at x $x lies outside its bus"
        }
        lappend tap_resistances [wiring::path $elements $sheet $rules]
        lappend bus_resistances [expr {[wiring::path [list [list wire $layer $run $width]] $sheet $rules] + $extra}]
    }
    return [list $tap_resistances $bus_resistances]
}

# Each unit's whole path, tap and bus, in the order of the taps
proc wiring::paths {net sheet rules} {
    lassign [wiring::units $net $sheet $rules] taps buses
    lmap tap $taps bus $buses {expr {$tap + $bus}}
}

# The net's effective resistance for equal unit currents. All buses run along one
# line from the port, so two units share the bus up to the nearer of them.
proc wiring::effective {net sheet rules} {
    lassign [wiring::units $net $sheet $rules] taps buses
    set count [llength $taps]
    set sum [tcl::mathop::+ 0.0 {*}$taps]
    foreach j $buses {
        foreach k $buses {
            set sum [expr {$sum + min($j, $k)}]
        }
    }
    expr {$sum / ($count * $count)}
}

# Figures of a plan as name value pairs
proc wiring::figures {plan sheet rules} {
    set wiring [dict get $plan wiring]
    set figures {}
    set worst ""
    foreach terminal {C B E} {
        set t [string tolower $terminal]
        set a [wiring::effective [dict get $wiring ${terminal}A] $sheet $rules]
        set b [wiring::effective [dict get $wiring ${terminal}B] $sheet $rules]
        if {min($a, $b) <= 0} {
            check::stop "net $terminal of A or B has no resistance"
        }
        set difference [expr {100.0 * abs($a - $b) / min($a, $b)}]
        lappend figures r${t}_a_ohm $a r${t}_b_ohm $b r${t}_diff_pct $difference
        if {$worst eq "" || $difference > $worst} {
            set worst $difference
        }
    }
    lappend figures r_imbalance_pct $worst
    return $figures
}

proc wiring::main {argv} {
    global env root
    if {[llength $argv] ni {0 1 3}} {
        check::stop "usage: tclsh checks/hbt_wiring.tcl ?PARAMS? ?EXTRACT_TECH CIFOUT_TECH?"
    }
    set params [file join $root cells hbt_pair params.tcl]
    if {[llength $argv] >= 1} {
        set params [lindex $argv 0]
    }
    if {[llength $argv] == 3} {
        lassign $argv - extract cifout
    } else {
        if {![info exists env(PDK_ROOT)]} {
            check::stop "PDK_ROOT is not set, and no tech files are named"
        }
        set magic [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic]
        set extract [file join $magic ihp-sg13g2-extract.tech]
        set cifout [file join $magic ihp-sg13g2-cifout.tech]
    }
    set sheet [wiring::sheet_resistances [check::read_text $extract "extraction rules"]]
    set rules [check::cut_rules [check::read_text $cifout "GDS output rules"]]

    # The pair's sizes, as the layout script reads them
    if {![file readable $params]} {
        check::stop "cannot read the parameter file $params"
    }
    if {[catch {namespace eval ::params [list source $params]} message]} {
        check::stop "the parameter file $params fails: $message"
    }
    if {![info exists ::params::hbt_pair_params]} {
        check::stop "the parameter file $params does not set hbt_pair_params"
    }
    package require deltazeros
    set options [dz::options dz::hbt_pair $dz::hbt_pair_defaults $::params::hbt_pair_params]
    set plan [dz::hbt_pair_plan $options]
    puts "read [dict get $plan units] from $params"
    set figures [wiring::figures $plan $sheet $rules]
    foreach {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wiring::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
