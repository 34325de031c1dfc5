v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=GT dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=EA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 7 -60 -20 -40 -20 {}
L 7 40 -20 60 -20 {}
L 7 0 60 0 80 {}
T {GT} -35 -26 0 0 0.2 0.2 {}
T {EA} 35 -26 0 1 0.2 0.2 {}
T {VSS} 0 42 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -60 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {}
