v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -230 0 -260 {lab=VDD}
N 0 -170 0 -140 {lab=0}
N 120 -230 120 -260 {lab=cm}
N 120 -170 120 -140 {lab=0}
N 240 -230 240 -260 {lab=src_p}
N 240 -170 240 -140 {lab=cm}
N 420 -230 420 -260 {lab=inn_s}
N 420 -170 420 -140 {lab=cm}
N 380 -220 350 -220 {lab=inp_s}
N 380 -180 350 -180 {lab=cm}
N 540 -230 540 -260 {lab=inp_s}
N 540 -170 540 -140 {lab=INP}
N 660 -230 660 -260 {lab=inn_s}
N 660 -170 660 -140 {lab=INN}
N 780 -230 780 -260 {lab=VDD}
N 780 -170 780 -140 {lab=IBIAS}
N 900 -230 900 -260 {lab=VDD}
N 900 -170 900 -140 {lab=ITUNE}
N 0 170 0 140 {lab=Z0}
N 0 230 0 260 {lab=0}
N 120 170 120 140 {lab=Z1}
N 120 230 120 260 {lab=0}
N 240 170 240 140 {lab=Z2}
N 240 230 240 260 {lab=0}
N 360 170 360 140 {lab=Z3}
N 360 230 360 260 {lab=0}
N 480 170 480 140 {lab=Z4}
N 480 230 480 260 {lab=0}
N 660 170 660 140 {lab=P0}
N 660 230 660 260 {lab=0}
N 780 170 780 140 {lab=P1}
N 780 230 780 260 {lab=0}
N 900 170 900 140 {lab=P2}
N 900 230 900 260 {lab=0}
N 1020 170 1020 140 {lab=P3}
N 1020 230 1020 260 {lab=0}
N 1500 -180 1500 -210 {lab=VDD}
N 1500 160 1500 190 {lab=0}
N 1410 -140 1380 -140 {lab=INP}
N 1410 -120 1380 -120 {lab=INN}
N 1410 -100 1380 -100 {lab=IBIAS}
N 1410 -80 1380 -80 {lab=ITUNE}
N 1410 -60 1380 -60 {lab=Z0}
N 1410 -40 1380 -40 {lab=Z1}
N 1410 -20 1380 -20 {lab=Z2}
N 1410 0 1380 0 {lab=Z3}
N 1410 20 1380 20 {lab=Z4}
N 1410 40 1380 40 {lab=P0}
N 1410 60 1380 60 {lab=P1}
N 1410 80 1380 80 {lab=P2}
N 1410 100 1380 100 {lab=P3}
N 1590 -140 1620 -140 {lab=OUTP}
N 1590 -120 1620 -120 {lab=OUTN}
N 1900 -130 1900 -160 {lab=OUTP}
N 1900 -70 1900 -40 {lab=0}
N 2020 -130 2020 -160 {lab=OUTN}
N 2020 -70 2020 -40 {lab=0}
N 1900 230 1870 230 {lab=OUTP}
N 1900 250 1870 250 {lab=OUTN}
N 2020 240 2050 240 {lab=light}
N 1900 430 1870 430 {lab=inp_s}
N 1900 450 1870 450 {lab=inn_s}
N 2020 440 2050 440 {lab=direct}
N 1020 -230 1020 -260 {lab=itune_set}
N 1020 -170 1020 -140 {lab=0}
T {Equalizer eye testbench} -40 -500 0 0 0.6 0.6 {}
T {Switch codes} -40 80 0 0 0.3 0.3 {}
T {Output loads} 1860 -220 0 0 0.3 0.3 {}
T {Reference VCSEL} 1860 160 0 0 0.3 0.3 {}
C {vsource.sym} 0 -200 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -260 3 0 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} 0 -140 0 0 {name=l2 lab=0}
C {vsource.sym} 120 -200 0 0 {name=Vcm value="\{vdd-cm_drop\}" savecurrent=false}
C {lab_pin.sym} 120 -260 3 0 {name=l3 sig_type=std_logic lab=cm}
C {gnd.sym} 120 -140 0 0 {name=l4 lab=0}
C {vsource.sym} 240 -200 0 0 {name=Vin value="dc 0 ac 0.5" savecurrent=false}
C {lab_pin.sym} 240 -260 3 0 {name=l5 sig_type=std_logic lab=src_p}
C {lab_pin.sym} 240 -140 1 0 {name=l6 sig_type=std_logic lab=cm}
C {vcvs.sym} 420 -200 0 0 {name=Ein value=-1}
C {lab_pin.sym} 420 -260 3 0 {name=l7 sig_type=std_logic lab=inn_s}
C {lab_pin.sym} 420 -140 1 0 {name=l8 sig_type=std_logic lab=cm}
C {lab_pin.sym} 350 -220 0 0 {name=l9 sig_type=std_logic lab=inp_s}
C {lab_pin.sym} 350 -180 0 0 {name=l10 sig_type=std_logic lab=cm}
C {res.sym} 540 -200 0 0 {name=Rsp
value=50
format="@name @pinlist @value"
footprint=1206
device=resistor}
C {lab_pin.sym} 540 -260 3 0 {name=l11 sig_type=std_logic lab=inp_s}
C {lab_pin.sym} 540 -140 1 0 {name=l12 sig_type=std_logic lab=INP}
C {res.sym} 660 -200 0 0 {name=Rsn
value=50
format="@name @pinlist @value"
footprint=1206
device=resistor}
C {lab_pin.sym} 660 -260 3 0 {name=l13 sig_type=std_logic lab=inn_s}
C {lab_pin.sym} 660 -140 1 0 {name=l14 sig_type=std_logic lab=INN}
C {bsource.sym} 780 -200 0 0 {name=Bibias VAR=I FUNC=100u*(temper+273.15)/300.15 m=1}
C {lab_pin.sym} 780 -260 3 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -140 1 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {bsource.sym} 900 -200 0 0 {name=Bitune VAR=I FUNC=1e-6*v(itune_set)*(temper+273.15)/300.15 m=1}
C {lab_pin.sym} 900 -260 3 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -140 1 0 {name=l18 sig_type=std_logic lab=ITUNE}
C {vsource.sym} 0 200 0 0 {name=Vz0 value="0" savecurrent=false}
C {lab_pin.sym} 0 140 3 0 {name=l19 sig_type=std_logic lab=Z0}
C {gnd.sym} 0 260 0 0 {name=l20 lab=0}
C {vsource.sym} 120 200 0 0 {name=Vz1 value="0" savecurrent=false}
C {lab_pin.sym} 120 140 3 0 {name=l21 sig_type=std_logic lab=Z1}
C {gnd.sym} 120 260 0 0 {name=l22 lab=0}
C {vsource.sym} 240 200 0 0 {name=Vz2 value="0" savecurrent=false}
C {lab_pin.sym} 240 140 3 0 {name=l23 sig_type=std_logic lab=Z2}
C {gnd.sym} 240 260 0 0 {name=l24 lab=0}
C {vsource.sym} 360 200 0 0 {name=Vz3 value="0" savecurrent=false}
C {lab_pin.sym} 360 140 3 0 {name=l25 sig_type=std_logic lab=Z3}
C {gnd.sym} 360 260 0 0 {name=l26 lab=0}
C {vsource.sym} 480 200 0 0 {name=Vz4 value="0" savecurrent=false}
C {lab_pin.sym} 480 140 3 0 {name=l27 sig_type=std_logic lab=Z4}
C {gnd.sym} 480 260 0 0 {name=l28 lab=0}
C {vsource.sym} 660 200 0 0 {name=Vp0 value="0" savecurrent=false}
C {lab_pin.sym} 660 140 3 0 {name=l29 sig_type=std_logic lab=P0}
C {gnd.sym} 660 260 0 0 {name=l30 lab=0}
C {vsource.sym} 780 200 0 0 {name=Vp1 value="0" savecurrent=false}
C {lab_pin.sym} 780 140 3 0 {name=l31 sig_type=std_logic lab=P1}
C {gnd.sym} 780 260 0 0 {name=l32 lab=0}
C {vsource.sym} 900 200 0 0 {name=Vp2 value="0" savecurrent=false}
C {lab_pin.sym} 900 140 3 0 {name=l33 sig_type=std_logic lab=P2}
C {gnd.sym} 900 260 0 0 {name=l34 lab=0}
C {vsource.sym} 1020 200 0 0 {name=Vp3 value="0" savecurrent=false}
C {lab_pin.sym} 1020 140 3 0 {name=l35 sig_type=std_logic lab=P3}
C {gnd.sym} 1020 260 0 0 {name=l36 lab=0}
C {equalizer/equalizer.sym} 1500 0 0 0 {name=Xdut}
C {lab_pin.sym} 1500 -210 3 0 {name=l37 sig_type=std_logic lab=VDD}
C {gnd.sym} 1500 190 0 0 {name=l38 lab=0}
C {lab_pin.sym} 1380 -140 0 0 {name=l39 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1380 -120 0 0 {name=l40 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1380 -100 0 0 {name=l41 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1380 -80 0 0 {name=l42 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 1380 -60 0 0 {name=l43 sig_type=std_logic lab=Z0}
C {lab_pin.sym} 1380 -40 0 0 {name=l44 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 1380 -20 0 0 {name=l45 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 1380 0 0 0 {name=l46 sig_type=std_logic lab=Z3}
C {lab_pin.sym} 1380 20 0 0 {name=l47 sig_type=std_logic lab=Z4}
C {lab_pin.sym} 1380 40 0 0 {name=l48 sig_type=std_logic lab=P0}
C {lab_pin.sym} 1380 60 0 0 {name=l49 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1380 80 0 0 {name=l50 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1380 100 0 0 {name=l51 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1620 -140 2 0 {name=l52 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1620 -120 2 0 {name=l53 sig_type=std_logic lab=OUTN}
C {capa.sym} 1900 -100 0 0 {name=CLP
value=20f
format="@name @pinlist @value"
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1900 -160 3 0 {name=l54 sig_type=std_logic lab=OUTP}
C {gnd.sym} 1900 -40 0 0 {name=l55 lab=0}
C {capa.sym} 2020 -100 0 0 {name=CLN
value=20f
format="@name @pinlist @value"
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2020 -160 3 0 {name=l56 sig_type=std_logic lab=OUTN}
C {gnd.sym} 2020 -40 0 0 {name=l57 lab=0}
C {vcsel.sym} 1960 240 0 0 {name=Xvcsel wv_ghz=\{vcsel_wn_ghz\} xi=\{vcsel_xi\}}
C {lab_pin.sym} 1870 230 0 0 {name=l58 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1870 250 0 0 {name=l59 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2050 240 2 0 {name=l60 sig_type=std_logic lab=light}
C {code.sym} 1900 420 0 0 {name=nodeset only_toplevel=true value="* Start the bias lines near their operating point. A current source into a gate
* line that is still off sends the first iterations far off, and the operating
* point then needs gmin stepping or fails.
.nodeset v(IBIAS)=0.65 v(ITUNE)=0.5"}
C {code.sym} 1900 600 0 0 {name=vcsel_params only_toplevel=true value="* The VCSEL of the bench, the reference by default. benches/cascade.tcl sets
* these lines from SIGNOFF_VCSEL_WN_GHZ and SIGNOFF_VCSEL_XI where signoff sets them.
.param vcsel_wn_ghz=8
.param vcsel_xi=0.45

* Input common mode below VDD, 0.2 V nominal, 0.1 and 0.3 V at the ends of its
* range; benches/eye.tcl sets it from SIGNOFF_CM_DROP where signoff sets it.
.param cm_drop=0.2"}
C {vsource.sym} 1020 -200 0 0 {name=Vitune value=0 savecurrent=false}
C {lab_pin.sym} 1020 -260 3 0 {name=l90 sig_type=std_logic lab=itune_set}
C {gnd.sym} 1020 -140 0 0 {name=l91 lab=0}
C {vcsel.sym} 1960 440 0 0 {name=Xdirect wv_ghz=\{vcsel_wn_ghz\} xi=\{vcsel_xi\}}
C {lab_pin.sym} 1870 430 0 0 {name=l70 sig_type=std_logic lab=inp_s}
C {lab_pin.sym} 1870 450 0 0 {name=l71 sig_type=std_logic lab=inn_s}
C {lab_pin.sym} 2050 440 2 0 {name=l72 sig_type=std_logic lab=direct}
C {code.sym} 1900 800 0 0 {name=bit_stream only_toplevel=true value="* Bit stream in series with the AC source. benches/eye.tcl writes Vbits,
* whose levels are -1 and 1, so the source swings eye_vpp peak to peak
* differential; Vbits starts at 0, so the operating point and the AC runs
* of the calibration see no offset.
Ebits inp_s src_p bits 0 \{eye_vpp/4\}
.param eye_vpp=0.1"}
