v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -100 40 -100 {}
L 4 40 -100 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=G dir=inout}
B 5 57.5 -82.5 62.5 -77.5 {name=E1P dir=inout}
B 5 57.5 -62.5 62.5 -57.5 {name=E1N dir=inout}
B 5 57.5 -42.5 62.5 -37.5 {name=EA dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=EB dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 7 -60 -80 -40 -80 {}
L 7 40 -80 60 -80 {}
L 7 40 -60 60 -60 {}
L 7 40 -40 60 -40 {}
L 7 40 -20 60 -20 {}
L 7 0 60 0 80 {}
T {G} -35 -86 0 0 0.2 0.2 {}
T {E1P} 35 -86 0 1 0.2 0.2 {}
T {E1N} 35 -66 0 1 0.2 0.2 {}
T {EA} 35 -46 0 1 0.2 0.2 {}
T {EB} 35 -26 0 1 0.2 0.2 {}
T {VSS} 0 42 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -120 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {}
