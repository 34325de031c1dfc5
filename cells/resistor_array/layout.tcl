# Resistor array reference cell

# Draw A and B as a matched pair, and C with a switch in series with each unit
dz::resistor_array w 1.0 l 4.0 units 2 pattern ABCCBA dummies 1 switched C switch_w 5.0 switch_l 0.13
