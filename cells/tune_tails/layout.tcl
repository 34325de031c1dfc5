# ITUNE tail array

source [file join [file dirname [file normalize [info script]]] .. equalizer params.tcl]

# Draw the eq_lp2_tune_m units of the ITUNE mirror under the in-phase stage-2 pair.
# ITUNE at 100 uA gives up to 1.68 mA at EA (checks/branch_currents.txt), so the output
# track and the source bus take 3 mA each.
set array_parameters [list \
    width [expr {[dz::microns $eq_tune_w] / 2.0}] length [dz::microns $eq_tune_l] fingers 2 \
    pattern [string repeat A $eq_lp2_tune_m] replica 0 dummies 1 \
    output_track 1.5 source_track 1.5 drain_cuts 2 source_cuts 2 \
    g GT out EA vss VSS]
dz::mirror {*}$array_parameters
