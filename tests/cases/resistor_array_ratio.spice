* Resistor array with A 1% above B
.subckt resistor_array A1 A2 B1 B2 C1 C2 GC VSS
RA A1 A2 1010
RB B1 B2 1000
RC C1 C2 1200
.ends
