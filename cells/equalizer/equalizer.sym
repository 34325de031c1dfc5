v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -160 70 -160 {}
L 4 70 -160 70 140 {}
L 4 70 140 -70 140 {}
L 4 -70 140 -70 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -92.5 -142.5 -87.5 -137.5 {name=INP dir=in}
B 5 -92.5 -122.5 -87.5 -117.5 {name=INN dir=in}
B 5 87.5 -142.5 92.5 -137.5 {name=OUTP dir=out}
B 5 87.5 -122.5 92.5 -117.5 {name=OUTN dir=out}
B 5 -92.5 -102.5 -87.5 -97.5 {name=IBIAS dir=in}
B 5 -92.5 -82.5 -87.5 -77.5 {name=ITUNE dir=in}
B 5 -92.5 -62.5 -87.5 -57.5 {name=Z0 dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=Z1 dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=Z2 dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=Z3 dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=Z4 dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=P0 dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=P1 dir=in}
B 5 -92.5 77.5 -87.5 82.5 {name=P2 dir=in}
B 5 -92.5 97.5 -87.5 102.5 {name=P3 dir=in}
L 7 0 -180 0 -160 {}
L 7 0 140 0 160 {}
L 7 -90 -140 -70 -140 {}
L 7 -90 -120 -70 -120 {}
L 7 70 -140 90 -140 {}
L 7 70 -120 90 -120 {}
L 7 -90 -100 -70 -100 {}
L 7 -90 -80 -70 -80 {}
L 7 -90 -60 -70 -60 {}
L 7 -90 -40 -70 -40 {}
L 7 -90 -20 -70 -20 {}
L 7 -90 0 -70 0 {}
L 7 -90 20 -70 20 {}
L 7 -90 40 -70 40 {}
L 7 -90 60 -70 60 {}
L 7 -90 80 -70 80 {}
L 7 -90 100 -70 100 {}
T {VDD} 0 -156 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 122 0 0 0.2 0.2 {hcenter=true}
T {INP} -65 -146 0 0 0.2 0.2 {}
T {INN} -65 -126 0 0 0.2 0.2 {}
T {OUTP} 65 -146 0 1 0.2 0.2 {}
T {OUTN} 65 -126 0 1 0.2 0.2 {}
T {IBIAS} -65 -106 0 0 0.2 0.2 {}
T {ITUNE} -65 -86 0 0 0.2 0.2 {}
T {Z0} -65 -66 0 0 0.2 0.2 {}
T {Z1} -65 -46 0 0 0.2 0.2 {}
T {Z2} -65 -26 0 0 0.2 0.2 {}
T {Z3} -65 -6 0 0 0.2 0.2 {}
T {Z4} -65 14 0 0 0.2 0.2 {}
T {P0} -65 34 0 0 0.2 0.2 {}
T {P1} -65 54 0 0 0.2 0.2 {}
T {P2} -65 74 0 0 0.2 0.2 {}
T {P3} -65 94 0 0 0.2 0.2 {}
T {@symname} 75 -180 0 0 0.2 0.2 {}
T {@name} 75 145 0 0 0.2 0.2 {}
