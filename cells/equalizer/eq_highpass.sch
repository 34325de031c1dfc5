v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -300 0 -260 {lab=INP}
N 120 -300 120 -260 {lab=INN}
N 240 -300 240 -260 {lab=VB}
N 360 -300 360 -260 {lab=OUTP}
N 480 -300 480 -260 {lab=OUTN}
N 600 -300 600 -260 {lab=G}
N 720 -300 720 -260 {lab=Z0}
N 840 -300 840 -260 {lab=Z1}
N 960 -300 960 -260 {lab=Z2}
N 1080 -300 1080 -260 {lab=Z3}
N 1200 -300 1200 -260 {lab=Z4}
N 1320 -300 1320 -260 {lab=VSS}
N 240 -30 240 -60 {lab=INP}
N 240 30 240 60 {lab=BP}
N 400 -30 400 -60 {lab=INP}
N 400 30 400 60 {lab=BP}
N 560 -30 560 -60 {lab=BP}
N 560 30 560 60 {lab=VB}
N 1360 -30 1360 -60 {lab=INN}
N 1360 30 1360 60 {lab=BN}
N 1200 -30 1200 -60 {lab=INN}
N 1200 30 1200 60 {lab=BN}
N 1040 -30 1040 -60 {lab=BN}
N 1040 30 1040 60 {lab=VB}
N 340 270 340 240 {lab=OUTN}
N 300 300 270 300 {lab=BP}
N 340 330 340 360 {lab=EP}
N 340 300 370 300 {lab=VSS}
N 540 270 540 240 {lab=OUTN}
N 500 300 470 300 {lab=BP}
N 540 330 540 360 {lab=EP}
N 540 300 570 300 {lab=VSS}
N 1260 270 1260 240 {lab=OUTP}
N 1300 300 1330 300 {lab=BN}
N 1260 330 1260 360 {lab=EN}
N 1260 300 1230 300 {lab=VSS}
N 1060 270 1060 240 {lab=OUTP}
N 1100 300 1130 300 {lab=BN}
N 1060 330 1060 360 {lab=EN}
N 1060 300 1030 300 {lab=VSS}
N 340 570 340 540 {lab=EP}
N 300 600 270 600 {lab=G}
N 340 630 340 660 {lab=VSS}
N 340 600 370 600 {lab=VSS}
N 1260 570 1260 540 {lab=EN}
N 1300 600 1330 600 {lab=G}
N 1260 630 1260 660 {lab=VSS}
N 1260 600 1230 600 {lab=VSS}
N 680 570 680 540 {lab=EP}
N 680 630 680 660 {lab=EN}
N 920 570 920 540 {lab=EP}
N 920 630 920 660 {lab=EN}
N 420 870 420 840 {lab=EP}
N 420 930 420 960 {lab=A0}
N 420 1110 420 1080 {lab=A0}
N 380 1140 350 1140 {lab=Z0}
N 420 1170 420 1200 {lab=B0}
N 420 1140 450 1140 {lab=VSS}
N 420 1350 420 1320 {lab=B0}
N 420 1410 420 1440 {lab=EN}
N 620 870 620 840 {lab=EP}
N 620 930 620 960 {lab=A1}
N 620 1110 620 1080 {lab=A1}
N 580 1140 550 1140 {lab=Z1}
N 620 1170 620 1200 {lab=B1}
N 620 1140 650 1140 {lab=VSS}
N 620 1350 620 1320 {lab=B1}
N 620 1410 620 1440 {lab=EN}
N 820 870 820 840 {lab=EP}
N 820 930 820 960 {lab=A2}
N 820 1110 820 1080 {lab=A2}
N 780 1140 750 1140 {lab=Z2}
N 820 1170 820 1200 {lab=B2}
N 820 1140 850 1140 {lab=VSS}
N 820 1350 820 1320 {lab=B2}
N 820 1410 820 1440 {lab=EN}
N 1020 870 1020 840 {lab=EP}
N 1020 930 1020 960 {lab=A3}
N 1020 1110 1020 1080 {lab=A3}
N 980 1140 950 1140 {lab=Z3}
N 1020 1170 1020 1200 {lab=B3}
N 1020 1140 1050 1140 {lab=VSS}
N 1020 1350 1020 1320 {lab=B3}
N 1020 1410 1020 1440 {lab=EN}
N 1220 870 1220 840 {lab=EP}
N 1220 930 1220 960 {lab=A4}
N 1220 1110 1220 1080 {lab=A4}
N 1180 1140 1150 1140 {lab=Z4}
N 1220 1170 1220 1200 {lab=B4}
N 1220 1140 1250 1140 {lab=VSS}
N 1220 1350 1220 1320 {lab=B4}
N 1220 1410 1220 1440 {lab=EN}
T {Equalizer high-pass path} -40 -440 0 0 0.6 0.6 {}
T {Input networks} 160 -120 0 0 0.3 0.3 {}
T {Pair, two units a side} 160 180 0 0 0.3 0.3 {}
T {Tails and degeneration} 160 480 0 0 0.3 0.3 {}
T {Switched degeneration segments} 160 780 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 3 0 {name=p1 lab=INP}
C {lab_pin.sym} 0 -260 3 0 {name=l1 sig_type=std_logic lab=INP}
C {ipin.sym} 120 -300 3 0 {name=p2 lab=INN}
C {lab_pin.sym} 120 -260 3 0 {name=l2 sig_type=std_logic lab=INN}
C {ipin.sym} 240 -300 3 0 {name=p3 lab=VB}
C {lab_pin.sym} 240 -260 3 0 {name=l3 sig_type=std_logic lab=VB}
C {opin.sym} 360 -300 3 0 {name=p4 lab=OUTP}
C {lab_pin.sym} 360 -260 3 0 {name=l4 sig_type=std_logic lab=OUTP}
C {opin.sym} 480 -300 3 0 {name=p5 lab=OUTN}
C {lab_pin.sym} 480 -260 3 0 {name=l5 sig_type=std_logic lab=OUTN}
C {ipin.sym} 600 -300 3 0 {name=p6 lab=G}
C {lab_pin.sym} 600 -260 3 0 {name=l6 sig_type=std_logic lab=G}
C {ipin.sym} 720 -300 3 0 {name=p7 lab=Z0}
C {lab_pin.sym} 720 -260 3 0 {name=l7 sig_type=std_logic lab=Z0}
C {ipin.sym} 840 -300 3 0 {name=p8 lab=Z1}
C {lab_pin.sym} 840 -260 3 0 {name=l8 sig_type=std_logic lab=Z1}
C {ipin.sym} 960 -300 3 0 {name=p9 lab=Z2}
C {lab_pin.sym} 960 -260 3 0 {name=l9 sig_type=std_logic lab=Z2}
C {ipin.sym} 1080 -300 3 0 {name=p10 lab=Z3}
C {lab_pin.sym} 1080 -260 3 0 {name=l10 sig_type=std_logic lab=Z3}
C {ipin.sym} 1200 -300 3 0 {name=p11 lab=Z4}
C {lab_pin.sym} 1200 -260 3 0 {name=l11 sig_type=std_logic lab=Z4}
C {iopin.sym} 1320 -300 3 0 {name=p12 lab=VSS}
C {lab_pin.sym} 1320 -260 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R1P
w=tcleval($::eq_r1_w)
l=tcleval($::eq_r1_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 240 -60 3 0 {name=l13 sig_type=std_logic lab=INP}
C {lab_pin.sym} 240 60 1 0 {name=l14 sig_type=std_logic lab=BP}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1P
model=cap_cmim
w=tcleval($::eq_c1_w)
l=tcleval($::eq_c1_w)
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -60 3 0 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 400 60 1 0 {name=l16 sig_type=std_logic lab=BP}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=R2P
w=tcleval($::eq_r2_w)
l=tcleval($::eq_r2_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 -60 3 0 {name=l17 sig_type=std_logic lab=BP}
C {lab_pin.sym} 560 60 1 0 {name=l18 sig_type=std_logic lab=VB}
C {sg13g2_pr/rppd.sym} 1360 0 0 0 {name=R1N
w=tcleval($::eq_r1_w)
l=tcleval($::eq_r1_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1360 -60 3 0 {name=l19 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1360 60 1 0 {name=l20 sig_type=std_logic lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1N
model=cap_cmim
w=tcleval($::eq_c1_w)
l=tcleval($::eq_c1_w)
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 -60 3 0 {name=l21 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1200 60 1 0 {name=l22 sig_type=std_logic lab=BN}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R2N
w=tcleval($::eq_r2_w)
l=tcleval($::eq_r2_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 -60 3 0 {name=l23 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1040 60 1 0 {name=l24 sig_type=std_logic lab=VB}
C {sg13g2_pr/npn13G2.sym} 320 300 0 0 {name=QP1
model=npn13G2
spiceprefix=X
Nx=tcleval($::eq_hp_nx)
}
C {lab_pin.sym} 340 240 3 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 270 300 0 0 {name=l26 sig_type=std_logic lab=BP}
C {lab_pin.sym} 340 360 1 0 {name=l27 sig_type=std_logic lab=EP}
C {lab_pin.sym} 370 300 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 300 0 0 {name=QP2
model=npn13G2
spiceprefix=X
Nx=tcleval($::eq_hp_nx)
}
C {lab_pin.sym} 540 240 3 0 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 470 300 0 0 {name=l30 sig_type=std_logic lab=BP}
C {lab_pin.sym} 540 360 1 0 {name=l31 sig_type=std_logic lab=EP}
C {lab_pin.sym} 570 300 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 300 0 1 {name=QN1
model=npn13G2
spiceprefix=X
Nx=tcleval($::eq_hp_nx)
}
C {lab_pin.sym} 1260 240 3 0 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1330 300 2 0 {name=l34 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1260 360 1 0 {name=l35 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1230 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1080 300 0 1 {name=QN2
model=npn13G2
spiceprefix=X
Nx=tcleval($::eq_hp_nx)
}
C {lab_pin.sym} 1060 240 3 0 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1130 300 2 0 {name=l38 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1060 360 1 0 {name=l39 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1030 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MTP
l=tcleval($::eq_unit_l)
w=tcleval($::eq_unit_w)
ng=2
m=tcleval($::eq_hp_tail_m)
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 540 3 0 {name=l41 sig_type=std_logic lab=EP}
C {lab_pin.sym} 270 600 0 0 {name=l42 sig_type=std_logic lab=G}
C {lab_pin.sym} 340 660 1 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 600 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 1 {name=MTN
l=tcleval($::eq_unit_l)
w=tcleval($::eq_unit_w)
ng=2
m=tcleval($::eq_hp_tail_m)
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 540 3 0 {name=l45 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1330 600 2 0 {name=l46 sig_type=std_logic lab=G}
C {lab_pin.sym} 1260 660 1 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 680 600 0 0 {name=CS
model=cap_cmim
w=tcleval($::eq_cs_w)
l=tcleval($::eq_cs_w)
m=1
spiceprefix=X
}
C {lab_pin.sym} 680 540 3 0 {name=l49 sig_type=std_logic lab=EP}
C {lab_pin.sym} 680 660 1 0 {name=l50 sig_type=std_logic lab=EN}
C {sg13g2_pr/rppd.sym} 920 600 0 0 {name=RS0
w=tcleval($::eq_rs_w)
l=tcleval($::eq_rs0_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 920 540 3 0 {name=l51 sig_type=std_logic lab=EP}
C {lab_pin.sym} 920 660 1 0 {name=l52 sig_type=std_logic lab=EN}
C {sg13g2_pr/rppd.sym} 420 900 0 0 {name=RA0
w=tcleval($::eq_rs_w)
l=tcleval($::eq_seg_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 840 3 0 {name=l53 sig_type=std_logic lab=EP}
C {lab_pin.sym} 420 960 1 0 {name=l54 sig_type=std_logic lab=A0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1140 0 0 {name=SW0
l=0.13u
w=tcleval($::eq_zsw_w)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1080 3 0 {name=l55 sig_type=std_logic lab=A0}
C {lab_pin.sym} 350 1140 0 0 {name=l56 sig_type=std_logic lab=Z0}
C {lab_pin.sym} 420 1200 1 0 {name=l57 sig_type=std_logic lab=B0}
C {lab_pin.sym} 450 1140 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 420 1380 0 0 {name=RB0
w=tcleval($::eq_rs_w)
l=tcleval($::eq_seg_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 1320 3 0 {name=l59 sig_type=std_logic lab=B0}
C {lab_pin.sym} 420 1440 1 0 {name=l60 sig_type=std_logic lab=EN}
C {sg13g2_pr/rppd.sym} 620 900 0 0 {name=RA1
w=tcleval($::eq_rs_w)
l=tcleval($::eq_seg_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=2
}
C {lab_pin.sym} 620 840 3 0 {name=l61 sig_type=std_logic lab=EP}
C {lab_pin.sym} 620 960 1 0 {name=l62 sig_type=std_logic lab=A1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1140 0 0 {name=SW1
l=0.13u
w=tcleval($::eq_zsw_w)
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1080 3 0 {name=l63 sig_type=std_logic lab=A1}
C {lab_pin.sym} 550 1140 0 0 {name=l64 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 620 1200 1 0 {name=l65 sig_type=std_logic lab=B1}
C {lab_pin.sym} 650 1140 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 620 1380 0 0 {name=RB1
w=tcleval($::eq_rs_w)
l=tcleval($::eq_seg_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=2
}
C {lab_pin.sym} 620 1320 3 0 {name=l67 sig_type=std_logic lab=B1}
C {lab_pin.sym} 620 1440 1 0 {name=l68 sig_type=std_logic lab=EN}
C {sg13g2_pr/rppd.sym} 820 900 0 0 {name=RA2
w=tcleval($::eq_rs_w)
l=tcleval($::eq_seg_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=4
}
C {lab_pin.sym} 820 840 3 0 {name=l69 sig_type=std_logic lab=EP}
C {lab_pin.sym} 820 960 1 0 {name=l70 sig_type=std_logic lab=A2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1140 0 0 {name=SW2
l=0.13u
w=tcleval($::eq_zsw_w)
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1080 3 0 {name=l71 sig_type=std_logic lab=A2}
C {lab_pin.sym} 750 1140 0 0 {name=l72 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 820 1200 1 0 {name=l73 sig_type=std_logic lab=B2}
C {lab_pin.sym} 850 1140 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 820 1380 0 0 {name=RB2
w=tcleval($::eq_rs_w)
l=tcleval($::eq_seg_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=4
}
C {lab_pin.sym} 820 1320 3 0 {name=l75 sig_type=std_logic lab=B2}
C {lab_pin.sym} 820 1440 1 0 {name=l76 sig_type=std_logic lab=EN}
C {sg13g2_pr/rppd.sym} 1020 900 0 0 {name=RA3
w=tcleval($::eq_rs_w)
l=tcleval($::eq_seg_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=8
}
C {lab_pin.sym} 1020 840 3 0 {name=l77 sig_type=std_logic lab=EP}
C {lab_pin.sym} 1020 960 1 0 {name=l78 sig_type=std_logic lab=A3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1140 0 0 {name=SW3
l=0.13u
w=tcleval($::eq_zsw_w)
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1080 3 0 {name=l79 sig_type=std_logic lab=A3}
C {lab_pin.sym} 950 1140 0 0 {name=l80 sig_type=std_logic lab=Z3}
C {lab_pin.sym} 1020 1200 1 0 {name=l81 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1050 1140 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1020 1380 0 0 {name=RB3
w=tcleval($::eq_rs_w)
l=tcleval($::eq_seg_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=8
}
C {lab_pin.sym} 1020 1320 3 0 {name=l83 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1020 1440 1 0 {name=l84 sig_type=std_logic lab=EN}
C {sg13g2_pr/rppd.sym} 1220 900 0 0 {name=RA4
w=tcleval($::eq_rs_w)
l=tcleval($::eq_seg_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=16
}
C {lab_pin.sym} 1220 840 3 0 {name=l85 sig_type=std_logic lab=EP}
C {lab_pin.sym} 1220 960 1 0 {name=l86 sig_type=std_logic lab=A4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1140 0 0 {name=SW4
l=0.13u
w=tcleval($::eq_zsw_w)
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1080 3 0 {name=l87 sig_type=std_logic lab=A4}
C {lab_pin.sym} 1150 1140 0 0 {name=l88 sig_type=std_logic lab=Z4}
C {lab_pin.sym} 1220 1200 1 0 {name=l89 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1250 1140 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1220 1380 0 0 {name=RB4
w=tcleval($::eq_rs_w)
l=tcleval($::eq_seg_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=16
}
C {lab_pin.sym} 1220 1320 3 0 {name=l91 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1220 1440 1 0 {name=l92 sig_type=std_logic lab=EN}
