# HBT pair reference cell: its sizes, read by layout.tcl and by checks/hbt_wiring.tcl

# ABBA with two emitters per unit, as the high-pass pair uses
set hbt_pair_params {nx 2 pattern ABBA dummies 1}
