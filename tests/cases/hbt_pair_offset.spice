* HBT pair with a 5 mV base offset
* Device A is the kit's pair of npn13G2 with 5 mV in series with its base, so
* A needs 5 mV more on B1 than B needs on B2 for the same collector current.
.subckt hbt_pair C1 B1 E1 C2 B2 E2 VSS
Voffset B1 base_a dc 5m
XQA1 C1 base_a E1 VSS npn13G2 Nx=2
XQA2 C1 base_a E1 VSS npn13G2 Nx=2
XQB1 C2 B2 E2 VSS npn13G2 Nx=2
XQB2 C2 B2 E2 VSS npn13G2 Nx=2
.ends
