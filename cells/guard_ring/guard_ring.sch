v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -80 {lab=D}
N 20 30 20 80 {lab=S}
N -20 0 -80 0 {lab=G}
N 20 0 80 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} 20 -80 3 0 {name=p1 lab=D}
C {iopin.sym} -80 0 2 0 {name=p2 lab=G}
C {iopin.sym} 20 80 1 0 {name=p3 lab=S}
C {iopin.sym} 80 0 0 0 {name=p4 lab=VSS}
