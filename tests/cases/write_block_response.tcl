# Stored block response for the fit tests

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root model] [file join $root benches]
package require deltazeros::session

set code 16
set itune 60
set output [file join $root tests cases block_response.tcl]
set runs [file join $root build tests block_response]

# Build the netlist and the tuning bench
puts "building the equalizer netlist and the tuning bench"
exec make -C $root -s build/netlist/equalizer.spice build/benches/tuning.spice 2>@1

# Trim at tt, then run one setting
set header [dz::session::corner_header [file join $runs tt.header.spice] \
    {mos tt res typ cap typ hbt typ temp 27} 1.5]
set deck [dz::session::deck [file join $root build benches tuning.spice] $header \
    [file join $root build netlist equalizer.spice]]
set dz::session::vdd 1.5
puts "running the block at tt, Z code $code, ITUNE $itune uA"
dz::session::start $deck $runs
set trim [dz::session::trim]
puts [dz::session::describe_trim $trim]
dz::session::set_code z 5 $code
dz::session::set_itune $itune
dz::session::ac [list response.dat {v(outp)-v(outn)}]
set samples [dz::session::samples response.dat]
dz::session::stop

# Write the samples as a Tcl list
set commit unknown
catch {set commit [exec git -C $root rev-parse --short HEAD]}
set handle [open $output w]
puts $handle "# Block response at tt, Z code $code, ITUNE $itune uA, P code [dict get $trim code]"
puts $handle "# Written by tests/cases/write_block_response.tcl at commit $commit; do not edit"
puts $handle "set block_response {"
foreach sample $samples {
    puts $handle "    {[join [lmap value $sample {format %.10e $value}] { }]}"
}
puts $handle "}"
close $handle
puts "wrote [llength $samples] samples to $output"
