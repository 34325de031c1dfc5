# Trim bank reference cell

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests magic_stub.tcl]
package require deltazeros
source [file join $root cells trim_bank params.tcl]

# Lengths read from SPICE
test microns-metres {a length in metres is read in microns} -body {
    list [dz::microns 1.15e-6] [dz::microns 0.5e-6] [dz::microns 4e-6]
} -result {1.15 0.5 4.0}

test microns-suffix {a length with the suffix u is read as it stands} -body {
    list [dz::microns 1u] [dz::microns 4.5u] [dz::microns .13u]
} -result {1.0 4.5 0.13}

test microns-nanometre {a length is rounded to the nanometre} -body {
    list [dz::microns 1.1404e-6] [dz::microns 1.1405u]
} -result {1.14 1.141}

test microns-other-suffix {a length in other units is refused} -body {
    dz::microns 1.14um
} -returnCodes error -result {dz::microns: '1.14um' is not a length in metres or in microns with the suffix u}

test microns-empty {an empty length is refused} -body {
    dz::microns {}
} -returnCodes error -result {dz::microns: '' is not a length in metres or in microns with the suffix u}

test microns-garbled {a length that is no number is refused} -body {
    dz::microns 1.1.4e-6
} -returnCodes error -match glob -result {*'1.1.4e-6' is not a length*}

# Sizes against the block's own netlist
proc block_lines {pattern} {
    build_target build/netlist/equalizer.spice
    set handle [open [file join $::root build netlist equalizer.spice]]
    set lines [lsearch -all -inline -regexp [split [read $handle] \n] $pattern]
    close $handle
    return $lines
}

# Read name=value pairs from a device line
proc device_values {line} {
    set values {}
    foreach word $line {
        if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

test trim-units-of-block {each bit holds 2^k units of the block's P trim bank, of the same size} -body {
    set found {}
    foreach line [block_lines {^XCP[0-9] }] {
        set values [device_values $line]
        lappend found [list [dz::microns [dict get $values w]] [dz::microns [dict get $values l]] [dict get $values m]]
    }
    set expected {}
    for {set bit 0} {$bit < [dict get $trim_bank_params bits]} {incr bit} {
        lappend expected [list [dict get $trim_bank_params w] [dict get $trim_bank_params l] [expr {1 << $bit}]]
    }
    expr {$found eq $expected ? "same" : "block $found, cell $expected"}
} -result same

test trim-switches-of-block {each bit's switch has the width and the fingers of the block's switches} -body {
    set found {}
    foreach line [block_lines {^XSP[0-9] }] {
        set values [device_values $line]
        set fingers [expr {[dict get $values ng] * [dict get $values m]}]
        lappend found [list [format %.3f [expr {$fingers * [dz::microns [dict get $values w]]}]] $fingers \
            [dz::microns [dict get $values l]]]
    }
    set expected {}
    for {set bit 0} {$bit < [dict get $trim_bank_params bits]} {incr bit} {
        set switch [dz::mim_bank_switch_size $trim_bank_params $bit]
        lappend expected [list [format %.3f [dict get $switch width]] [dict get $switch fingers] 0.13]
    }
    expr {$found eq $expected ? "same" : "block $found, cell $expected"}
} -result same

# Schematic against the primitive's netlist
test netlist-matches-schematic {the trim bank's schematic netlist has the primitive's device lines} -body {
    build_netlist trim_bank
    set handle [open [file join $root build netlist trim_bank.spice]]
    set lines [lsearch -all -inline -regexp [split [read $handle] \n] {^[X.]}]
    close $handle
    set expected [split [string trim [dz::mim_bank_netlist trim_bank $trim_bank_params]] \n]
    expr {$lines eq $expected ? "same" : "differs:\n[join $lines \n]"}
} -result same

cleanupTests
