# Wiring balance of the HBT pair, read from the capacitors of an extracted netlist
#
#   tclsh benches/hbt_balance.tcl ?NETLIST? ?CELL?
#
# NETLIST defaults to $SIGNOFF_NETLIST and CELL to hbt_pair. The first six ports
# of the cell are C, B and E of device A, then C, B and E of device B, in the
# order of dz::hbt_pair_netlist. For each terminal the script adds every
# capacitor with one end on the A net (or one of its pieces, NET__*) and its
# other end elsewhere, does the same for the B net, and prints both totals in
# fF and their difference in percent of the smaller. imbalance_pct is the
# largest of the three differences.

namespace eval balance {}

# Stop on input that cannot be read
proc balance::stop {message} {
    return -code error -errorcode {BALANCE INPUT} "hbt_balance: $message"
}

# A SPICE value with an optional scale suffix, as a number, or "" where it is none
proc balance::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        return ""
    }
    set suffix [string tolower $suffix]
    # A unit may follow the scale (4.2fF), and as in SPICE a lone F is femto
    foreach {prefix scale} $scales {
        if {[string match $prefix* $suffix]} {
            return [expr {$number * $scale}]
        }
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return ""
}

# Lines of a netlist with the continuation lines joined and comments dropped
proc balance::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {
                balance::stop "the netlist begins with a continuation line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
            continue
        }
        lappend joined $line
    }
    return $joined
}

# The net that a node belongs to: with wire resistance a net's pieces are NET__*
proc balance::net_of {node} {
    regsub {__.*$} [string toupper $node] {} net
    return $net
}

# Ports and total capacitance of every net of a cell in a netlist's text
proc balance::read_cell {text cell} {
    set inside 0
    set found 0
    set ports {}
    set totals [dict create]
    foreach line [balance::lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
                if {$found} {
                    balance::stop "the netlist defines $cell twice"
                }
                set inside 1
                set found 1
                foreach port [lrange $fields 2 end] {
                    if {[string first = $port] >= 0} break
                    lappend ports [string toupper $port]
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] ne "c"} continue
        if {[llength $fields] < 4} {
            balance::stop "capacitor line '$line' has no value"
        }
        lassign $fields name node1 node2 text_value
        set value [balance::value $text_value]
        if {$value eq "" || $value < 0 || $value > 1e-9} {
            balance::stop "capacitor line '$line' has '$text_value', which is not a capacitance"
        }
        set net1 [balance::net_of $node1]
        set net2 [balance::net_of $node2]
        if {$net1 eq $net2} continue
        foreach net [list $net1 $net2] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $value}]
        }
    }
    if {!$found} {
        balance::stop "the netlist has no subcircuit $cell"
    }
    if {$inside} {
        balance::stop "the subcircuit $cell has no .ends"
    }
    return [list $ports $totals]
}

# Figures of the pair as a list of name value pairs, capacitances in fF
proc balance::figures {text {cell hbt_pair}} {
    lassign [balance::read_cell $text $cell] ports totals
    if {[llength $ports] < 6} {
        balance::stop "$cell has [llength $ports] ports, where C, B and E of A and of B come first"
    }
    set figures {}
    set worst ""
    foreach terminal {c b e} a_net [lrange $ports 0 2] b_net [lrange $ports 3 5] {
        foreach net [list $a_net $b_net] {
            if {![dict exists $totals $net]} {
                balance::stop "net $net of $cell has no wiring capacitor in the netlist"
            }
        }
        set a [expr {[dict get $totals $a_net] * 1e15}]
        set b [expr {[dict get $totals $b_net] * 1e15}]
        if {min($a, $b) <= 0} {
            balance::stop "net $a_net or $b_net of $cell has no wiring capacitance"
        }
        set difference [expr {100.0 * abs($a - $b) / min($a, $b)}]
        lappend figures c${terminal}_a_ff $a c${terminal}_b_ff $b ${terminal}_diff_pct $difference
        if {$worst eq "" || $difference > $worst} {
            set worst $difference
        }
    }
    lappend figures imbalance_pct $worst
    return $figures
}

# Read the netlist named on the command line or by SIGNOFF_NETLIST, print its figures
proc balance::main {argv} {
    global env
    if {[llength $argv] > 2} {
        balance::stop "usage: tclsh benches/hbt_balance.tcl ?NETLIST? ?CELL?"
    }
    if {[llength $argv] >= 1} {
        set netlist [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_NETLIST)] && $env(SIGNOFF_NETLIST) ne ""} {
        set netlist $env(SIGNOFF_NETLIST)
    } else {
        balance::stop "no netlist: name one, or set SIGNOFF_NETLIST"
    }
    set cell hbt_pair
    if {[llength $argv] == 2} {
        set cell [lindex $argv 1]
    }
    if {[catch {open $netlist} handle]} {
        balance::stop "cannot read the netlist $netlist"
    }
    set text [read $handle]
    close $handle
    set figures [balance::figures $text $cell]
    puts "read $cell from $netlist"
    foreach {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {balance::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
