# HBT pair reference cell

# Draw ABBA with two emitters per unit, as the high-pass pair uses
dz::hbt_pair nx 2 pattern ABBA dummies 1
