v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -300 0 -260 {lab=VDD}
N 120 -300 120 -260 {lab=VSS}
N 240 -300 240 -260 {lab=INP}
N 360 -300 360 -260 {lab=INN}
N 480 -300 480 -260 {lab=OUTP}
N 600 -300 600 -260 {lab=OUTN}
N 720 -300 720 -260 {lab=IBIAS}
N 840 -300 840 -260 {lab=ITUNE}
N 960 -300 960 -260 {lab=Z0}
N 1080 -300 1080 -260 {lab=Z1}
N 1200 -300 1200 -260 {lab=Z2}
N 1320 -300 1320 -260 {lab=Z3}
N 1440 -300 1440 -260 {lab=Z4}
N 1560 -300 1560 -260 {lab=P0}
N 1680 -300 1680 -260 {lab=P1}
N 1800 -300 1800 -260 {lab=P2}
N 1920 -300 1920 -260 {lab=P3}
N 200 40 200 10 {lab=VDD}
N 200 160 200 190 {lab=VSS}
N 120 80 90 80 {lab=IBIAS}
N 120 100 90 100 {lab=ITUNE}
N 280 80 310 80 {lab=VB}
N 520 0 490 0 {lab=INP}
N 520 20 490 20 {lab=INN}
N 520 40 490 40 {lab=VB}
N 680 0 710 0 {lab=OUTP}
N 680 20 710 20 {lab=OUTN}
N 520 60 490 60 {lab=IBIAS}
N 520 80 490 80 {lab=Z0}
N 520 100 490 100 {lab=Z1}
N 520 120 490 120 {lab=Z2}
N 520 140 490 140 {lab=Z3}
N 520 160 490 160 {lab=Z4}
N 600 220 600 250 {lab=VSS}
N 920 20 890 20 {lab=INP}
N 920 40 890 40 {lab=INN}
N 1080 20 1110 20 {lab=OUTP}
N 1080 40 1110 40 {lab=OUTN}
N 1000 -20 1000 -50 {lab=VDD}
N 920 60 890 60 {lab=IBIAS}
N 920 80 890 80 {lab=ITUNE}
N 920 100 890 100 {lab=P0}
N 920 120 890 120 {lab=P1}
N 920 140 890 140 {lab=P2}
N 920 160 890 160 {lab=P3}
N 1000 220 1000 250 {lab=VSS}
N 1400 30 1400 0 {lab=VDD}
N 1400 90 1400 120 {lab=OUTP}
N 1560 30 1560 0 {lab=VDD}
N 1560 90 1560 120 {lab=OUTN}
T {Equalizer} -40 -440 0 0 0.6 0.6 {}
T {Summing loads} 1300 -120 0 0 0.3 0.3 {}
C {iopin.sym} 0 -300 3 0 {name=p1 lab=VDD}
C {lab_pin.sym} 0 -260 3 0 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} 120 -300 3 0 {name=p2 lab=VSS}
C {lab_pin.sym} 120 -260 3 0 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} 240 -300 3 0 {name=p3 lab=INP}
C {lab_pin.sym} 240 -260 3 0 {name=l3 sig_type=std_logic lab=INP}
C {ipin.sym} 360 -300 3 0 {name=p4 lab=INN}
C {lab_pin.sym} 360 -260 3 0 {name=l4 sig_type=std_logic lab=INN}
C {opin.sym} 480 -300 3 0 {name=p5 lab=OUTP}
C {lab_pin.sym} 480 -260 3 0 {name=l5 sig_type=std_logic lab=OUTP}
C {opin.sym} 600 -300 3 0 {name=p6 lab=OUTN}
C {lab_pin.sym} 600 -260 3 0 {name=l6 sig_type=std_logic lab=OUTN}
C {ipin.sym} 720 -300 3 0 {name=p7 lab=IBIAS}
C {lab_pin.sym} 720 -260 3 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {ipin.sym} 840 -300 3 0 {name=p8 lab=ITUNE}
C {lab_pin.sym} 840 -260 3 0 {name=l8 sig_type=std_logic lab=ITUNE}
C {ipin.sym} 960 -300 3 0 {name=p9 lab=Z0}
C {lab_pin.sym} 960 -260 3 0 {name=l9 sig_type=std_logic lab=Z0}
C {ipin.sym} 1080 -300 3 0 {name=p10 lab=Z1}
C {lab_pin.sym} 1080 -260 3 0 {name=l10 sig_type=std_logic lab=Z1}
C {ipin.sym} 1200 -300 3 0 {name=p11 lab=Z2}
C {lab_pin.sym} 1200 -260 3 0 {name=l11 sig_type=std_logic lab=Z2}
C {ipin.sym} 1320 -300 3 0 {name=p12 lab=Z3}
C {lab_pin.sym} 1320 -260 3 0 {name=l12 sig_type=std_logic lab=Z3}
C {ipin.sym} 1440 -300 3 0 {name=p13 lab=Z4}
C {lab_pin.sym} 1440 -260 3 0 {name=l13 sig_type=std_logic lab=Z4}
C {ipin.sym} 1560 -300 3 0 {name=p14 lab=P0}
C {lab_pin.sym} 1560 -260 3 0 {name=l14 sig_type=std_logic lab=P0}
C {ipin.sym} 1680 -300 3 0 {name=p15 lab=P1}
C {lab_pin.sym} 1680 -260 3 0 {name=l15 sig_type=std_logic lab=P1}
C {ipin.sym} 1800 -300 3 0 {name=p16 lab=P2}
C {lab_pin.sym} 1800 -260 3 0 {name=l16 sig_type=std_logic lab=P2}
C {ipin.sym} 1920 -300 3 0 {name=p17 lab=P3}
C {lab_pin.sym} 1920 -260 3 0 {name=l17 sig_type=std_logic lab=P3}
C {equalizer/eq_bias.sym} 200 100 0 0 {name=Xbias}
C {lab_pin.sym} 200 10 3 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 190 1 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 90 80 0 0 {name=l20 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 90 100 0 0 {name=l21 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 310 80 2 0 {name=l22 sig_type=std_logic lab=VB}
C {equalizer/eq_highpass.sym} 600 100 0 0 {name=Xhp}
C {lab_pin.sym} 490 0 0 0 {name=l23 sig_type=std_logic lab=INP}
C {lab_pin.sym} 490 20 0 0 {name=l24 sig_type=std_logic lab=INN}
C {lab_pin.sym} 490 40 0 0 {name=l25 sig_type=std_logic lab=VB}
C {lab_pin.sym} 710 0 2 0 {name=l26 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 710 20 2 0 {name=l27 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 490 60 0 0 {name=l28 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 490 80 0 0 {name=l29 sig_type=std_logic lab=Z0}
C {lab_pin.sym} 490 100 0 0 {name=l30 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 490 120 0 0 {name=l31 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 490 140 0 0 {name=l32 sig_type=std_logic lab=Z3}
C {lab_pin.sym} 490 160 0 0 {name=l33 sig_type=std_logic lab=Z4}
C {lab_pin.sym} 600 250 1 0 {name=l34 sig_type=std_logic lab=VSS}
C {equalizer/eq_lowpass.sym} 1000 100 0 0 {name=Xlp}
C {lab_pin.sym} 890 20 0 0 {name=l35 sig_type=std_logic lab=INP}
C {lab_pin.sym} 890 40 0 0 {name=l36 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1110 20 2 0 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1110 40 2 0 {name=l38 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1000 -50 3 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 890 60 0 0 {name=l40 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 890 80 0 0 {name=l41 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 890 100 0 0 {name=l42 sig_type=std_logic lab=P0}
C {lab_pin.sym} 890 120 0 0 {name=l43 sig_type=std_logic lab=P1}
C {lab_pin.sym} 890 140 0 0 {name=l44 sig_type=std_logic lab=P2}
C {lab_pin.sym} 890 160 0 0 {name=l45 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1000 250 1 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 60 0 0 {name=RLP
w=tcleval($::eq_rl_w)
l=tcleval($::eq_rl_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 0 3 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 120 1 0 {name=l48 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 1560 60 0 0 {name=RLN
w=tcleval($::eq_rl_w)
l=tcleval($::eq_rl_l)
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 0 3 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 120 1 0 {name=l50 sig_type=std_logic lab=OUTN}
