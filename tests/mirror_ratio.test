# Mirror ratio against the drawn widths

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require deltazeros

set bench [file join $root benches mirror.spice]
set netlist [file join $root build netlist mirror.spice]
set runs [file join $root build tests mirror_ratio]
set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice]

# Sum w times m of the devices whose drain is on a net
proc drawn_width {text net} {
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        if {![regexp {^XM\S*\s+(\S+)\s.*\ssg13_lv_nmos\s+w=([0-9.eE+-]+)u\s.*\sm=(\d+)} $line -> drain width count]} {
            continue
        }
        if {$drain eq $net} {
            set total [expr {$total + $width * $count}]
            incr found
        }
    }
    if {!$found} {
        error "no sg13_lv_nmos has its drain on $net"
    }
    return $total
}

# Read the reference cell's parameters from its layout script
proc reference_parameters {} {
    set handle [open [file join $::root cells mirror layout.tcl]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^set mirror_parameters \{(.*)\}$} $text -> parameters]} {
        error "cells/mirror/layout.tcl sets no mirror_parameters"
    }
    return $parameters
}

# Put the kit's MOS models and the cell under the bench's title line
proc plain_deck {bench_file netlist_file corner temp vdd vd} {
    set library [file join $::models models cornerMOSlv.lib]
    if {![file readable $library]} {
        error "cannot read $library"
    }
    bench_deck $bench_file $netlist_file mirror [list ".temp $temp" ".param vdd=$vdd vd=$vd" ".lib $library $corner"]
}

# Run a deck with the kit's PSP model loaded first
proc run_mirror {deck folder} {
    write_spiceinit $folder psp103
    run_ngspice $deck $folder
}

file delete -force $runs
file mkdir $runs

# Widths read from a netlist
test drawn-width-sum {widths times counts are summed for one drain net} -body {
    drawn_width "XMA OUT G VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=4\nXMB OUT G VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=1 m=2\nXMR REF G VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1" OUT
} -result 19.0

test drawn-width-missing {a net that no drain is on stops} -body {
    drawn_width "XMR REF G VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1" OUT
} -returnCodes error -result {no sg13_lv_nmos has its drain on OUT}

test drawn-width-reference-cell {the reference cell's drawn ratio is 4} -body {
    set text [dz::mirror_netlist mirror [reference_parameters]]
    expr {[drawn_width $text OUT] / [drawn_width $text REF]}
} -result 4.0

# Deck input
test deck-missing-netlist {a missing netlist stops} -body {
    plain_deck $bench [file join $runs absent mirror.spice] mos_ss 85 1.35 0.2
} -returnCodes error -match glob -result {cannot read */absent/mirror.spice}

test deck-netlist-without-cell {a netlist without .subckt mirror stops} -body {
    set path [write_file [file join $runs no_cell mirror.spice] ".subckt other A B\n.ends\n"]
    plain_deck $bench $path mos_ss 85 1.35 0.2
} -returnCodes error -match glob -result {*has no .subckt mirror}

test deck-bench-without-title {a bench that begins with a dot card stops} -body {
    set stand_in [write_file [file join $runs untitled cell.spice] ".subckt mirror G REF OUT REP VSS\n.ends\n"]
    set path [write_file [file join $runs untitled bench.spice] ".param vd=0.2\n.end\n"]
    plain_deck $path $stand_in mos_ss 85 1.35 0.2
} -returnCodes error -match glob -result {*does not begin with a title line}

test run-garbled-cell {a cell with a garbled device line makes the run fail} -body {
    set path [write_file [file join $runs garbled mirror.spice] \
        ".subckt mirror G REF OUT REP VSS\nXMR REF G VSS VSS sg13_lv_nmos w= l=0.5u\n.ends\n"]
    run_mirror [plain_deck $bench $path mos_ss 85 1.35 0.2] [file join $runs garbled]
} -returnCodes error -match glob -result {ngspice *}

# Schematic netlist against the library's
puts "building the mirror schematic netlist"
test netlist-matches-library {xschem writes the device lines that dz::mirror_netlist gives} -body {
    build_netlist mirror
    set handle [open $netlist]
    set written [lsearch -all -inline -regexp [split [read $handle] \n] {^(X|\.subckt|\.ends)}]
    close $handle
    set expected [lrange [split [dz::mirror_netlist mirror [reference_parameters]] \n] 0 end-1]
    expr {[lsort $written] eq [lsort $expected] ? "equal" : "written: $written"}
} -result equal

# Ratio against the drawn widths. With the reference held at the outputs'
# drain voltage the kit model gives the drawn ratio within 0.1%, so 2%
# leaves room for the solver and still catches one lost unit (25%) or a
# factor of 2.
foreach vd {0.2 0.25} {
    test ratio-drawn-$vd "Iout/Iref at the slow corner, 1.35 V and $vd V is within 2% of the drawn widths" -body {
        set handle [open $netlist]
        set text [read $handle]
        close $handle
        set hand [expr {[drawn_width $text OUT] / [drawn_width $text REF]}]
        puts "running benches/mirror.spice at ss, 85 C, 1.35 V, drains at $vd V"
        set output [run_mirror [plain_deck $bench $netlist mos_ss 85 1.35 $vd] [file join $runs slow_$vd]]
        set ratio [read_figure $output ratio]
        set verdict [expr {[within $ratio $hand 0.02] ? "within" : "outside"}]
        format "%s: %.4f against %.4f from the widths" $verdict $ratio $hand
    } -match glob -result {within: *}
}

# A cell that lost half its output must fall outside the tolerance
test ratio-catches-half-output {an output with half its units reads outside 2% of the drawn ratio} -body {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set broken [regsub -line {^(XMA .* m=)4$} $text {\12}]
    if {$broken eq $text} {
        error "no output line with m=4 in $netlist"
    }
    set path [write_file [file join $runs half mirror.spice] $broken]
    set output [run_mirror [plain_deck $bench $path mos_ss 85 1.35 0.2] [file join $runs half]]
    set ratio [read_figure $output ratio]
    set hand [expr {[drawn_width $text OUT] / [drawn_width $text REF]}]
    expr {[within $ratio $hand 0.02] ? "within" : "outside"}
} -result outside

cleanupTests
