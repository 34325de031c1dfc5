# HBT pair reference cell: its sizes, read by layout.tcl and by checks/hbt_wiring.tcl

# ABBA with two emitters per unit, as the high-pass pair uses
set hbt_pair_params {nx 2 pattern ABBA dummies 1}

# Collector and emitter buses for 2.19 mA a device (fast_hot, checks/branch_currents.txt),
# with a fifth in hand on Metal2 and Metal4. The base carries only the base current.
# The emitter strap covers the emitter plate.
lappend hbt_pair_params c_track 1.4 b_track 0.6 e_track 1.4 e_strap 3.7
