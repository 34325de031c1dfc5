v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=1e-6
l=4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 3 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 30 1 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2
w=1e-6
l=4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -30 3 0 {name=l3 sig_type=std_logic lab=A1}
C {lab_pin.sym} 200 30 1 0 {name=l4 sig_type=std_logic lab=A2}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3
w=1e-6
l=4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 3 0 {name=l5 sig_type=std_logic lab=B1}
C {lab_pin.sym} 400 30 1 0 {name=l6 sig_type=std_logic lab=B2}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R4
w=1e-6
l=4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 3 0 {name=l7 sig_type=std_logic lab=C1}
C {lab_pin.sym} 600 30 1 0 {name=l8 sig_type=std_logic lab=sw4}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 130 0 0 {name=M4
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 100 3 0 {name=l9 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 560 130 0 0 {name=l10 sig_type=std_logic lab=GC}
C {lab_pin.sym} 600 160 1 0 {name=l11 sig_type=std_logic lab=C2}
C {lab_pin.sym} 600 130 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R5
w=1e-6
l=4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -30 3 0 {name=l13 sig_type=std_logic lab=C1}
C {lab_pin.sym} 800 30 1 0 {name=l14 sig_type=std_logic lab=sw5}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 130 0 0 {name=M5
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 100 3 0 {name=l15 sig_type=std_logic lab=sw5}
C {lab_pin.sym} 760 130 0 0 {name=l16 sig_type=std_logic lab=GC}
C {lab_pin.sym} 800 160 1 0 {name=l17 sig_type=std_logic lab=C2}
C {lab_pin.sym} 800 130 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R6
w=1e-6
l=4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -30 3 0 {name=l19 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1000 30 1 0 {name=l20 sig_type=std_logic lab=B2}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R7
w=1e-6
l=4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -30 3 0 {name=l21 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1200 30 1 0 {name=l22 sig_type=std_logic lab=A2}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R8
w=1e-6
l=4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -30 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 30 1 0 {name=l24 sig_type=std_logic lab=VSS}
N 0 -240 0 -200 {lab=A1}
C {iopin.sym} 0 -240 3 0 {name=p1 lab=A1}
C {lab_pin.sym} 0 -200 3 0 {name=l25 sig_type=std_logic lab=A1}
N 120 -240 120 -200 {lab=A2}
C {iopin.sym} 120 -240 3 0 {name=p2 lab=A2}
C {lab_pin.sym} 120 -200 3 0 {name=l26 sig_type=std_logic lab=A2}
N 240 -240 240 -200 {lab=B1}
C {iopin.sym} 240 -240 3 0 {name=p3 lab=B1}
C {lab_pin.sym} 240 -200 3 0 {name=l27 sig_type=std_logic lab=B1}
N 360 -240 360 -200 {lab=B2}
C {iopin.sym} 360 -240 3 0 {name=p4 lab=B2}
C {lab_pin.sym} 360 -200 3 0 {name=l28 sig_type=std_logic lab=B2}
N 480 -240 480 -200 {lab=C1}
C {iopin.sym} 480 -240 3 0 {name=p5 lab=C1}
C {lab_pin.sym} 480 -200 3 0 {name=l29 sig_type=std_logic lab=C1}
N 600 -240 600 -200 {lab=C2}
C {iopin.sym} 600 -240 3 0 {name=p6 lab=C2}
C {lab_pin.sym} 600 -200 3 0 {name=l30 sig_type=std_logic lab=C2}
N 720 -240 720 -200 {lab=GC}
C {iopin.sym} 720 -240 3 0 {name=p7 lab=GC}
C {lab_pin.sym} 720 -200 3 0 {name=l31 sig_type=std_logic lab=GC}
N 840 -240 840 -200 {lab=VSS}
C {iopin.sym} 840 -240 3 0 {name=p8 lab=VSS}
C {lab_pin.sym} 840 -200 3 0 {name=l32 sig_type=std_logic lab=VSS}
