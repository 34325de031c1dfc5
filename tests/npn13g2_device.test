# npn13G2 device script

source [file join [file dirname [file normalize [info script]]] common.tcl]

set script [file join $root devices npn13g2.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] npn13g2_device.[pid]]
file mkdir $scratch

# Run the script in KLayout with the kit on its path and report exit code and output
proc run_device {args} {
    set command [list env KLAYOUT_PATH=$::pdk_root/ihp-sg13g2/libs.tech/klayout klayout -zz]
    foreach {name value} $args {
        lappend command -rd $name=$value
    }
    lappend command -r $::script
    puts "  klayout $args"
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error "cannot run klayout: $output"
        }

        # Drop the note that exec adds to the output of a failed child
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

test device-writes-size {nx 1 writes one cell named after its size} -body {
    set path [file join $scratch nx1.gds]
    list {*}[run_device nx 1 output $path] [file exists $path]
} -match glob -result {0 {*wrote *nx1.gds (cell npn13g2_nx1, 1 emitters)} 1}

test device-nx-below-minimum {nx 0 fails} -body {
    run_device nx 0 output [file join $scratch nx0.gds]
} -result {1 {npn13g2.py: nx is '0', allowed integers are 1 to 10}}

test device-nx-above-maximum {nx 11 fails} -body {
    run_device nx 11 output [file join $scratch nx11.gds]
} -result {1 {npn13g2.py: nx is '11', allowed integers are 1 to 10}}

test device-nx-garbled {nx 'two' fails} -body {
    run_device nx two output [file join $scratch two.gds]
} -result {1 {npn13g2.py: nx is 'two', allowed integers are 1 to 10}}

test device-output-missing {no output path fails} -body {
    run_device nx 2
} -result {1 {npn13g2.py: no output path, give one with -rd output=FILE.gds}}

test device-output-unwritable {an output in a missing folder fails} -body {
    run_device nx 2 output [file join $scratch absent nx2.gds]
} -match glob -result {1 {npn13g2.py: cannot write *absent/nx2.gds*}}

cleanupTests
file delete -force $scratch
