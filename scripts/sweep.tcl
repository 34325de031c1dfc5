# Parameter sweep of the primitives

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
set folder [file join $root build sweep]
set config_name sweep
set primitives {guard_ring hbt_pair resistor_array mim_bank mirror}

proc usage {message} {
    puts stderr "sweep: $message"
    puts stderr "usage: tclsh scripts/sweep.tcl SEED COUNT ?PRIMITIVE ...?"
    exit 2
}

# Stand in for Magic, since only the parameter procedures run here
proc load_library {} {
    foreach command {paint erase label port getcell gds cellname load select findlabel property box} {
        proc ::$command {args} {return ""}
    }
    package require deltazeros
}

# Draw the guard ring's reference cell at random sizes, since LVS needs a device in the ring
proc guard_ring_set {} {
    global root
    set options [dict create \
        device_w [dz::random_step 0.3 5.0] \
        margin [dz::random_step 0.3 2.3] \
        ring_width [dz::random_step 0.36 5.0]]
    set script ""
    dict for {name value} $options {
        append script [list set $name $value] \n
    }
    append script [list source [file join $root cells guard_ring layout.tcl]] \n
    set netlist "XM1 D G S VSS sg13_lv_nmos w=[dict get $options device_w]u l=0.13u ng=1 m=1"
    return [list $options $script [list D G S VSS] $netlist]
}

# Scramble a set's seed before srand. Tcl's generator is linear in its seed,
# so sets with neighbouring seeds would otherwise step evenly through each range.
proc mixed_seed {seed} {
    set value [expr {($seed * 0x9E3779B97F4A7C15 + 0x632BE59BD9B4E019) & 0xFFFFFFFFFFFFFFFF}]
    set value [expr {(($value ^ ($value >> 30)) * 0xBF58476D1CE4E5B9) & 0xFFFFFFFFFFFFFFFF}]
    set value [expr {(($value ^ ($value >> 27)) * 0x94D049BB133111EB) & 0xFFFFFFFFFFFFFFFF}]
    set value [expr {$value ^ ($value >> 31)}]
    return [expr {$value % 2147483646 + 1}]
}

# Draw one parameter set and write its layout script and netlist
proc write_set {primitive seed} {
    global folder
    expr {srand([mixed_seed $seed])}
    set cell ${primitive}_s$seed
    if {$primitive eq "guard_ring"} {
        lassign [guard_ring_set] options script ports body
        set netlist ".subckt $cell [join $ports]\n$body\n.ends\n"
    } else {
        set options [dz::${primitive}_random]
        set script "dz::$primitive [list {*}$options]\n"
        set netlist [dz::${primitive}_netlist $cell $options]
    }
    write_text [file join $folder cells $cell.tcl] $script
    write_text [file join $folder netlist $cell.spice] $netlist
    return [list $cell $options]
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Build one cell's GDS with the library, then add EXTBlock as the Makefile does
proc build_cell {cell} {
    global root folder
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech]
    set raw [file join $folder gds $cell.magic.gds]
    set gds [file join $folder gds $cell.gds]
    set ::env(DZ_CELL) $cell
    set ::env(DZ_GDS) $raw
    set ::env(DZ_ROOT) $root
    set ::env(DZ_LAYOUT) [file join $folder cells $cell.tcl]
    set log [file join $folder logs $cell.log]
    file mkdir [file dirname $log]
    if {[catch {exec magic -dnull -noconsole -rcfile [file join $kit magic ihp-sg13g2.magicrc] \
            [file join $root lib build_cell.tcl] < /dev/null > $log 2>@1} message]} {
        return "the build failed (see $log)"
    }
    if {[catch {exec $::env(PYTHON_EXE) [file join $root scripts add_extblock.py] $raw $gds >> $log 2>@1}]} {
        return "the EXTBlock step failed (see $log)"
    }
    return ""
}

# Make the npn13G2 device cell that a pair of this size reads
proc build_devices {primitive options} {
    global root
    if {$primitive ne "hbt_pair"} {
        return ""
    }
    set target build/devices/npn13g2_nx[dict get $options nx].gds
    if {[catch {exec make -C $root -s $target 2>@1} output]} {
        return "the device cell $target failed: [string trim $output]"
    }
    return ""
}

# Write the sign-off configuration for the built cells
proc write_config {cells} {
    global folder root
    set quoted [join [lmap cell $cells {format {"%s"} $cell}] ", "]
    set relative [string range $folder [string length $root]+1 end]
    write_text [file join $folder sweep.toml] [join [list \
        "# Written by scripts/sweep.tcl" \
        {kind = "analog"} {kit = "ihp-sg13g2"} "" \
        {[[corner]]} {name = "tt"} {process = "tt"} {vdd = 1.5} {temp = 27} "" \
        {[[corner]]} {name = "slow"} {process = "ss"} {vdd = 1.5} {temp = 85} "" \
        {[[corner]]} {name = "fast"} {process = "ff"} {vdd = 1.5} {temp = -40} "" \
        {[library]} "cells = \[$quoted\]" \
        "layout = \"$relative/gds/{cell}.gds\"" \
        "schematic = \"$relative/netlist/{cell}.spice\"" ""] \n]
}

# Read each cell's drc and lvs items from the report, and fail on anything missing
proc read_results {report cells} {
    if {![file readable $report]} {
        error "no report at $report"
    }
    set handle [open $report]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} data]} {
        error "the report $report cannot be read: $data"
    }
    set results [dict create]
    foreach check {drc lvs} {
        if {![dict exists $data checks $check items]} {
            error "the report has no $check items"
        }
        foreach item [dict get $data checks $check items] {
            if {![dict exists $item name] || ![dict exists $item status]} {
                error "a $check item of the report has no name or status"
            }
            set text [expr {[dict exists $item text] ? [dict get $item text] : ""}]
            set status [dict get $item status]

            # A failed rule comes as its own item, CELL/RULE, and fails the cell
            set name [dict get $item name]
            set cell [lindex [split $name /] 0]
            if {$cell ne $name} {
                set text "[string range $name [string length $cell]+1 end]: $text"
            }
            if {[dict exists $results $cell $check]} {
                lassign [dict get $results $cell $check] known_status known_text
                if {$status eq "pass"} {
                    set status $known_status
                    set text $known_text
                } elseif {$known_status ne "pass"} {
                    set text "$known_text; $text"
                }
            }
            dict set results $cell $check [list $status $text]
        }
    }
    foreach cell $cells {
        foreach check {drc lvs} {
            if {![dict exists $results $cell $check]} {
                error "the report has no $check result for $cell"
            }
        }
    }
    return $results
}

proc main {arguments} {
    global folder root primitives config_name
    if {[llength $arguments] < 2} {
        usage "SEED and COUNT are needed"
    }
    lassign $arguments seed count
    if {![string is integer -strict $seed] || $seed < 0} {
        usage "SEED is '$seed', it must be a whole number of 0 or more"
    }
    if {![string is integer -strict $count] || $count < 1 || $count > 100} {
        usage "COUNT is '$count', it must be a whole number from 1 to 100"
    }
    set chosen [lrange $arguments 2 end]
    if {$chosen eq ""} {
        set chosen $primitives
    }
    foreach primitive $chosen {
        if {$primitive ni $primitives} {
            usage "'$primitive' is no primitive, the primitives are [join $primitives {, }]"
        }
    }
    foreach name {PDK_ROOT PYTHON_EXE} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            usage "$name is not set"
        }
    }

    load_library
    file delete -force $folder
    file mkdir $folder

    # Draw every set and build it
    set cells {}
    set broken {}
    set descriptions [dict create]
    foreach primitive $chosen {
        for {set index 0} {$index < $count} {incr index} {
            lassign [write_set $primitive [expr {$seed + $index}]] cell options
            dict set descriptions $cell $options
            puts "sweep: building $cell ($options)"
            set problem [build_devices $primitive $options]
            if {$problem eq ""} {
                set problem [build_cell $cell]
            }
            if {$problem ne ""} {
                dict set broken $cell $problem
            } else {
                lappend cells $cell
            }
        }
    }

    # Judge the built cells
    set results [dict create]
    if {[llength $cells]} {
        write_config $cells
        puts "sweep: signoff run --only drc,lvs on [llength $cells] cells"
        set relative [string range $folder [string length $root]+1 end]
        file delete [file join $root build signoff $config_name report.json]
        catch {exec signoff run $relative/sweep.toml --only drc,lvs >@stdout 2>@stderr}
        if {[catch {read_results [file join $root build signoff $config_name report.json] $cells} results]} {
            puts stderr "sweep: $results"
            exit 2
        }
    }

    # Print each failing set with its seed
    set total [dict size $descriptions]
    set failures 0
    dict for {cell options} $descriptions {
        regexp {^(.*)_s(\d+)$} $cell -> primitive set_seed
        set reasons {}
        if {[dict exists $broken $cell]} {
            lappend reasons "build: [dict get $broken $cell]"
        } else {
            foreach check {drc lvs} {
                lassign [dict get $results $cell $check] status text
                if {$status ne "pass"} {
                    lappend reasons "$check $status: $text"
                }
            }
        }
        if {[llength $reasons]} {
            incr failures
            puts "sweep: FAIL $primitive seed $set_seed ($options)"
            foreach reason $reasons {
                puts "    $reason"
            }
            puts "    again: make sweep SEED=$set_seed COUNT=1 PRIMITIVES=$primitive"
        }
    }
    puts "sweep: [expr {$total - $failures}] of $total sets passed drc and lvs (seed $seed, count $count)"
}

# Run only when called as a script, so that tests can source the procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    main $argv
}
