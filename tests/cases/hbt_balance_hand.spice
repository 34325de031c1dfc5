* Hand-worked case for benches/hbt_balance.tcl: the extracted netlist of a pair,
* written here with wire pieces (NET__n), a continuation line, scale suffixes and
* a capacitor between two pieces of one net. tests/hbt_balance.test works out
* the totals by hand.
.subckt hbt_pair C1 B1 E1 C2 B2 E2 VSS
X0 C1__1 B1 E1 VSS npn13g2 nx=2
X1 C2 B2 E2__3 VSS npn13g2 nx=2
Rw0 C1 C1__1 2.5
Rw1 E2 E2__3 1.5
Cw0 C1 VSS 2.0f
Cw1 C1__1 VSS 0.5fF
Cw2 C1 C2 1e-15
Cw3 C2 VSS
+ 2.2f
Cw4 B1 VSS 3.0f
Cw5 B2 VSS 3.3f
Cw6 B1 E1 0.25f
Cw7 B2 E2__3 0.25f
Cw8 E1 VSS 4.0f
Cw9 E2 VSS 3.6f
Cw10 E2 E2__3 0.7f
Cw11 E1 E2 0.2f
.ends hbt_pair
