v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=TOP dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=P0 dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=P1 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=P2 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=P3 dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 7 0 -80 0 -60 {}
L 7 -60 -40 -40 -40 {}
L 7 -60 -20 -40 -20 {}
L 7 -60 0 -40 0 {}
L 7 -60 20 -40 20 {}
L 7 0 60 0 80 {}
T {TOP} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {P0} -35 -46 0 0 0.2 0.2 {}
T {P1} -35 -26 0 0 0.2 0.2 {}
T {P2} -35 -6 0 0 0.2 0.2 {}
T {P3} -35 14 0 0 0.2 0.2 {}
T {VSS} 0 42 0 0 0.2 0.2 {hcenter=true}
T {@symname} 45 -80 0 0 0.2 0.2 {}
T {@name} 45 65 0 0 0.2 0.2 {}
