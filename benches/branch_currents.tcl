# Branch currents of the block's cells

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root model] $here
package require deltazeros::session

namespace eval branches {
    variable vdd 1.5
    variable corners {
        tt        {mos tt res typ cap typ hbt typ temp 27}
        slow      {mos ss res wcs cap wcs hbt wcs temp 85}
        fast      {mos ff res bcs cap bcs hbt bcs temp -40}
        slow_cold {mos ss res wcs cap wcs hbt wcs temp -40}
        fast_hot  {mos ff res bcs cap bcs hbt bcs temp 85}
    }

    # Nets from the supply bench's operating point: cell, net, and the device
    # currents whose sum is the net's current. The PSP instance inside the kit's
    # MOS subcircuit takes the subcircuit's m as its mult, so its ids is the
    # current of all m units; the VBIC instance of an npn13G2 is one unit.
    variable simulated {
        hbt_pair C1 {@q.xdut.xhp.xqp1.qnpn13g2[ic] @q.xdut.xhp.xqp2.qnpn13g2[ic]}
        hbt_pair B1 {@q.xdut.xhp.xqp1.qnpn13g2[ib] @q.xdut.xhp.xqp2.qnpn13g2[ib]}
        hbt_pair E1 {@q.xdut.xhp.xqp1.qnpn13g2[ie] @q.xdut.xhp.xqp2.qnpn13g2[ie]}
        hbt_pair C2 {@q.xdut.xhp.xqn1.qnpn13g2[ic] @q.xdut.xhp.xqn2.qnpn13g2[ic]}
        hbt_pair B2 {@q.xdut.xhp.xqn1.qnpn13g2[ib] @q.xdut.xhp.xqn2.qnpn13g2[ib]}
        hbt_pair E2 {@q.xdut.xhp.xqn1.qnpn13g2[ie] @q.xdut.xhp.xqn2.qnpn13g2[ie]}
        hp_tails EP {@n.xdut.xhp.xmtp.nsg13_lv_nmos[ids]}
        hp_tails EN {@n.xdut.xhp.xmtn.nsg13_lv_nmos[ids]}
        hp_tails VSS {@n.xdut.xhp.xmtp.nsg13_lv_nmos[ids] @n.xdut.xhp.xmtn.nsg13_lv_nmos[ids]}
        lp_tails E1P {@n.xdut.xlp.xm1p.nsg13_lv_nmos[ids]}
        lp_tails E1N {@n.xdut.xlp.xm1n.nsg13_lv_nmos[ids]}
        lp_tails EA {@n.xdut.xlp.xma.nsg13_lv_nmos[ids]}
        lp_tails EB {@n.xdut.xlp.xmb.nsg13_lv_nmos[ids]}
        lp_tails VSS {@n.xdut.xlp.xm1p.nsg13_lv_nmos[ids] @n.xdut.xlp.xm1n.nsg13_lv_nmos[ids]
                      @n.xdut.xlp.xma.nsg13_lv_nmos[ids] @n.xdut.xlp.xmb.nsg13_lv_nmos[ids]}
        tune_tails EA {@n.xdut.xlp.xmat.nsg13_lv_nmos[ids]}
        tune_tails VSS {@n.xdut.xlp.xmat.nsg13_lv_nmos[ids]}
    }

    # Nets that carry no DC current, with the reason
    variable fixed {
        hbt_pair VSS {only the dummies lie on it}
        hp_tails G {a gate line carries no DC current}
        lp_tails G {a gate line carries no DC current}
        tune_tails GT {a gate line carries no DC current}
    }
    foreach net {TOP P0 P1 P2 P3 VSS bottom0 bottom1 bottom2 bottom3} {
        lappend fixed trim_bank $net {a MIM bank carries no DC current}
    }
}

# Read the values that ngspice printed as "branchN = VALUE", one for each of count
proc branches::read_values {output count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set found [regexp -all -inline -line "^\\s*branch$index\\s*=\\s*(\\S+)\\s*$" $output]
        if {[llength $found] != 2} {
            error "ngspice printed branch$index [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![dz::figures::is_number $value]} {
            error "ngspice printed branch$index as '$value', which is not a number"
        }
        lappend values [expr {abs(double($value))}]
    }
    return $values
}

# Currents in mA of the simulated nets at one corner, in their order
proc branches::corner_currents {name corner folder} {
    variable vdd
    variable simulated
    set bench [file join $::root build benches supply.spice]
    set netlist [file join $::root build netlist equalizer.spice]
    set header [dz::session::corner_header [file join $folder $name.header.spice] $corner $vdd]
    set deck [dz::session::deck $bench $header $netlist]
    dz::session::start $deck [file join $folder $name]
    set names {}
    set index 0
    foreach {cell net terms} $simulated {
        dz::session::command "let branch$index = [join $terms " + "]"
        lappend names branch$index
        incr index
    }
    set output [dz::session::command "print [join $names " "]"]
    dz::session::stop
    lmap value [branches::read_values $output $index] {expr {1000.0 * $value}}
}

# The largest of the values that each corner gave: {value corner}, the first
# corner where two are equal
proc branches::largest {values} {
    set best ""
    set where ""
    foreach {corner value} $values {
        if {$best eq "" || $value > $best} {
            set best $value
            set where $corner
        }
    }
    if {$where eq ""} {
        error "no corner gave a value"
    }
    list $best $where
}

# Rows of the table from each corner's list of currents
proc branches::rows {results} {
    variable simulated
    variable fixed
    set rows {}
    set index 0
    foreach {cell net terms} $simulated {
        set values {}
        foreach {corner currents} $results {
            if {[llength $currents] != [llength $simulated] / 3} {
                error "corner $corner gave [llength $currents] currents, not [expr {[llength $simulated] / 3}]"
            }
            lappend values $corner [lindex $currents $index]
        }
        lassign [branches::largest $values] current corner
        lappend rows [format "%-10s %-4s %.6f %s" $cell $net $current $corner]
        incr index
    }
    foreach {cell net reason} $fixed {
        lappend rows "# $cell $net: $reason" [format "%-10s %-4s %.6f %s" $cell $net 0 fixed]
    }
    return $rows
}

# The commit of the run, with a mark where the tree differs from it
proc branches::commit {} {
    global root
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} commit]} {
        error "cannot read the commit of $root: $commit"
    }
    set changes [exec git -C $root status --porcelain --untracked-files=no -- . :!checks/branch_currents.txt]
    if {$changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc branches::main {argv} {
    global root
    variable corners
    if {[llength $argv] > 1} {
        error "usage: tclsh benches/branch_currents.tcl ?OUTPUT?"
    }
    set output [file join $root checks branch_currents.txt]
    if {[llength $argv] == 1} {
        set output [lindex $argv 0]
    }
    set start [clock milliseconds]
    set commit [branches::commit]

    # Run each corner
    set folder [file join $root build branch_currents]
    set results {}
    dict for {name corner} $corners {
        puts "running $name"
        lappend results $name [branches::corner_currents $name $corner $folder]
    }

    # Write the table
    set lines [list \
        "# Generated by make branch-currents (benches/branch_currents.tcl) from the supply bench; do not edit by hand." \
        "# Run: tclsh benches/branch_currents.tcl on commit $commit" \
        "# Largest DC current of each net over the corners tt, slow, fast, slow_cold and fast_hot at [set branches::vdd] V" \
        "# cell net current_ma corner" \
        {*}[branches::rows $results]]
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts $handle [join $lines \n]
    close $handle
    puts [join [lrange $lines 4 end] \n]
    puts [format "wrote %s in %.1f s" $output [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {branches::main $argv} message]} {
        dz::session::stop
        puts stderr "branch_currents: $message"
        exit 1
    }
}
