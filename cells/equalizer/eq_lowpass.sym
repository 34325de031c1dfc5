v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=INP dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=INN dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=OUTP dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=OUTN dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=G dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=GT dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=P0 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=P1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=P2 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=P3 dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 7 -80 -80 -60 -80 {}
L 7 -80 -60 -60 -60 {}
L 7 60 -80 80 -80 {}
L 7 60 -60 80 -60 {}
L 7 0 -120 0 -100 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
L 7 -80 60 -60 60 {}
L 7 0 100 0 120 {}
T {INP} -55 -86 0 0 0.2 0.2 {}
T {INN} -55 -66 0 0 0.2 0.2 {}
T {OUTP} 55 -86 0 1 0.2 0.2 {}
T {OUTN} 55 -66 0 1 0.2 0.2 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {G} -55 -46 0 0 0.2 0.2 {}
T {GT} -55 -26 0 0 0.2 0.2 {}
T {P0} -55 -6 0 0 0.2 0.2 {}
T {P1} -55 14 0 0 0.2 0.2 {}
T {P2} -55 34 0 0 0.2 0.2 {}
T {P3} -55 54 0 0 0.2 0.2 {}
T {VSS} 0 82 0 0 0.2 0.2 {hcenter=true}
T {@symname} 65 -120 0 0 0.2 0.2 {}
T {@name} 65 105 0 0 0.2 0.2 {}
