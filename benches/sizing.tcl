# Sizing figures of the equalizer

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root model] $here
package require deltazeros::session
package require deltazeros::block

set netlist [file join $root build netlist equalizer.spice]
set runs [file join $root build sizing]
source [file join $root cells equalizer params.tcl]

# Corners of the study, as the specification names them
set corners {
    tt   {mos tt res typ cap typ hbt typ temp 27}
    slow {mos ss res wcs cap wcs hbt wcs temp 85}
    slow_cold {mos ss res wcs cap wcs hbt wcs temp -40}
}

proc stop {message} {
    dz::session::stop
    puts stderr "sizing: $message"
    exit 1
}

proc header {name corner vdd} {
    global runs
    dz::session::corner_header [file join $runs $name.header.spice] $corner $vdd
}

# Convert a size such as 2u to metres
proc metres {value} {
    if {[regexp {^([-+0-9.eE]+)u$} $value -> number]} {
        return [expr {$number * 1e-6}]
    }
    expr {double($value)}
}

# Read the value of one vector that ngspice printed
proc printed {output name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value]} {
        error "ngspice printed no $name"
    }
    return $value
}

# High-pass device and tail at the planned current: gm, base and drain capacitance
proc device_figures {name header} {
    global eq_hp_nx eq_unit_w eq_unit_l eq_hp_tail_m
    set deck [join [list \
        "High-pass device and tail" \
        ".include $header" \
        "Vcc c 0 0.95" \
        "Vsense c cs 0" \
        "XQ1 cs b e 0 npn13G2 Nx=$eq_hp_nx" \
        "XQ2 cs b e 0 npn13G2 Nx=$eq_hp_nx" \
        "Ie e 0 1.5m" \
        "Vb b 0 dc 0.84 ac 1" \
        "Vd d 0 dc 0.4 ac 1" \
        "XMT d g 0 0 sg13_lv_nmos w=$eq_unit_w l=$eq_unit_l ng=2 m=$eq_hp_tail_m" \
        "Vg g 0 0.6" \
        "Ce e 0 1" \
        ".end"] \n]
    dz::session::start $deck [file join $::runs $name.device]
    dz::session::command "ac lin 1 1g 1g"
    dz::session::command "let gm_s = real(i(vsense))"
    dz::session::command "let base_b = imag(i(vb))"
    dz::session::command "let drain_b = imag(i(vd))"
    set output [dz::session::command "print gm_s base_b drain_b"]
    dz::session::stop
    set omega [expr {2 * acos(-1) * 1e9}]
    dict create \
        gm_ms [expr {1e3 * [printed $output gm_s]}] \
        cin_ff [expr {-1e15 * [printed $output base_b] / $omega}] \
        ctail_ff [expr {-1e15 * [printed $output drain_b] / $omega}]
}

# Hand values from the model card: gm_eff = 1/(VT/IC + RE), and the base
# capacitance as tf gm plus the emitter and collector junctions at zero bias
proc hand_figures {corner} {
    global eq_hp_nx eq_unit_w eq_hp_tail_m
    dict with corner {}
    set scale [dict get {typ {re 1.0 tf 1.0 cje 1.0} wcs {re 1.27 tf 1.11 cje 1.17}} $hbt]
    set kelvin [expr {$temp + 273.15}]
    set vt [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
    set units 2
    set re [expr {7.13 * (4.0 / $eq_hp_nx) * [dict get $scale re] * ($kelvin / 300.15) ** -0.42 / $units}]
    set gm [expr {1.0 / ($vt / 1.5e-3 + $re)}]
    set tf [expr {2.08e-13 * [dict get $scale tf] * (($temp + 273) / 300.0) ** 0.7}]
    set cje [expr {$units * 8.418e-15 * ($eq_hp_nx * 0.25) ** 0.975 * [dict get $scale cje]}]
    set cjc [expr {$units * (1.53e-15 + 2.36e-15) * $eq_hp_nx * 0.25}]
    set width [expr {[metres $eq_unit_w] * 1e6 * $eq_hp_tail_m}]
    dict create gm_ms [expr {1e3 * $gm}] \
        cin_ff [expr {1e15 * ($tf * 1.5e-3 / $vt + $cje + $cjc)}] \
        ctail_ff [expr {58.0 * $width / 80.0}] \
        re_ohm $re width_um $width
}

# Poles of the block: p1 and the trimmed stage-1 pole from the probes, z2 and p2
# of the high-pass transconductor, p3 of the summing node
proc block_figures {name header} {
    global runs netlist
    set bench [file join $::root build benches tuning.spice]
    set deck [dz::session::deck $bench $header $netlist [list $dz::block::impedance_source]]
    dz::session::start $deck [file join $runs $name.block]
    set result [dict create]

    set trim [dz::session::trim]
    dict set result p1_ghz [dict get $trim target]
    dict set result lp_pole_ghz [dict get $trim pole]
    dict set result p_code [dict get $trim code]

    # Measure the summing node, then the transconductor
    set summing [dz::block::summing_node]
    dict set result p3_ghz [dict get $summing p3]
    dict set result rl_ohm [dict get $summing rl]

    foreach code {0 16 31} {
        set stage [dz::block::transconductor $code [dict get $summing impedance]]
        dict set result z2_$code [dict get $stage z2]
        dict set result p2_$code [dict get $stage p2]
        dict set result gm_dc_$code [dict get $stage gm_dc]
    }
    dz::session::stop
    return $result
}

# Operating point at the highest-current setting
proc supply_figures {name header} {
    global runs netlist
    set bench [file join $::root build benches supply.spice]
    set deck [dz::session::deck $bench $header $netlist]
    dz::session::start $deck [file join $runs $name.supply]
    set result [dict create]
    foreach {figure expression} {
        idd_ma {-1000*i(vdd)}
        out_v {v(outp)}
        hp_emitter_v {v(xdut.xhp.ep)}
        hp_base_v {v(xdut.xhp.bp)}
        lp1_emitter_v {v(xdut.xlp.e1p)}
        lp1_collector_v {v(xdut.xlp.s1p)}
        lp2_emitter_a_v {v(xdut.xlp.ea)}
        lp2_emitter_b_v {v(xdut.xlp.eb)}
        vb_v {v(xdut.vb)}
        reference_drain_v {v(xdut.xbias.dref)}
        hp_tail_margin_v {v(xdut.xhp.ep)-@n.xdut.xhp.xmtp.nsg13_lv_nmos[vdss]}
        lp1_tail_margin_v {v(xdut.xlp.e1p)-@n.xdut.xlp.xm1p.nsg13_lv_nmos[vdss]}
        lp2_tail_margin_v {v(xdut.xlp.ea)-@n.xdut.xlp.xma.nsg13_lv_nmos[vdss]}
    } {
        dz::session::command "let dz_value = $expression"
        dict set result $figure [printed [dz::session::command "print dz_value"] dz_value]
    }
    dz::session::stop
    return $result
}

# Run every part at each corner and print the table rows
set commit unknown
catch {set commit [exec git -C $root rev-parse --short HEAD]}
puts "sizing figures from $netlist at commit $commit"
if {[catch {
    foreach {name corner} $corners {
        puts "== $name"
        set vdd_values [expr {$name eq "slow" ? {1.5 1.35} : {1.5}}]
        set header [header $name $corner 1.5]
        set hand [hand_figures $corner]
        set device [device_figures $name $header]
        foreach figure {gm_ms cin_ff ctail_ff} {
            puts [format "%-6s %-10s simulated %8.3f  hand %8.3f" $name $figure [dict get $device $figure] [dict get $hand $figure]]
        }
        puts [format "%-6s RE %.2f ohm, tail width %.1f um" $name [dict get $hand re_ohm] [dict get $hand width_um]]
        dict for {figure value} [block_figures $name $header] {
            puts [format "%-6s %-14s %s" $name $figure $value]
        }
        foreach vdd $vdd_values {
            set header [header ${name}_$vdd $corner $vdd]
            dict for {figure value} [supply_figures ${name}_$vdd $header] {
                puts [format "%-6s %4.2f V %-18s %s" $name $vdd $figure $value]
            }
        }
    }
} message]} {
    stop $message
}
exit 0
