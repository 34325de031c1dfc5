# Kit devices placed as subcells

# Place a kit generator device with its lower left corner at x y
# and return its bounding box and the positions of its labels
proc dz::place_device {generator x y parameters} {
    set parent [cellname list self]
    set name [magic::gencell_makecell $generator {*}$parameters]

    # Read label positions inside the device cell
    load $name
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set labels {}
    for {set index 1} {$index <= [port last]} {incr index} {
        set label [port $index name]
        findlabel $label
        lassign [box values] lx1 ly1 lx2 ly2
        dict set labels $label [list \
            [expr {$lx1 - $bx1 + $x}] [expr {$ly1 - $by1 + $y}] \
            [expr {$lx2 - $bx1 + $x}] [expr {$ly2 - $by1 + $y}]]
    }

    # Place the device in the parent cell
    load $parent
    box values [dz::um $x] [dz::um $y] [dz::um $x] [dz::um $y]
    getcell $name

    # Drop the selection that getcell leaves, or the next device lands inside this one
    select clear
    set bbox [list $x $y [expr {$x + $bx2 - $bx1}] [expr {$y + $by2 - $by1}]]
    return [dict create cell $name bbox $bbox labels $labels]
}
