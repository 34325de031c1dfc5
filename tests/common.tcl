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
