# Build one cell in Magic

# Read the cell name and output path from the environment
set cell $env(DZ_CELL)
set output $env(DZ_GDS)
set root $env(DZ_ROOT)
if {[info exists env(DZ_LAYOUT)]} {
    set script $env(DZ_LAYOUT)
} else {
    set script [file join $root cells $cell layout.tcl]
}
lappend auto_path [file join $root lib]

# Draw the cell, and stop with a non-zero exit on any error
if {[catch {
    package require deltazeros
    cellname create $cell
    load $cell
    box values 0 0 0 0
    source $script
    load $cell
    select top cell
    file mkdir [file dirname $output]
    gds write $output
    if {[info exists env(DZ_PLAN)]} {
        dz::write_plan $env(DZ_PLAN) $cell
    }
} message]} {
    puts stderr "build_cell: $cell failed: $message"
    puts stderr $::errorInfo
    exit 1
}
puts "build_cell: wrote $output"
exit 0
