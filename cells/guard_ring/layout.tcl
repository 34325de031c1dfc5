# Guard ring reference cell

# Take the sizes that the parameter sweep sets, or the reference ones
foreach {name value} {device_w 1.0 margin 0.5 ring_width 0.6} {
    if {![info exists $name]} {
        set $name $value
    }
}

# Place one nmos with a single gate contact and no via stubs
set device [dz::place_device sg13g2::sg13_lv_nmos 0 0 [list w $device_w l 0.13 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0]]
lassign [dict get $device bbox] x1 y1 x2 y2

# Label source and drain on their metal. Below w 0.4 um the generator's pads
# are under the Metal1 area rule (0.09 um2), so each is grown downward to 0.36 um.
foreach name {D S} {
    lassign [dict get $device labels $name] lx1 ly1 lx2 ly2
    dz::paint_box metal1 [expr {$lx1 - 0.13}] [expr {$ly1 - 0.255}] [expr {$lx1 + 0.13}] [expr {$ly1 + 0.105}]
    dz::label_port $name metal1 [expr {$lx1 - 0.05}] [expr {$ly1 - 0.05}] [expr {$lx2 + 0.05}] [expr {$ly2 + 0.05}]
}

# Extend the gate contact metal upward, since alone it is under the Metal1 area rule
lassign [dict get $device labels G] gx1 gy1 gx2 gy2
dz::paint_box metal1 [expr {$gx1 - 0.1}] [expr {$gy1 - 0.1}] [expr {$gx2 + 0.1}] [expr {$y2 + 0.3}]
dz::label_port G metal1 [expr {$gx1 - 0.1}] [expr {$y2 + 0.1}] [expr {$gx2 + 0.1}] [expr {$y2 + 0.3}]

# Close a ring around it, clear of the gate metal above
dz::guard_ring [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin + 0.3}] width $ring_width net VSS
