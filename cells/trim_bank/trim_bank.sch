v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -60 {lab=TOP}
N 0 30 0 60 {lab=bottom0}
N 160 -30 160 -60 {lab=TOP}
N 160 30 160 60 {lab=bottom1}
N 320 -30 320 -60 {lab=TOP}
N 320 30 320 60 {lab=bottom2}
N 480 -30 480 -60 {lab=TOP}
N 480 30 480 60 {lab=bottom3}
N 640 -30 640 -60 {lab=VSS}
N 640 30 640 60 {lab=VSS}
N 20 210 20 180 {lab=bottom0}
N -20 240 -50 240 {lab=P0}
N 20 270 20 300 {lab=VSS}
N 20 240 50 240 {lab=VSS}
N 180 210 180 180 {lab=bottom1}
N 140 240 110 240 {lab=P1}
N 180 270 180 300 {lab=VSS}
N 180 240 210 240 {lab=VSS}
N 340 210 340 180 {lab=bottom2}
N 300 240 270 240 {lab=P2}
N 340 270 340 300 {lab=VSS}
N 340 240 370 240 {lab=VSS}
N 500 210 500 180 {lab=bottom3}
N 460 240 430 240 {lab=P3}
N 500 270 500 300 {lab=VSS}
N 500 240 530 240 {lab=VSS}
N 0 -200 0 -160 {lab=TOP}
N 120 -200 120 -160 {lab=P0}
N 240 -200 240 -160 {lab=P1}
N 360 -200 360 -160 {lab=P2}
N 480 -200 480 -160 {lab=P3}
N 600 -200 600 -160 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0
model=cap_cmim
w=1.15u
l=1.15u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -60 3 0 {name=l1 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 0 60 1 0 {name=l2 sig_type=std_logic lab=bottom0}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C1
model=cap_cmim
w=1.15u
l=1.15u
m=2
spiceprefix=X
}
C {lab_pin.sym} 160 -60 3 0 {name=l3 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 160 60 1 0 {name=l4 sig_type=std_logic lab=bottom1}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C2
model=cap_cmim
w=1.15u
l=1.15u
m=4
spiceprefix=X
}
C {lab_pin.sym} 320 -60 3 0 {name=l5 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 320 60 1 0 {name=l6 sig_type=std_logic lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C3
model=cap_cmim
w=1.15u
l=1.15u
m=8
spiceprefix=X
}
C {lab_pin.sym} 480 -60 3 0 {name=l7 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 480 60 1 0 {name=l8 sig_type=std_logic lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CD
model=cap_cmim
w=1.15u
l=1.15u
m=21
spiceprefix=X
}
C {lab_pin.sym} 640 -60 3 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 60 1 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 180 3 0 {name=l11 sig_type=std_logic lab=bottom0}
C {lab_pin.sym} -50 240 0 0 {name=l12 sig_type=std_logic lab=P0}
C {lab_pin.sym} 20 300 1 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 240 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 240 0 0 {name=M1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 180 3 0 {name=l15 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 110 240 0 0 {name=l16 sig_type=std_logic lab=P1}
C {lab_pin.sym} 180 300 1 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 210 240 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=M2
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 180 3 0 {name=l19 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 270 240 0 0 {name=l20 sig_type=std_logic lab=P2}
C {lab_pin.sym} 340 300 1 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 240 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=M3
l=0.13u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 180 3 0 {name=l23 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} 430 240 0 0 {name=l24 sig_type=std_logic lab=P3}
C {lab_pin.sym} 500 300 1 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 530 240 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {iopin.sym} 0 -200 3 0 {name=p1 lab=TOP}
C {lab_pin.sym} 0 -160 3 0 {name=l27 sig_type=std_logic lab=TOP}
C {ipin.sym} 120 -200 3 0 {name=p2 lab=P0}
C {lab_pin.sym} 120 -160 3 0 {name=l28 sig_type=std_logic lab=P0}
C {ipin.sym} 240 -200 3 0 {name=p3 lab=P1}
C {lab_pin.sym} 240 -160 3 0 {name=l29 sig_type=std_logic lab=P1}
C {ipin.sym} 360 -200 3 0 {name=p4 lab=P2}
C {lab_pin.sym} 360 -160 3 0 {name=l30 sig_type=std_logic lab=P2}
C {ipin.sym} 480 -200 3 0 {name=p5 lab=P3}
C {lab_pin.sym} 480 -160 3 0 {name=l31 sig_type=std_logic lab=P3}
C {iopin.sym} 600 -200 3 0 {name=p6 lab=VSS}
C {lab_pin.sym} 600 -160 3 0 {name=l32 sig_type=std_logic lab=VSS}
