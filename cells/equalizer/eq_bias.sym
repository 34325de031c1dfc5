v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IBIAS dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=ITUNE dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VB dir=out}
L 7 0 -60 0 -40 {}
L 7 0 40 0 60 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 7 60 -20 80 -20 {}
T {VDD} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 22 0 0 0.2 0.2 {hcenter=true}
T {IBIAS} -55 -26 0 0 0.2 0.2 {}
T {ITUNE} -55 -6 0 0 0.2 0.2 {}
T {VB} 55 -26 0 1 0.2 0.2 {}
T {@symname} 65 -60 0 0 0.2 0.2 {}
T {@name} 65 45 0 0 0.2 0.2 {}
