v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -60 {lab=VSS}
N -20 0 -50 0 {lab=VSS}
N 20 30 20 60 {lab=VSS}
N 20 0 50 0 {lab=VSS}
N 180 -30 180 -60 {lab=C1}
N 140 0 110 0 {lab=B1}
N 180 30 180 60 {lab=E1}
N 180 0 210 0 {lab=VSS}
N 340 -30 340 -60 {lab=C2}
N 300 0 270 0 {lab=B2}
N 340 30 340 60 {lab=E2}
N 340 0 370 0 {lab=VSS}
N 500 -30 500 -60 {lab=C2}
N 460 0 430 0 {lab=B2}
N 500 30 500 60 {lab=E2}
N 500 0 530 0 {lab=VSS}
N 660 -30 660 -60 {lab=C1}
N 620 0 590 0 {lab=B1}
N 660 30 660 60 {lab=E1}
N 660 0 690 0 {lab=VSS}
N 820 -30 820 -60 {lab=VSS}
N 780 0 750 0 {lab=VSS}
N 820 30 820 60 {lab=VSS}
N 820 0 850 0 {lab=VSS}
N 0 -200 0 -160 {lab=C1}
N 120 -200 120 -160 {lab=B1}
N 240 -200 240 -160 {lab=E1}
N 360 -200 360 -160 {lab=C2}
N 480 -200 480 -160 {lab=B2}
N 600 -200 600 -160 {lab=E2}
N 720 -200 720 -160 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 20 -60 3 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -50 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 1 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=QA1
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 180 -60 3 0 {name=l5 sig_type=std_logic lab=C1}
C {lab_pin.sym} 110 0 0 0 {name=l6 sig_type=std_logic lab=B1}
C {lab_pin.sym} 180 60 1 0 {name=l7 sig_type=std_logic lab=E1}
C {lab_pin.sym} 210 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 340 -60 3 0 {name=l9 sig_type=std_logic lab=C2}
C {lab_pin.sym} 270 0 0 0 {name=l10 sig_type=std_logic lab=B2}
C {lab_pin.sym} 340 60 1 0 {name=l11 sig_type=std_logic lab=E2}
C {lab_pin.sym} 370 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 500 -60 3 0 {name=l13 sig_type=std_logic lab=C2}
C {lab_pin.sym} 430 0 0 0 {name=l14 sig_type=std_logic lab=B2}
C {lab_pin.sym} 500 60 1 0 {name=l15 sig_type=std_logic lab=E2}
C {lab_pin.sym} 530 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 660 -60 3 0 {name=l17 sig_type=std_logic lab=C1}
C {lab_pin.sym} 590 0 0 0 {name=l18 sig_type=std_logic lab=B1}
C {lab_pin.sym} 660 60 1 0 {name=l19 sig_type=std_logic lab=E1}
C {lab_pin.sym} 690 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 820 -60 3 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 750 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 60 1 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 850 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {iopin.sym} 0 -200 3 0 {name=p1 lab=C1}
C {lab_pin.sym} 0 -160 3 0 {name=l25 sig_type=std_logic lab=C1}
C {iopin.sym} 120 -200 3 0 {name=p2 lab=B1}
C {lab_pin.sym} 120 -160 3 0 {name=l26 sig_type=std_logic lab=B1}
C {iopin.sym} 240 -200 3 0 {name=p3 lab=E1}
C {lab_pin.sym} 240 -160 3 0 {name=l27 sig_type=std_logic lab=E1}
C {iopin.sym} 360 -200 3 0 {name=p4 lab=C2}
C {lab_pin.sym} 360 -160 3 0 {name=l28 sig_type=std_logic lab=C2}
C {iopin.sym} 480 -200 3 0 {name=p5 lab=B2}
C {lab_pin.sym} 480 -160 3 0 {name=l29 sig_type=std_logic lab=B2}
C {iopin.sym} 600 -200 3 0 {name=p6 lab=E2}
C {lab_pin.sym} 600 -160 3 0 {name=l30 sig_type=std_logic lab=E2}
C {iopin.sym} 720 -200 3 0 {name=p7 lab=VSS}
C {lab_pin.sym} 720 -160 3 0 {name=l31 sig_type=std_logic lab=VSS}
