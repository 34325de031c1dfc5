# HBT pair reference cell: its sizes, read by layout.tcl and by checks/hbt_wiring.tcl

# ABBA with two emitters per unit, as the high-pass pair uses
set hbt_pair_params {nx 2 pattern ABBA dummies 1}

# Collector and emitter buses for about 1.8 mA a device at 85 °C, with a third in
# hand on Metal2 and Metal4. The base carries only the base current. The emitter
# strap covers the emitter plate.
lappend hbt_pair_params c_track 1.2 b_track 0.6 e_track 1.2 e_strap 3.7
