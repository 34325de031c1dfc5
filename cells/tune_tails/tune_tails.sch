v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -60 {lab=EA}
N -20 0 -50 0 {lab=GT}
N 20 30 20 60 {lab=VSS}
N 20 0 50 0 {lab=VSS}
N 220 -30 220 -60 {lab=VSS}
N 180 0 150 0 {lab=VSS}
N 220 30 220 60 {lab=VSS}
N 220 0 250 0 {lab=VSS}
N 0 -200 0 -160 {lab=GT}
N 120 -200 120 -160 {lab=EA}
N 240 -200 240 -160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA
l=tcleval($::eq_tune_l)
w=tcleval($::eq_tune_w)
ng=2
m=tcleval($::eq_lp2_tune_m)
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 3 0 {name=l1 sig_type=std_logic lab=EA}
C {lab_pin.sym} -50 0 0 0 {name=l2 sig_type=std_logic lab=GT}
C {lab_pin.sym} 20 60 1 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MDUM
l=tcleval($::eq_tune_l)
w=tcleval($::eq_tune_w)
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -60 3 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 150 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 60 1 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {iopin.sym} 0 -200 3 0 {name=p1 lab=GT}
C {lab_pin.sym} 0 -160 3 0 {name=l9 sig_type=std_logic lab=GT}
C {iopin.sym} 120 -200 3 0 {name=p2 lab=EA}
C {lab_pin.sym} 120 -160 3 0 {name=l10 sig_type=std_logic lab=EA}
C {iopin.sym} 240 -200 3 0 {name=p3 lab=VSS}
C {lab_pin.sym} 240 -160 3 0 {name=l11 sig_type=std_logic lab=VSS}
