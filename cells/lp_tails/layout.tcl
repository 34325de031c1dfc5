# Low-pass tail array on IBIAS

source [file join [file dirname [file normalize [info script]]] .. equalizer params.tcl]

# Draw the tails of the IBIAS line in the low-pass path: stage 1's E1P and E1N of
# eq_lp1_tail_m units each, and one unit under each stage-2 pair (EA and EB). A single
# unit cannot be centred beside the other single, so EA and EB sit as mirror images on
# either side of the middle dummy, and E1N is the mirror image of E1P. The stage-1
# tails carry up to 0.74 mA each and the source bus 1.79 mA (checks/branch_currents.txt),
# so the output tracks take 1.6 mA and the bus 3 mA.
set array_parameters [list \
    width [expr {[dz::microns $eq_unit_w] / 2.0}] length [dz::microns $eq_unit_l] fingers 2 \
    pattern ABABBCXDAABAB replica 0 dummies 1 \
    output_track 0.8 source_track 1.5 drain_cuts 2 source_cuts 2 \
    g G out {E1P E1N EA EB} vss VSS]
dz::mirror {*}$array_parameters
