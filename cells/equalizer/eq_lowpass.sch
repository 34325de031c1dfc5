v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -300 0 -260 {lab=INP}
N 120 -300 120 -260 {lab=INN}
N 240 -300 240 -260 {lab=OUTP}
N 360 -300 360 -260 {lab=OUTN}
N 480 -300 480 -260 {lab=VDD}
N 600 -300 600 -260 {lab=G}
N 720 -300 720 -260 {lab=GT}
N 840 -300 840 -260 {lab=P0}
N 960 -300 960 -260 {lab=P1}
N 1080 -300 1080 -260 {lab=P2}
N 1200 -300 1200 -260 {lab=P3}
N 1320 -300 1320 -260 {lab=VSS}
N 740 270 740 240 {lab=S1N}
N 700 300 670 300 {lab=INP}
N 740 330 740 360 {lab=E1P}
N 740 300 770 300 {lab=VSS}
N 1260 270 1260 240 {lab=S1P}
N 1300 300 1330 300 {lab=INN}
N 1260 330 1260 360 {lab=E1N}
N 1260 300 1230 300 {lab=VSS}
N 1000 270 1000 240 {lab=E1P}
N 1000 330 1000 360 {lab=E1N}
N 740 570 740 540 {lab=E1P}
N 700 600 670 600 {lab=G}
N 740 630 740 660 {lab=VSS}
N 740 600 770 600 {lab=VSS}
N 1260 570 1260 540 {lab=E1N}
N 1300 600 1330 600 {lab=G}
N 1260 630 1260 660 {lab=VSS}
N 1260 600 1230 600 {lab=VSS}
N 880 -30 880 -60 {lab=VDD}
N 880 30 880 60 {lab=S1P}
N 1120 -30 1120 -60 {lab=VDD}
N 1120 30 1120 60 {lab=S1N}
N 840 870 840 840 {lab=S1P}
N 840 930 840 960 {lab=TP0}
N 640 870 640 840 {lab=S1P}
N 640 930 640 960 {lab=TP1}
N 440 870 440 840 {lab=S1P}
N 440 930 440 960 {lab=TP2}
N 240 870 240 840 {lab=S1P}
N 240 930 240 960 {lab=TP3}
N 840 1110 840 1080 {lab=TP0}
N 800 1140 770 1140 {lab=P0}
N 840 1170 840 1200 {lab=VSS}
N 840 1140 870 1140 {lab=VSS}
N 640 1110 640 1080 {lab=TP1}
N 600 1140 570 1140 {lab=P1}
N 640 1170 640 1200 {lab=VSS}
N 640 1140 670 1140 {lab=VSS}
N 440 1110 440 1080 {lab=TP2}
N 400 1140 370 1140 {lab=P2}
N 440 1170 440 1200 {lab=VSS}
N 440 1140 470 1140 {lab=VSS}
N 240 1110 240 1080 {lab=TP3}
N 200 1140 170 1140 {lab=P3}
N 240 1170 240 1200 {lab=VSS}
N 240 1140 270 1140 {lab=VSS}
N 1160 870 1160 840 {lab=S1N}
N 1160 930 1160 960 {lab=TN0}
N 1360 870 1360 840 {lab=S1N}
N 1360 930 1360 960 {lab=TN1}
N 1560 870 1560 840 {lab=S1N}
N 1560 930 1560 960 {lab=TN2}
N 1760 870 1760 840 {lab=S1N}
N 1760 930 1760 960 {lab=TN3}
N 1160 1110 1160 1080 {lab=TN0}
N 1200 1140 1230 1140 {lab=P0}
N 1160 1170 1160 1200 {lab=VSS}
N 1160 1140 1130 1140 {lab=VSS}
N 1360 1110 1360 1080 {lab=TN1}
N 1400 1140 1430 1140 {lab=P1}
N 1360 1170 1360 1200 {lab=VSS}
N 1360 1140 1330 1140 {lab=VSS}
N 1560 1110 1560 1080 {lab=TN2}
N 1600 1140 1630 1140 {lab=P2}
N 1560 1170 1560 1200 {lab=VSS}
N 1560 1140 1530 1140 {lab=VSS}
N 1760 1110 1760 1080 {lab=TN3}
N 1800 1140 1830 1140 {lab=P3}
N 1760 1170 1760 1200 {lab=VSS}
N 1760 1140 1730 1140 {lab=VSS}
N 1900 270 1900 240 {lab=OUTN}
N 1860 300 1830 300 {lab=S1P}
N 1900 330 1900 360 {lab=EA}
N 1900 300 1930 300 {lab=VSS}
N 2100 270 2100 240 {lab=OUTP}
N 2140 300 2170 300 {lab=S1N}
N 2100 330 2100 360 {lab=EA}
N 2100 300 2070 300 {lab=VSS}
N 2500 270 2500 240 {lab=OUTP}
N 2460 300 2430 300 {lab=S1P}
N 2500 330 2500 360 {lab=EB}
N 2500 300 2530 300 {lab=VSS}
N 2700 270 2700 240 {lab=OUTN}
N 2740 300 2770 300 {lab=S1N}
N 2700 330 2700 360 {lab=EB}
N 2700 300 2670 300 {lab=VSS}
N 1900 570 1900 540 {lab=EA}
N 1860 600 1830 600 {lab=G}
N 1900 630 1900 660 {lab=VSS}
N 1900 600 1930 600 {lab=VSS}
N 2100 570 2100 540 {lab=EA}
N 2140 600 2170 600 {lab=GT}
N 2100 630 2100 660 {lab=VSS}
N 2100 600 2070 600 {lab=VSS}
N 2620 570 2620 540 {lab=EB}
N 2580 600 2550 600 {lab=G}
N 2620 630 2620 660 {lab=VSS}
N 2620 600 2650 600 {lab=VSS}
T {Equalizer low-pass path} -40 -440 0 0 0.6 0.6 {}
T {Stage 1 pair} 160 180 0 0 0.3 0.3 {}
T {Stage 1 loads} 160 -120 0 0 0.3 0.3 {}
T {Trim banks} 160 780 0 0 0.3 0.3 {}
T {Stage 2 pairs} 1760 180 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 3 0 {name=p1 lab=INP}
C {lab_pin.sym} 0 -260 3 0 {name=l1 sig_type=std_logic lab=INP}
C {ipin.sym} 120 -300 3 0 {name=p2 lab=INN}
C {lab_pin.sym} 120 -260 3 0 {name=l2 sig_type=std_logic lab=INN}
C {opin.sym} 240 -300 3 0 {name=p3 lab=OUTP}
C {lab_pin.sym} 240 -260 3 0 {name=l3 sig_type=std_logic lab=OUTP}
C {opin.sym} 360 -300 3 0 {name=p4 lab=OUTN}
C {lab_pin.sym} 360 -260 3 0 {name=l4 sig_type=std_logic lab=OUTN}
C {iopin.sym} 480 -300 3 0 {name=p5 lab=VDD}
C {lab_pin.sym} 480 -260 3 0 {name=l5 sig_type=std_logic lab=VDD}
C {ipin.sym} 600 -300 3 0 {name=p6 lab=G}
C {lab_pin.sym} 600 -260 3 0 {name=l6 sig_type=std_logic lab=G}
C {ipin.sym} 720 -300 3 0 {name=p7 lab=GT}
C {lab_pin.sym} 720 -260 3 0 {name=l7 sig_type=std_logic lab=GT}
C {ipin.sym} 840 -300 3 0 {name=p8 lab=P0}
C {lab_pin.sym} 840 -260 3 0 {name=l8 sig_type=std_logic lab=P0}
C {ipin.sym} 960 -300 3 0 {name=p9 lab=P1}
C {lab_pin.sym} 960 -260 3 0 {name=l9 sig_type=std_logic lab=P1}
C {ipin.sym} 1080 -300 3 0 {name=p10 lab=P2}
C {lab_pin.sym} 1080 -260 3 0 {name=l10 sig_type=std_logic lab=P2}
C {ipin.sym} 1200 -300 3 0 {name=p11 lab=P3}
C {lab_pin.sym} 1200 -260 3 0 {name=l11 sig_type=std_logic lab=P3}
C {iopin.sym} 1320 -300 3 0 {name=p12 lab=VSS}
C {lab_pin.sym} 1320 -260 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 300 0 0 {name=Q1P
model=npn13G2
spiceprefix=X
Nx=tcleval($::eq_lp_nx)
}
C {lab_pin.sym} 740 240 3 0 {name=l13 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 670 300 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 740 360 1 0 {name=l15 sig_type=std_logic lab=E1P}
C {lab_pin.sym} 770 300 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 300 0 1 {name=Q1N
model=npn13G2
spiceprefix=X
Nx=tcleval($::eq_lp_nx)
}
C {lab_pin.sym} 1260 240 3 0 {name=l17 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 1330 300 2 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1260 360 1 0 {name=l19 sig_type=std_logic lab=E1N}
C {lab_pin.sym} 1230 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RD
w=tcleval($::eq_rd_w)
l=tcleval($::eq_rd_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 240 3 0 {name=l21 sig_type=std_logic lab=E1P}
C {lab_pin.sym} 1000 360 1 0 {name=l22 sig_type=std_logic lab=E1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=M1P
l=tcleval($::eq_unit_l)
w=tcleval($::eq_unit_w)
ng=2
m=tcleval($::eq_lp1_tail_m)
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 540 3 0 {name=l23 sig_type=std_logic lab=E1P}
C {lab_pin.sym} 670 600 0 0 {name=l24 sig_type=std_logic lab=G}
C {lab_pin.sym} 740 660 1 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 600 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 1 {name=M1N
l=tcleval($::eq_unit_l)
w=tcleval($::eq_unit_w)
ng=2
m=tcleval($::eq_lp1_tail_m)
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 540 3 0 {name=l27 sig_type=std_logic lab=E1N}
C {lab_pin.sym} 1330 600 2 0 {name=l28 sig_type=std_logic lab=G}
C {lab_pin.sym} 1260 660 1 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 600 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=RLP
w=tcleval($::eq_rlp_w)
l=tcleval($::eq_rlp_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 880 -60 3 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 60 1 0 {name=l32 sig_type=std_logic lab=S1P}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=RLN
w=tcleval($::eq_rlp_w)
l=tcleval($::eq_rlp_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1120 -60 3 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 60 1 0 {name=l34 sig_type=std_logic lab=S1N}
C {sg13g2_pr/cap_cmim.sym} 840 900 0 0 {name=CP0
model=cap_cmim
w=tcleval($::eq_trim_w)
l=tcleval($::eq_trim_w)
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 840 3 0 {name=l35 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 840 960 1 0 {name=l36 sig_type=std_logic lab=TP0}
C {sg13g2_pr/cap_cmim.sym} 640 900 0 0 {name=CP1
model=cap_cmim
w=tcleval($::eq_trim_w)
l=tcleval($::eq_trim_w)
m=2
spiceprefix=X
}
C {lab_pin.sym} 640 840 3 0 {name=l37 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 640 960 1 0 {name=l38 sig_type=std_logic lab=TP1}
C {sg13g2_pr/cap_cmim.sym} 440 900 0 0 {name=CP2
model=cap_cmim
w=tcleval($::eq_trim_w)
l=tcleval($::eq_trim_w)
m=4
spiceprefix=X
}
C {lab_pin.sym} 440 840 3 0 {name=l39 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 440 960 1 0 {name=l40 sig_type=std_logic lab=TP2}
C {sg13g2_pr/cap_cmim.sym} 240 900 0 0 {name=CP3
model=cap_cmim
w=tcleval($::eq_trim_w)
l=tcleval($::eq_trim_w)
m=8
spiceprefix=X
}
C {lab_pin.sym} 240 840 3 0 {name=l41 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 240 960 1 0 {name=l42 sig_type=std_logic lab=TP3}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1140 0 0 {name=SP0
l=0.13u
w=tcleval($::eq_psw_w)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 840 1080 3 0 {name=l43 sig_type=std_logic lab=TP0}
C {lab_pin.sym} 770 1140 0 0 {name=l44 sig_type=std_logic lab=P0}
C {lab_pin.sym} 840 1200 1 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1140 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1140 0 0 {name=SP1
l=0.13u
w=tcleval($::eq_psw_w)
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 1080 3 0 {name=l47 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 570 1140 0 0 {name=l48 sig_type=std_logic lab=P1}
C {lab_pin.sym} 640 1200 1 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 1140 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1140 0 0 {name=SP2
l=0.13u
w=tcleval($::eq_psw_w)
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1080 3 0 {name=l51 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 370 1140 0 0 {name=l52 sig_type=std_logic lab=P2}
C {lab_pin.sym} 440 1200 1 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 1140 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1140 0 0 {name=SP3
l=0.13u
w=tcleval($::eq_psw_w)
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 1080 3 0 {name=l55 sig_type=std_logic lab=TP3}
C {lab_pin.sym} 170 1140 0 0 {name=l56 sig_type=std_logic lab=P3}
C {lab_pin.sym} 240 1200 1 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 1140 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1160 900 0 0 {name=CN0
model=cap_cmim
w=tcleval($::eq_trim_w)
l=tcleval($::eq_trim_w)
m=1
spiceprefix=X
}
C {lab_pin.sym} 1160 840 3 0 {name=l59 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 1160 960 1 0 {name=l60 sig_type=std_logic lab=TN0}
C {sg13g2_pr/cap_cmim.sym} 1360 900 0 0 {name=CN1
model=cap_cmim
w=tcleval($::eq_trim_w)
l=tcleval($::eq_trim_w)
m=2
spiceprefix=X
}
C {lab_pin.sym} 1360 840 3 0 {name=l61 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 1360 960 1 0 {name=l62 sig_type=std_logic lab=TN1}
C {sg13g2_pr/cap_cmim.sym} 1560 900 0 0 {name=CN2
model=cap_cmim
w=tcleval($::eq_trim_w)
l=tcleval($::eq_trim_w)
m=4
spiceprefix=X
}
C {lab_pin.sym} 1560 840 3 0 {name=l63 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 1560 960 1 0 {name=l64 sig_type=std_logic lab=TN2}
C {sg13g2_pr/cap_cmim.sym} 1760 900 0 0 {name=CN3
model=cap_cmim
w=tcleval($::eq_trim_w)
l=tcleval($::eq_trim_w)
m=8
spiceprefix=X
}
C {lab_pin.sym} 1760 840 3 0 {name=l65 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 1760 960 1 0 {name=l66 sig_type=std_logic lab=TN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1140 0 1 {name=SN0
l=0.13u
w=tcleval($::eq_psw_w)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1080 3 0 {name=l67 sig_type=std_logic lab=TN0}
C {lab_pin.sym} 1230 1140 2 0 {name=l68 sig_type=std_logic lab=P0}
C {lab_pin.sym} 1160 1200 1 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 1140 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1140 0 1 {name=SN1
l=0.13u
w=tcleval($::eq_psw_w)
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 1080 3 0 {name=l71 sig_type=std_logic lab=TN1}
C {lab_pin.sym} 1430 1140 2 0 {name=l72 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1360 1200 1 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1330 1140 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1140 0 1 {name=SN2
l=0.13u
w=tcleval($::eq_psw_w)
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1560 1080 3 0 {name=l75 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 1630 1140 2 0 {name=l76 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1560 1200 1 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1530 1140 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1140 0 1 {name=SN3
l=0.13u
w=tcleval($::eq_psw_w)
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1760 1080 3 0 {name=l79 sig_type=std_logic lab=TN3}
C {lab_pin.sym} 1830 1140 2 0 {name=l80 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1760 1200 1 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1730 1140 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1880 300 0 0 {name=QAP
model=npn13G2
spiceprefix=X
Nx=tcleval($::eq_lp_nx)
}
C {lab_pin.sym} 1900 240 3 0 {name=l83 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1830 300 0 0 {name=l84 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 1900 360 1 0 {name=l85 sig_type=std_logic lab=EA}
C {lab_pin.sym} 1930 300 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2120 300 0 1 {name=QAN
model=npn13G2
spiceprefix=X
Nx=tcleval($::eq_lp_nx)
}
C {lab_pin.sym} 2100 240 3 0 {name=l87 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2170 300 2 0 {name=l88 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 2100 360 1 0 {name=l89 sig_type=std_logic lab=EA}
C {lab_pin.sym} 2070 300 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2480 300 0 0 {name=QBP
model=npn13G2
spiceprefix=X
Nx=tcleval($::eq_lp_nx)
}
C {lab_pin.sym} 2500 240 3 0 {name=l91 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2430 300 0 0 {name=l92 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 2500 360 1 0 {name=l93 sig_type=std_logic lab=EB}
C {lab_pin.sym} 2530 300 2 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2720 300 0 1 {name=QBN
model=npn13G2
spiceprefix=X
Nx=tcleval($::eq_lp_nx)
}
C {lab_pin.sym} 2700 240 3 0 {name=l95 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2770 300 2 0 {name=l96 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 2700 360 1 0 {name=l97 sig_type=std_logic lab=EB}
C {lab_pin.sym} 2670 300 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 600 0 0 {name=MA
l=tcleval($::eq_unit_l)
w=tcleval($::eq_unit_w)
ng=2
m=tcleval($::eq_lp2_a_m)
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1900 540 3 0 {name=l99 sig_type=std_logic lab=EA}
C {lab_pin.sym} 1830 600 0 0 {name=l100 sig_type=std_logic lab=G}
C {lab_pin.sym} 1900 660 1 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1930 600 2 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 600 0 1 {name=MAT
l=tcleval($::eq_tune_l)
w=tcleval($::eq_tune_w)
ng=2
m=tcleval($::eq_lp2_tune_m)
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 540 3 0 {name=l103 sig_type=std_logic lab=EA}
C {lab_pin.sym} 2170 600 2 0 {name=l104 sig_type=std_logic lab=GT}
C {lab_pin.sym} 2100 660 1 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2070 600 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MB
l=tcleval($::eq_unit_l)
w=tcleval($::eq_unit_w)
ng=2
m=tcleval($::eq_lp2_b_m)
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 540 3 0 {name=l107 sig_type=std_logic lab=EB}
C {lab_pin.sym} 2550 600 0 0 {name=l108 sig_type=std_logic lab=G}
C {lab_pin.sym} 2620 660 1 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2650 600 2 0 {name=l110 sig_type=std_logic lab=VSS}
