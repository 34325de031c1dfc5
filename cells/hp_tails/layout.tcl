# High-pass tail array

source [file join [file dirname [file normalize [info script]]] .. equalizer params.tcl]

# Draw both tails of the high-pass pair, EP and EN of eq_hp_tail_m units each, about a
# dummy in the middle. The EN units are the mirror image of the EP units, so a linear,
# square or cubic gradient along the row moves both tails alike. The netlist test holds
# the pattern to the counts of params.tcl. Each tail carries up to 2.19 mA and the source bus
# 4.38 mA (checks/branch_currents.txt), so the output tracks take 3 mA and the bus 6 mA.
set array_parameters [list \
    width [expr {[dz::microns $eq_unit_w] / 2.0}] length [dz::microns $eq_unit_l] fingers 2 \
    pattern ABBABAABBAABABBXAABABBAABBABAAB replica 0 dummies 1 \
    output_track 1.5 source_track 3.0 drain_cuts 2 source_cuts 2 \
    g G out {EP EN} vss VSS]
dz::mirror {*}$array_parameters
