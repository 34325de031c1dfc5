# Guard ring check

source [file join [file dirname [file normalize [info script]]] common.tcl]

set check [file join $root checks guard_ring.py]

# Give each run its own folder, since runs can overlap on a shared machine
set cases [file join $root build tests rings run[pid]]

# Draw the cases
puts "generating ring cases in $cases"
file delete -force $cases
file mkdir $cases
exec $python [file join $root tests cases ring_cases.py] $cases >@ stdout 2>@ stderr

# Build one real npn13G2 from the kit's PCell
puts "building npn13g2 Nx = 2 from the kit PCell"
set npn_built [expr {![catch {
    exec env KLAYOUT_PATH=[file join $pdk_root ihp-sg13g2 libs.tech klayout] \
        klayout -zz -rd nx=2 -rd output=[file join $cases npn13g2_nx2.gds] \
        -r [file join $root devices npn13g2.py] 2>@1
} npn_output]}]
puts $npn_output

# Run the check on one file and return its exit status and output
proc run_check {args} {
    set command [list $::python $::check {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output {} output
            return [list [lindex $code 2] $output]
        }
        return [list error $output]
    }
    return [list 0 $output]
}

proc check_case {name} {
    run_check [file join $::cases $name.gds]
}

# Intact rings
test ring-one-mos {a ring around one MOS passes and names its net} -body {
    check_case one_mos
} -match glob -result {0 {*pass: ring on net VSS with * contacts encloses 1 device (1 MOS gate)*}}

test ring-two-mos {a ring around two MOS passes} -body {
    check_case two_mos
} -match glob -result {0 {*pass: ring on net VSS*encloses 2 devices (2 MOS gates)*}}

test ring-pass-one-line {a passing check prints exactly one line} -body {
    llength [split [string trim [lindex [check_case one_mos] 1]] \n]
} -result 1

test ring-resistor {a ring around an rppd resistor passes} -body {
    check_case resistor
} -match glob -result {0 {*encloses 1 device (1 resistor)*}}

test ring-resistor-magic {an rppd with GatPoly on its heads only counts as one resistor} -body {
    check_case resistor_magic
} -match glob -result {0 {*encloses 1 device (1 resistor)*}}

test ring-mim-at-edge {a MIM plate on the ring's inner edge is inside} -body {
    check_case mim_at_edge
} -match glob -result {0 {*encloses 1 device (1 MIM capacitor)*}}

test ring-hbt-pair {two HBTs with their own rings inside one ring pass} -body {
    check_case hbt_pair
} -match glob -result {0 {*encloses 2 devices (2 HBTs)*}}

test ring-hbt-shared {HBT rings that abut the outer ring count as one ring} -body {
    check_case hbt_pair_shared
} -match glob -result {0 {*encloses 2 devices (2 HBTs)*}}

test ring-nested-outer-label {nested rings with the label on the outer one pass} -body {
    check_case nested_outer_label
} -match glob -result {0 {*pass: ring on net VSS*}}

test ring-nested-inner-label {nested rings with the label on the inner one pass} -body {
    check_case nested_inner_label
} -match glob -result {0 {*pass: ring on net VSS*}}

test ring-label-just-inside {a label 1 nm inside the ring metal counts} -body {
    check_case label_just_inside
} -match glob -result {0 {*pass:*}}

test ring-contacts-at-edge {contacts flush with the ring's outer edge count} -body {
    check_case contacts_at_edge
} -match glob -result {0 {*pass:*}}

# Rings missing or broken
test ring-removed {a cell without a ring fails} -body {
    check_case no_ring
} -match glob -result {1 {*FAIL: no ring: no closed ring of substrate p+ active*}}

test ring-gap {a ring with a gap fails and places the gap} -body {
    check_case ring_gap
} -match glob -result {1 {*FAIL: ring open: *gap at (0.400, 2.099) um*}}

test ring-gap-one-dbu {a gap of 1 nm still opens the ring} -body {
    check_case ring_gap_one_dbu
} -match glob -result {1 {*FAIL: ring open:*}}

test ring-in-nwell {a p+ ring in NWell is no substrate ring} -body {
    check_case ring_in_nwell
} -match glob -result {1 {*FAIL: no ring: no closed ring of substrate p+ active*}}

test ring-no-label {a ring without a label fails} -body {
    check_case no_label
} -match glob -result {1 {*FAIL: ring without a port label*}}

test ring-label-just-outside {a label 1 nm off the ring metal fails} -body {
    check_case label_just_outside
} -match glob -result {1 {*FAIL: ring without a port label*}}

test ring-label-pin-only {a text on the pin layer alone is no label} -body {
    check_case label_pin_only
} -match glob -result {1 {*FAIL: ring without a port label*are on 8/2*}}

test ring-label-in-subcell {a label in a subcell is no port of the cell} -body {
    check_case label_in_subcell
} -match glob -result {1 {*FAIL: ring without a port label*sit only in subcells*}}

test ring-no-contacts {a ring without contacts fails} -body {
    check_case no_contacts
} -match glob -result {1 {*FAIL: ring without contacts*}}

test ring-contacts-off {contacts crossing the ring's outer edge by 1 nm are not on it} -body {
    check_case contacts_off_ring
} -match glob -result {1 {*FAIL: ring without contacts*}}

test ring-no-metal {a ring without Metal1 fails} -body {
    check_case no_metal
} -match glob -result {1 {*FAIL: ring without Metal1*}}

# Devices outside the ring
test ring-device-outside {a device outside the ring is named with its position} -body {
    check_case device_outside
} -match glob -result {1 {*encloses 1 of 2*FAIL: device 2 (MOS gate) at (3.400, 0.500) um is outside the ring*}}

test ring-mos-past-edge {a gate 5 nm over the inner edge is outside} -body {
    check_case mos_past_edge
} -match glob -result {1 {*FAIL: device 1 (MOS gate) at * um is outside the ring*}}

test ring-mim-past-edge {a MIM plate 1 nm over the inner edge is outside} -body {
    check_case mim_past_edge
} -match glob -result {1 {*FAIL: device 1 (MIM capacitor) at (1.000, 1.000) um is outside the ring*}}

test ring-hbt-own-rings {the HBTs' own rings are not taken for the cell's ring} -body {
    check_case hbt_pair_no_ring
} -match glob -result {1 {*encloses 1 of 2*FAIL: device 2 (HBT) at (8.000, 0.225) um is outside the ring*}}

test ring-hbt-one-own-ring {one HBT inside only its uncontacted own ring fails} -body {
    check_case hbt_one_no_ring
} -match glob -result {1 {*FAIL: ring without contacts*}}

test ring-hbt-open-outer {an open outer ring is reported ahead of the HBT's own ring} -body {
    check_case hbt_one_gap
} -match glob -result {1 {*FAIL: ring open: *gap at (0.000, 5.099) um*}}

test ring-pcell-npn {a bare kit npn13G2 fails on its uncontacted ring} -body {
    if {!$npn_built} {
        error "npn13g2 PCell build failed: $npn_output"
    }
    check_case npn13g2_nx2
} -match glob -result {1 {*FAIL: ring without contacts*}}

test ring-left-holds-more {the ring holding more devices is reported, left one} -body {
    check_case rings_left_holds_more
} -match glob -result {1 {*bounding box (-1.100, -1.100; 3.400, 2.100) um encloses 2 of 3*device 3 (MOS gate)*outside*}}

test ring-right-holds-more {the ring holding more devices is reported, right one} -body {
    check_case rings_right_holds_more
} -match glob -result {1 {*bounding box (2.400, -1.100; 6.900, 2.100) um encloses 2 of 3*device 1 (MOS gate)*outside*}}

# Unusable input
test ring-empty-cell {a top cell without shapes fails} -body {
    check_case empty
} -match glob -result {1 {*FAIL: top cell empty has no shapes*}}

test ring-no-devices {a ring without devices fails} -body {
    check_case ring_only
} -match glob -result {1 {*FAIL: no devices in cell ring_only*}}

test ring-two-tops {a file with two top cells stops} -body {
    check_case two_tops
} -match glob -result {2 {*ERROR: expected exactly one top cell, found 2 (spare, two_tops)*}}

test ring-missing-file {a missing GDS stops} -body {
    check_case does_not_exist
} -match glob -result {2 {*does_not_exist.gds: ERROR: no such file*}}

test ring-garbled {random bytes in a .gds file stop} -body {
    check_case garbled
} -match glob -result {2 {*ERROR: not a GDS file*}}

test ring-truncated {a GDS cut in half stops} -body {
    check_case truncated
} -match glob -result {2 {*ERROR: cannot read as GDS: *}}

test ring-zero-bytes {an empty file stops} -body {
    check_case zero_bytes
} -match glob -result {2 {*ERROR: the file is empty*}}

test ring-no-argument {a call without a file stops with the usage} -body {
    run_check
} -match glob -result {2 {usage: guard_ring.py CELL.gds}}

test ring-two-arguments {a call with two files stops with the usage} -body {
    run_check a.gds b.gds
} -match glob -result {2 {usage: guard_ring.py CELL.gds}}

# Keep the cases only when something failed
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $cases
}

cleanupTests
