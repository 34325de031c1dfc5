# Faults of the equalizer

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require deltazeros::session

set runs [file join $root build tests fault_patches]
file delete -force $runs
file mkdir $runs

# Netlist a copy of the cells, with a fault's patch applied or none
proc netlist_copy {name patch} {
    global root runs
    set copy [file join $runs $name]
    file mkdir $copy
    file copy [file join $root cells] $copy
    if {$patch ne ""} {
        exec patch -s -p1 -d $copy < [file join $root tests faults $patch.patch]
    }
    exec make -s -f [file join $root Makefile] -C $copy build/netlist/equalizer.spice
    dz::session::read_text [file join $copy build netlist equalizer.spice]
}

# The netlist's lines without xschem's comments, which name the copy's paths
proc netlist_lines {text} {
    lsearch -all -inline -not -regexp [split $text \n] {^\*\*}
}

# Rs between the emitters at every Z code, from the high-pass sheet's own lines
proc rs_by_code {name text} {
    global runs
    set devices [lsearch -all -inline -regexp [split $text \n] {^X(RS0|RA[0-9]|SW[0-9]|RB[0-9]) }]
    if {[llength $devices] != 16} {
        error "$name: found [llength $devices] devices of Rs, not 16"
    }
    set header [dz::session::corner_header [file join $runs $name.header.spice] \
        {mos tt res typ cap typ hbt typ temp 27} 1.5]
    set deck [join [list "Rs network" ".include $header" {*}$devices \
        "Vp EP 0 dc 0.44 ac 0.5" "Vn EN 0 dc 0.44 ac -0.5" "Vss VSS 0 0" \
        "Vz0 Z0 0 0" "Vz1 Z1 0 0" "Vz2 Z2 0 0" "Vz3 Z3 0 0" "Vz4 Z4 0 0" ".end"] \n]
    dz::session::start $deck [file join $runs $name.rs]
    set values {}
    for {set code 0} {$code < 32} {incr code} {
        dz::session::set_code z 5 $code
        dz::session::ac [list rs_z$code.dat {-1/i(vp)}] {ac lin 1 1meg 1meg}
        lappend values [lindex [dz::session::samples rs_z$code.dat] 0 1]
    }
    dz::session::stop
    return $values
}

puts "netlisting the block and its two faulted copies"
flush stdout
set clean [netlist_copy clean ""]
set halved [netlist_copy halved halved_degeneration]
set flipped [netlist_copy flipped lowpass_sign_flip]

test fault-patches-declared {each patch begins by saying that it is a deliberate test bug} -body {
    lmap name {halved_degeneration lowpass_sign_flip} {
        set text [dz::session::read_text [file join $root tests faults $name.patch]]
        string match "Deliberate test bug:*" $text
    }
} -result {1 1}

test fault-halved-rs-every-code {the halved-Rs patch halves Rs at all 32 Z codes within 1% at tt} -body {
    puts "simulating Rs at every Z code, with and without the fault"
    set before [rs_by_code clean $clean]
    set after [rs_by_code halved $halved]
    puts [format "Rs at code 0: %.1f against %.1f ohm, at code 31: %.1f against %.1f ohm" \
        [lindex $after 0] [lindex $before 0] [lindex $after 31] [lindex $before 31]]
    set outside {}
    for {set code 0} {$code < 32} {incr code} {
        set value [lindex $after $code]
        set reference [lindex $before $code]
        if {![within $value [expr {$reference / 2.0}] 0.01]} {
            lappend outside [format "code %d: %.1f against %.1f ohm" $code $value $reference]
        }
    }
    set outside
} -result {}

test fault-halved-rs-only {the halved-Rs patch changes only the devices of Rs} -body {
    set changed {}
    foreach line [netlist_lines $halved] {
        if {$line ni [netlist_lines $clean]} {
            lappend changed [lindex $line 0]
        }
    }
    lsort -unique $changed
} -result {XRA0 XRA1 XRA2 XRA3 XRA4 XRB0 XRB1 XRB2 XRB3 XRB4 XRS0}

test fault-flip-exchanges-outputs {the flip patch exchanges the low-pass outputs at the summing node and nothing else} -body {
    set clean_lines [netlist_lines $clean]
    set flipped_lines [netlist_lines $flipped]
    set changed [lmap line $flipped_lines {
        if {$line in $clean_lines} continue
        set line
    }]
    list [expr {[llength $clean_lines] == [llength $flipped_lines]}] $changed
} -match glob -result [list 1 [list {Xlp INP INN OUTN OUTP VDD *eq_lowpass}]]

test fault-flip-clean-order {without the patch the low-pass outputs join OUTP and OUTN in order} -body {
    lsearch -inline -regexp [netlist_lines $clean] {^Xlp }
} -match glob -result {Xlp INP INN OUTP OUTN VDD *eq_lowpass}

cleanupTests
