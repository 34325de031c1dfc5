# EXTBlock step of the GDS build

source [file join [file dirname [file normalize [info script]]] common.tcl]

set script [file join $root scripts add_extblock.py]
set cases [file join $root tests cases extblock_cases.py]
set scratch [file join $root build tests extblock]
file delete -force $scratch
file mkdir $scratch

# Run the step and return its exit code and output
proc add_extblock {args} {
    if {[catch {exec $::python $::script {*}$args 2>@1} output options]} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            error "the step did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output "" output
        return [list [lindex $error 2] [string trim $output]]
    }
    return [list 0 [string trim $output]]
}

# Write a case and return its path
proc write_case {kind} {
    set path [file join $::scratch $kind.gds]
    exec $::python $::cases $path $kind
    return $path
}

# List the EXTBlock boxes of a GDS in um
proc extblock_boxes {path} {
    set code {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
region = db.Region(top.begin_shapes_rec(layout.layer(111, 0))).merged()
for polygon in region.each():
    b = polygon.bbox()
    print("%.3f %.3f %.3f %.3f" % (b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu))
}
    split [string trim [exec $::python -c $code $path]] \n
}

test extblock-rppd {an rppd body in a subcell gets EXTBlock grown by 0.18 um} -body {
    set output [file join $scratch rppd_out.gds]
    lassign [add_extblock [write_case rppd] $output] code text
    list $code $text [extblock_boxes $output]
} -match glob -result {0 {add_extblock: 1 rppd bodies in case, wrote *} {{1.820 1.250 3.180 5.610}}}

test extblock-rsil {a PolyRes body without SalBlock gets none} -body {
    set output [file join $scratch rsil_out.gds]
    lassign [add_extblock [write_case rsil] $output] code text
    list $code $text [extblock_boxes $output]
} -match glob -result {0 {add_extblock: 0 rppd bodies in case, wrote *} {}}

test extblock-two-tops {a GDS with two top cells stops with exit 1} -body {
    add_extblock [write_case two_tops] [file join $scratch two_tops_out.gds]
} -match glob -result {1 {add_extblock: * has 2 top cells, one is needed}}

test extblock-missing-input {a missing GDS stops with exit 1} -body {
    add_extblock [file join $scratch none.gds] [file join $scratch none_out.gds]
} -match glob -result {1 {add_extblock: cannot read *}}

test extblock-garbled-input {a file that is no GDS stops with exit 1} -body {
    set path [write_file [file join $scratch garbled.gds] "not a stream file\n"]
    add_extblock $path [file join $scratch garbled_out.gds]
} -match glob -result {1 {add_extblock: cannot read *}}

test extblock-no-output {a call without the output path stops with exit 2} -body {
    add_extblock [file join $scratch rppd.gds]
} -result {2 {add_extblock: usage: add_extblock.py IN.gds OUT.gds}}

cleanupTests
