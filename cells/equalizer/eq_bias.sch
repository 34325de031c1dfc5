v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -300 0 -260 {lab=VDD}
N 120 -300 120 -260 {lab=VSS}
N 240 -300 240 -260 {lab=IBIAS}
N 360 -300 360 -260 {lab=ITUNE}
N 480 -300 480 -260 {lab=VB}
N 60 -30 60 -60 {lab=IBIAS}
N 60 30 60 60 {lab=DREF}
N 60 210 60 180 {lab=DREF}
N 20 240 -10 240 {lab=IBIAS}
N 60 270 60 300 {lab=VSS}
N 60 240 90 240 {lab=VSS}
N 340 -30 340 -60 {lab=VDD}
N 340 30 340 60 {lab=VB}
N 340 210 340 180 {lab=VB}
N 300 240 270 240 {lab=IBIAS}
N 340 270 340 300 {lab=VSS}
N 340 240 370 240 {lab=VSS}
N 620 -30 620 -60 {lab=ITUNE}
N 620 30 620 60 {lab=DT}
N 620 210 620 180 {lab=DT}
N 580 240 550 240 {lab=ITUNE}
N 620 270 620 300 {lab=VSS}
N 620 240 650 240 {lab=VSS}
T {Equalizer bias} -40 -440 0 0 0.6 0.6 {}
T {Reference, drain shifted} -20 -150 0 0 0.3 0.3 {}
T {Base bias VB} 260 -150 0 0 0.3 0.3 {}
T {Tune reference, drain shifted} 540 -150 0 0 0.3 0.3 {}
C {iopin.sym} 0 -300 3 0 {name=p1 lab=VDD}
C {lab_pin.sym} 0 -260 3 0 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} 120 -300 3 0 {name=p2 lab=VSS}
C {lab_pin.sym} 120 -260 3 0 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} 240 -300 3 0 {name=p3 lab=IBIAS}
C {lab_pin.sym} 240 -260 3 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {ipin.sym} 360 -300 3 0 {name=p4 lab=ITUNE}
C {lab_pin.sym} 360 -260 3 0 {name=l4 sig_type=std_logic lab=ITUNE}
C {opin.sym} 480 -300 3 0 {name=p5 lab=VB}
C {lab_pin.sym} 480 -260 3 0 {name=l5 sig_type=std_logic lab=VB}
C {sg13g2_pr/rppd.sym} 60 0 0 0 {name=RSH
w=tcleval($::eq_shift_w)
l=tcleval($::eq_shift_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 -60 3 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 60 60 1 0 {name=l7 sig_type=std_logic lab=DREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 240 0 0 {name=MREF
l=tcleval($::eq_unit_l)
w=tcleval($::eq_unit_w)
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 180 3 0 {name=l8 sig_type=std_logic lab=DREF}
C {lab_pin.sym} -10 240 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 60 300 1 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 90 240 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 340 0 0 0 {name=RVB
w=tcleval($::eq_vb_w)
l=tcleval($::eq_vb_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 340 -60 3 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 60 1 0 {name=l13 sig_type=std_logic lab=VB}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=MVB
l=tcleval($::eq_unit_l)
w=tcleval($::eq_unit_w)
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 180 3 0 {name=l14 sig_type=std_logic lab=VB}
C {lab_pin.sym} 270 240 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 340 300 1 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 240 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=RTS
w=tcleval($::eq_shift_w)
l=tcleval($::eq_shift_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 620 -60 3 0 {name=l18 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 620 60 1 0 {name=l19 sig_type=std_logic lab=DT}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MT
l=tcleval($::eq_tune_l)
w=tcleval($::eq_tune_w)
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 180 3 0 {name=l20 sig_type=std_logic lab=DT}
C {lab_pin.sym} 550 240 0 0 {name=l21 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 620 300 1 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 240 2 0 {name=l23 sig_type=std_logic lab=VSS}
