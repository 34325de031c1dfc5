# Block figures of the equalizer benches

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require deltazeros::model
package require deltazeros::figures
package require deltazeros::session
package require deltazeros::block

set runs [file join $root build tests block_figures]
file delete -force $runs
file mkdir $runs

# Element values of tests/cases/standin_equalizer.spice, with the tuning
# bench's own 20 fF on each output. The degeneration resistor ra is that of
# Z code 0, and its conductance rises by code/31.
set standin {
    rl 100.0 c_out 30e-15 c_bench 20e-15
    r1 1000.0 c1 79.6e-15 r2 100.0
    ra 1000.0 ca 39.8e-15 rb 100.0 g_out 10e-3
    g_stage1 5e-3 r_stage1 200.0 k_tune 2e-3 r_tune 5000.0
}
set two_pi [expr {2 * acos(-1)}]

# Work out the hand values in GHz, ohm and mS
proc hand_p3 {} {
    dict with ::standin {}
    expr {1e-9 / ($::two_pi * $rl * ($c_out + $c_bench))}
}

proc hand_network {} {
    dict with ::standin {}
    dict create z1 [expr {1e-9 / ($::two_pi * $r1 * $c1)}] \
        p1 [expr {1e-9 * ($r1 + $r2) / ($::two_pi * $r1 * $r2 * $c1)}]
}

proc hand_transconductor {code} {
    dict with ::standin {}
    set degeneration [expr {$ra / (1.0 + $code / 31.0)}]
    dict create z2 [expr {1e-9 / ($::two_pi * $degeneration * $ca)}] \
        p2 [expr {1e-9 * ($degeneration + $rb) / ($::two_pi * $degeneration * $rb * $ca)}] \
        gm_dc [expr {1e3 * $g_out * $rb / ($degeneration + $rb)}]
}

# A is the low-pass transconductance over the high-pass one at code 0, both from input to output
proc hand_lowpass_gain {itune} {
    dict with ::standin {}
    set lowpass [expr {$k_tune * $itune * 1e-6 * $r_tune * 2.0 * $g_stage1 * $r_stage1}]
    expr {$lowpass * ($ra + $rb) / ($g_out * $rb)}
}

# Run the stand-in through the tuning bench once, in the order of the scripts
proc standin_figures {} {
    global figures runs root
    if {[info exists figures]} {
        return $figures
    }
    build_target build/benches/tuning.spice
    set header [dz::session::corner_header [file join $runs header_tt.spice] \
        {mos tt res typ cap typ hbt typ temp 27} 1.5]
    set deck [dz::session::deck [file join $root build benches tuning.spice] $header \
        [file join $root tests cases standin_equalizer.spice] [list $dz::block::impedance_source]]
    set dz::session::vdd 1.5
    puts "running the stand-in equalizer on the tuning bench at tt, 1.5 V"
    dz::session::start $deck [file join $runs standin]
    if {[catch {
        set summing [dz::block::summing_node]
        set result [dict create summing $summing]
        foreach code {0 16 31} {
            dict set result stage $code [dz::block::transconductor $code [dict get $summing impedance]]
        }
        set high_pass [dict get $result stage 0 gain]
        dict set result network [dz::block::network [dict get $result stage 0 base]]
        dict set result high_pass $high_pass
        dict set result volts [dz::block::lowpass_volts 0 $high_pass {0 50 100}]
    } message options]} {
        dz::session::stop
        return -options $options $message
    }
    dz::session::stop
    set figures $result
}

# Stand-in through the bench
test standin-load-resistance {RL of the stand-in reads its 100 ohm per output within 1%} -body {
    verdict [dict get [standin_figures] summing rl] [dict get $standin rl] 0.01 "ohm, the load resistor"
} -match glob -result {within: *}

test standin-p3 {p3 of the stand-in reads 1/(2 pi RL (C_out + C_bench)) within 1%} -body {
    verdict [dict get [standin_figures] summing p3] [hand_p3] 0.01 "GHz from 100 ohm and 30 + 20 fF"
} -match glob -result {within: *}

test standin-network {z1 and p1 of the stand-in read 1/(2 pi R1 C1) and (R1 + R2)/(2 pi R1 R2 C1) within 1%} -body {
    set network [dict get [standin_figures] network]
    set hand [hand_network]
    list [verdict [dict get $network z1] [dict get $hand z1] 0.01 "GHz, z1"] \
        [verdict [dict get $network p1] [dict get $hand p1] 0.01 "GHz, p1"]
} -match glob -result {{within: *} {within: *}}

test standin-transconductor-poles {z2 and p2 of the stand-in follow its degeneration at Z codes 0, 16 and 31 within 1%} -body {
    set lines {}
    foreach code {0 16 31} {
        set stage [dict get [standin_figures] stage $code]
        set hand [hand_transconductor $code]
        foreach figure {z2 p2} {
            lappend lines [verdict [dict get $stage $figure] [dict get $hand $figure] 0.01 "GHz, $figure at Z code $code"]
        }
    }
    return $lines
} -match glob -result [lrepeat 6 {within: *}]

test standin-transconductance {the DC transconductance of the stand-in is positive and reads G Rb/(Ra + Rb) at Z codes 0, 16 and 31 within 1%} -body {
    lmap code {0 16 31} {
        verdict [dict get [standin_figures] stage $code gm_dc] [dict get [hand_transconductor $code] gm_dc] 0.01 \
            "mS at Z code $code"
    }
} -match glob -result [lrepeat 3 {within: *}]

test standin-lowpass-off {at ITUNE 0 the low-pass part of the stand-in is zero} -body {
    lassign [lindex [dict get [standin_figures] volts] 0] itune volts
    set high_pass [dict get [standin_figures] high_pass]
    puts [format "low-pass part %.3g V against a high-pass gain of %.4g at ITUNE %g uA" $volts $high_pass $itune]
    expr {$itune == 0 && abs($volts) <= 1e-6 * abs($high_pass)}
} -result 1

# The gains are read at 100 MHz, which puts A about 0.06% above its DC value
test standin-lowpass-gain {A of the stand-in at ITUNE 50 and 100 uA reads its low-pass over high-pass transconductance within 1%} -body {
    set figures [standin_figures]
    set network [dict get $figures network]
    lmap point [lrange [dict get $figures volts] 1 end] {
        lassign $point itune volts
        set gain [dz::block::lowpass_gain $volts [dict get $figures high_pass] \
            [dict get $network z1] [dict get $network p1]]
        verdict $gain [hand_lowpass_gain $itune] 0.01 "at ITUNE $itune uA"
    }
} -match glob -result {{within: *} {within: *}}

# Value at 100 MHz
test low-frequency-hand {the first sample's real part is taken} -body {
    dz::block::low_frequency {{0.1 2.5 -0.4} {0.2 2.4 -0.8}}
} -result 2.5

test low-frequency-start-within {a sweep that starts 0.5 kHz off 100 MHz is taken} -body {
    dz::block::low_frequency {{0.1000005 2.5 -0.4}}
} -result 2.5

test low-frequency-start-past {a sweep that starts 2 kHz off 100 MHz is refused} -body {
    dz::block::low_frequency {{0.100002 2.5 -0.4}}
} -returnCodes error -match glob -result {*starts at 0.100002 GHz*}

test low-frequency-not-number {a real part that is not a number is refused} -body {
    dz::block::low_frequency {{0.1 NaN -0.4}}
} -returnCodes error -match glob -result {*real part is 'NaN', which is not a number}

test low-frequency-empty {a response without samples is refused} -body {
    dz::block::low_frequency {}
} -returnCodes error -result {low_frequency: there are no samples}

test low-frequency-garbled {a sample of two values is refused} -body {
    dz::block::low_frequency {{0.1 2.5}}
} -returnCodes error -match glob -result {*is not {f_ghz re im}}

# Load resistance
test load-resistance-hand {RL is half the differential impedance} -body {
    dz::block::load_resistance {{0.1 175.0 -2.0} {0.2 174.0 -4.0}}
} -result 87.5

test load-resistance-not-number {an impedance that is not a number is refused} -body {
    dz::block::load_resistance {{0.1 abc -2.0}}
} -returnCodes error -match glob -result {*'abc', which is not a number}

# DC transconductance
test dc-transconductance-hand {the transconductance at 100 MHz is given in mS} -body {
    format %.6g [dz::block::dc_transconductance {{0.1 0.00093 0.00001}}]
} -result 0.93

test dc-transconductance-sign {a negative transconductance keeps its sign} -body {
    format %.6g [dz::block::dc_transconductance {{0.1 -0.00093 0.00001}}]
} -result -0.93

test dc-transconductance-not-number {a transconductance that is not a number is refused} -body {
    dz::block::dc_transconductance {{0.1 0.93m 0.00001}}
} -returnCodes error -match glob -result {*'0.93m', which is not a number}

# Low-pass part in volts
test lowpass-part-hand {the high-pass gain is taken off the whole gain} -body {
    format %.6g [dz::block::lowpass_part 0.35 0.1]
} -result 0.25

test lowpass-part-order {with the two gains exchanged the part changes sign} -body {
    format %.6g [dz::block::lowpass_part 0.1 0.35]
} -result -0.25

test lowpass-part-not-number {a whole gain that is not a number is refused} -body {
    dz::block::lowpass_part 0.35x 0.1
} -returnCodes error -result {lowpass_part: the whole gain is '0.35x', which is not a number}

test lowpass-part-high-pass-not-number {a high-pass gain that is not a number is refused} -body {
    dz::block::lowpass_part 0.35 {}
} -returnCodes error -result {lowpass_part: the high-pass gain is '', which is not a number}

# Low-pass gain A
test lowpass-gain-hand {A is the low-pass part over the high-pass gain, times z1/p1} -body {
    format %.6g [dz::block::lowpass_gain 0.3 0.05 2.0 40.0]
} -result 0.3

test lowpass-gain-sign {a negative low-pass part gives a negative A} -body {
    format %.6g [dz::block::lowpass_gain -0.3 0.05 2.0 40.0]
} -result -0.3

test lowpass-gain-not-number {a z1 that is not a number is refused} -body {
    dz::block::lowpass_gain 0.3 0.05 Inf 40.0
} -returnCodes error -result {lowpass_gain: z1 is 'Inf', which is not a number}

test lowpass-gain-volts-not-number {a low-pass part that is not a number is refused} -body {
    dz::block::lowpass_gain volts 0.05 2.0 40.0
} -returnCodes error -result {lowpass_gain: the low-pass part is 'volts', which is not a number}

test lowpass-gain-zero-high-pass {a high-pass gain of zero is refused} -body {
    dz::block::lowpass_gain 0.3 0.0 2.0 40.0
} -returnCodes error -result {lowpass_gain: the high-pass gain is zero}

test lowpass-gain-zero-p1 {a p1 of zero is refused} -body {
    dz::block::lowpass_gain 0.3 0.05 2.0 0
} -returnCodes error -result {lowpass_gain: p1 is zero}

# Passive network fit
test network-hand {z1 and p1 of an exact first-order response are found within 1e-6} -body {
    set samples {}
    foreach f {0.1 1.0 2.0 5.0 10.0 20.0 40.0 60.0} {
        set response [dz::cx::div [list 0.1 [expr {0.1 * $f / 2.0}]] [list 1.0 [expr {$f / 22.0}]]]
        lappend samples [list $f {*}$response]
    }
    set network [dz::block::network $samples]
    list [verdict [dict get $network z1] 2.0 1e-6 "GHz, z1"] [verdict [dict get $network p1] 22.0 1e-6 "GHz, p1"]
} -match glob -result {{within: *} {within: *}}

test network-garbled {a sample that is not a number is refused} -body {
    dz::block::network {{2.0 0.1 x} {5.0 0.1 0.2} {10.0 0.1 0.3}}
} -returnCodes error -match glob -result {*not a number}

cleanupTests
