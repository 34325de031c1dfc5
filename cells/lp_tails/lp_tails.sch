v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -60 {lab=E1P}
N -20 0 -50 0 {lab=G}
N 20 30 20 60 {lab=VSS}
N 20 0 50 0 {lab=VSS}
N 220 -30 220 -60 {lab=E1N}
N 180 0 150 0 {lab=G}
N 220 30 220 60 {lab=VSS}
N 220 0 250 0 {lab=VSS}
N 420 -30 420 -60 {lab=EA}
N 380 0 350 0 {lab=G}
N 420 30 420 60 {lab=VSS}
N 420 0 450 0 {lab=VSS}
N 620 -30 620 -60 {lab=EB}
N 580 0 550 0 {lab=G}
N 620 30 620 60 {lab=VSS}
N 620 0 650 0 {lab=VSS}
N 820 -30 820 -60 {lab=VSS}
N 780 0 750 0 {lab=VSS}
N 820 30 820 60 {lab=VSS}
N 820 0 850 0 {lab=VSS}
N 0 -200 0 -160 {lab=G}
N 120 -200 120 -160 {lab=E1P}
N 240 -200 240 -160 {lab=E1N}
N 360 -200 360 -160 {lab=EA}
N 480 -200 480 -160 {lab=EB}
N 600 -200 600 -160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA
l=tcleval($::eq_unit_l)
w=tcleval($::eq_unit_w)
ng=2
m=tcleval($::eq_lp1_tail_m)
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 3 0 {name=l1 sig_type=std_logic lab=E1P}
C {lab_pin.sym} -50 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 60 1 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB
l=tcleval($::eq_unit_l)
w=tcleval($::eq_unit_w)
ng=2
m=tcleval($::eq_lp1_tail_m)
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -60 3 0 {name=l5 sig_type=std_logic lab=E1N}
C {lab_pin.sym} 150 0 0 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 220 60 1 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MC
l=tcleval($::eq_unit_l)
w=tcleval($::eq_unit_w)
ng=2
m=tcleval($::eq_lp2_a_m)
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -60 3 0 {name=l9 sig_type=std_logic lab=EA}
C {lab_pin.sym} 350 0 0 0 {name=l10 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 60 1 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MD
l=tcleval($::eq_unit_l)
w=tcleval($::eq_unit_w)
ng=2
m=tcleval($::eq_lp2_b_m)
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -60 3 0 {name=l13 sig_type=std_logic lab=EB}
C {lab_pin.sym} 550 0 0 0 {name=l14 sig_type=std_logic lab=G}
C {lab_pin.sym} 620 60 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MDUM
l=tcleval($::eq_unit_l)
w=tcleval($::eq_unit_w)
ng=2
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -60 3 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 750 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 60 1 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 850 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {iopin.sym} 0 -200 3 0 {name=p1 lab=G}
C {lab_pin.sym} 0 -160 3 0 {name=l21 sig_type=std_logic lab=G}
C {iopin.sym} 120 -200 3 0 {name=p2 lab=E1P}
C {lab_pin.sym} 120 -160 3 0 {name=l22 sig_type=std_logic lab=E1P}
C {iopin.sym} 240 -200 3 0 {name=p3 lab=E1N}
C {lab_pin.sym} 240 -160 3 0 {name=l23 sig_type=std_logic lab=E1N}
C {iopin.sym} 360 -200 3 0 {name=p4 lab=EA}
C {lab_pin.sym} 360 -160 3 0 {name=l24 sig_type=std_logic lab=EA}
C {iopin.sym} 480 -200 3 0 {name=p5 lab=EB}
C {lab_pin.sym} 480 -160 3 0 {name=l25 sig_type=std_logic lab=EB}
C {iopin.sym} 600 -200 3 0 {name=p6 lab=VSS}
C {lab_pin.sym} 600 -160 3 0 {name=l26 sig_type=std_logic lab=VSS}
