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
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=D dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=G dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=S dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=VSS dir=inout}
L 7 -60 -20 -40 -20 {}
L 7 -60 0 -40 0 {}
L 7 -60 20 -40 20 {}
L 7 40 0 60 0 {}
T {D} -35 -26 0 0 0.2 0.2 {}
T {G} -35 -6 0 0 0.2 0.2 {}
T {S} -35 14 0 0 0.2 0.2 {}
T {VSS} 35 -6 0 1 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
