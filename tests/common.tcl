# Shared test set-up

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib] [file join $root model] [file join $root benches]

# Find the kit and the Python that has the klayout module
set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
}
set python /opt/eda/bin/python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

# Tell whether a value lies within a relative tolerance of its reference
proc within {value reference tolerance} {
    foreach {name number} [list value $value reference $reference tolerance $tolerance] {
        if {![string is double -strict $number]} {
            error "$name is '$number', which is not a number"
        }
    }
    if {$reference == 0} {
        error "the reference is zero"
    }
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# Say whether a figure lies within its tolerance of a reference, with both numbers
proc verdict {value reference tolerance text} {
    set word [expr {[within $value $reference $tolerance] ? "within" : "outside"}]
    set line [format "%s: %.4g against %.4g %s" $word $value $reference $text]
    puts $line
    return $line
}

# Read the one value printed as "name = number"
proc read_figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(.*?)\s*$} $line -> key value] && $key eq $name} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no '$name = ' line in the output"
    }
    if {[llength $values] > 1} {
        error "$name is printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name is '$value', which is not a number"
    }
    return [expr {double($value)}]
}

# Write a small file for the input cases
proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Run a deck in batch on one thread, in its own folder, and return what ngspice printed.
# ngspice ignores OMP_NUM_THREADS, so one thread is asked for in .spiceinit.
proc run_ngspice {deck folder} {
    file mkdir $folder
    if {![file exists [file join $folder .spiceinit]]} {
        write_file [file join $folder .spiceinit] "set num_threads=1\n"
    }
    set deck_file [file join $folder run.spice]
    set handle [open $deck_file w]
    puts $handle $deck
    close $handle
    set here [pwd]
    cd $folder
    set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck_file 2>@1} output]
    cd $here
    set handle [open [file join $folder run.log] w]
    puts $handle $output
    close $handle
    if {$failed} {
        error "ngspice failed on $deck_file: [lindex [split $output \n] end]"
    }
    set errors [lsearch -all -inline -regexp [split $output \n] {(?i)^\s*error|aborted|undefined parameter}]
    if {[llength $errors]} {
        error "ngspice reported an error on $deck_file: [lindex $errors 0]"
    }
    return $output
}

# Put lines under a bench's title line and include a cell's netlist, for a run outside signoff
proc bench_deck {bench_file netlist_file cell header} {
    foreach file [list $bench_file $netlist_file] {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }
    set handle [open $netlist_file]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt\\s+$cell\\s" $text]} {
        error "$netlist_file has no .subckt $cell"
    }
    set handle [open $bench_file]
    set lines [split [read $handle] \n]
    close $handle
    if {[string trim [lindex $lines 0]] eq "" || [string index [lindex $lines 0] 0] eq "."} {
        error "$bench_file does not begin with a title line"
    }
    join [list [lindex $lines 0] {*}$header ".include $netlist_file" {*}[lrange $lines 1 end]] \n
}

# Build one file of build/ with make, or say why it cannot be built
proc build_target {target} {
    if {[catch {exec make -C $::root -s $target 2>@1} output]} {
        error "cannot build $target: [string trim $output]"
    }
}

# Build a cell's schematic netlist
proc build_netlist {cell} {
    build_target build/netlist/$cell.spice
}

# Load the kit's compiled device models in a run folder, as the kit's own .spiceinit does
proc write_spiceinit {folder models} {
    set osdi [file join $::pdk_root ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1" {*}[lmap model $models {format "osdi '%s'" [file join $osdi $model.osdi]}]]
    file mkdir $folder
    write_file [file join $folder .spiceinit] "[join $lines \n]\n"
}
