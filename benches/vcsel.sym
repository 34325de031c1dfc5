v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
spice_primitive=true
format="@name @pinlist vcsel wv_ghz=@wv_ghz xi=@xi"
template="name=Xvcsel wv_ghz=8 xi=0.45"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=inp dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=inn dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
L 7 -60 -10 -40 -10 {}
L 7 -60 10 -40 10 {}
L 7 40 0 60 0 {}
T {inp} -35 -14 0 0 0.2 0.2 {}
T {inn} -35 6 0 0 0.2 0.2 {}
T {out} 35 -4 0 1 0.2 0.2 {}
T {vcsel} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 34 0 0 0.2 0.2 {hcenter=true}
