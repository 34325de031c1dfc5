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
N 240 -230 240 -260 {lab=cm}
N 240 -170 240 -140 {lab=INP}
N 360 -230 360 -260 {lab=cm}
N 360 -170 360 -140 {lab=INN}
N 480 -330 480 -360 {lab=VDD}
N 480 -270 480 -240 {lab=bias_src}
N 480 -150 480 -180 {lab=bias_src}
N 480 -90 480 -60 {lab=IBIAS}
N 600 -330 600 -360 {lab=VDD}
N 600 -270 600 -240 {lab=tune_src}
N 600 -150 600 -180 {lab=tune_src}
N 600 -90 600 -60 {lab=ITUNE}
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
N 1360 370 1360 340 {lab=unit_drain}
N 1360 430 1360 460 {lab=0}
T {Equalizer supply testbench} -40 -500 0 0 0.6 0.6 {}
T {Switch codes} -40 80 0 0 0.3 0.3 {}
T {Output loads} 1860 -220 0 0 0.3 0.3 {}
C {vsource.sym} 0 -200 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -260 3 0 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} 0 -140 0 0 {name=l2 lab=0}
C {vsource.sym} 120 -200 0 0 {name=Vcm value="\{vdd-cm_drop\}" savecurrent=false}
C {lab_pin.sym} 120 -260 3 0 {name=l3 sig_type=std_logic lab=cm}
C {gnd.sym} 120 -140 0 0 {name=l4 lab=0}
C {res.sym} 240 -200 0 0 {name=Rsp
value=50
format="@name @pinlist @value"
footprint=1206
device=resistor}
C {lab_pin.sym} 240 -260 3 0 {name=l5 sig_type=std_logic lab=cm}
C {lab_pin.sym} 240 -140 1 0 {name=l6 sig_type=std_logic lab=INP}
C {res.sym} 360 -200 0 0 {name=Rsn
value=50
format="@name @pinlist @value"
footprint=1206
device=resistor}
C {lab_pin.sym} 360 -260 3 0 {name=l7 sig_type=std_logic lab=cm}
C {lab_pin.sym} 360 -140 1 0 {name=l8 sig_type=std_logic lab=INN}
C {vsource.sym} 480 -300 0 0 {name=Vbias value="0" savecurrent=false}
C {lab_pin.sym} 480 -360 3 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -240 1 0 {name=l10 sig_type=std_logic lab=bias_src}
C {bsource.sym} 480 -120 0 0 {name=Bibias VAR=I FUNC=100u*(temper+273.15)/300.15 m=1}
C {lab_pin.sym} 480 -180 3 0 {name=l11 sig_type=std_logic lab=bias_src}
C {lab_pin.sym} 480 -60 1 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {vsource.sym} 600 -300 0 0 {name=Vtune value="0" savecurrent=false}
C {lab_pin.sym} 600 -360 3 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -240 1 0 {name=l14 sig_type=std_logic lab=tune_src}
C {bsource.sym} 600 -120 0 0 {name=Bitune VAR=I FUNC=100u*(temper+273.15)/300.15 m=1}
C {lab_pin.sym} 600 -180 3 0 {name=l15 sig_type=std_logic lab=tune_src}
C {lab_pin.sym} 600 -60 1 0 {name=l16 sig_type=std_logic lab=ITUNE}
C {vsource.sym} 0 200 0 0 {name=Vz0 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 140 3 0 {name=l17 sig_type=std_logic lab=Z0}
C {gnd.sym} 0 260 0 0 {name=l18 lab=0}
C {vsource.sym} 120 200 0 0 {name=Vz1 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 120 140 3 0 {name=l19 sig_type=std_logic lab=Z1}
C {gnd.sym} 120 260 0 0 {name=l20 lab=0}
C {vsource.sym} 240 200 0 0 {name=Vz2 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 240 140 3 0 {name=l21 sig_type=std_logic lab=Z2}
C {gnd.sym} 240 260 0 0 {name=l22 lab=0}
C {vsource.sym} 360 200 0 0 {name=Vz3 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 360 140 3 0 {name=l23 sig_type=std_logic lab=Z3}
C {gnd.sym} 360 260 0 0 {name=l24 lab=0}
C {vsource.sym} 480 200 0 0 {name=Vz4 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 480 140 3 0 {name=l25 sig_type=std_logic lab=Z4}
C {gnd.sym} 480 260 0 0 {name=l26 lab=0}
C {vsource.sym} 660 200 0 0 {name=Vp0 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 660 140 3 0 {name=l27 sig_type=std_logic lab=P0}
C {gnd.sym} 660 260 0 0 {name=l28 lab=0}
C {vsource.sym} 780 200 0 0 {name=Vp1 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 780 140 3 0 {name=l29 sig_type=std_logic lab=P1}
C {gnd.sym} 780 260 0 0 {name=l30 lab=0}
C {vsource.sym} 900 200 0 0 {name=Vp2 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 900 140 3 0 {name=l31 sig_type=std_logic lab=P2}
C {gnd.sym} 900 260 0 0 {name=l32 lab=0}
C {vsource.sym} 1020 200 0 0 {name=Vp3 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 1020 140 3 0 {name=l33 sig_type=std_logic lab=P3}
C {gnd.sym} 1020 260 0 0 {name=l34 lab=0}
C {equalizer/equalizer.sym} 1500 0 0 0 {name=Xdut}
C {lab_pin.sym} 1500 -210 3 0 {name=l35 sig_type=std_logic lab=VDD}
C {gnd.sym} 1500 190 0 0 {name=l36 lab=0}
C {lab_pin.sym} 1380 -140 0 0 {name=l37 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1380 -120 0 0 {name=l38 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1380 -100 0 0 {name=l39 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1380 -80 0 0 {name=l40 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 1380 -60 0 0 {name=l41 sig_type=std_logic lab=Z0}
C {lab_pin.sym} 1380 -40 0 0 {name=l42 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 1380 -20 0 0 {name=l43 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 1380 0 0 0 {name=l44 sig_type=std_logic lab=Z3}
C {lab_pin.sym} 1380 20 0 0 {name=l45 sig_type=std_logic lab=Z4}
C {lab_pin.sym} 1380 40 0 0 {name=l46 sig_type=std_logic lab=P0}
C {lab_pin.sym} 1380 60 0 0 {name=l47 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1380 80 0 0 {name=l48 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1380 100 0 0 {name=l49 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1620 -140 2 0 {name=l50 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1620 -120 2 0 {name=l51 sig_type=std_logic lab=OUTN}
C {capa.sym} 1900 -100 0 0 {name=CLP
value=20f
format="@name @pinlist @value"
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1900 -160 3 0 {name=l52 sig_type=std_logic lab=OUTP}
C {gnd.sym} 1900 -40 0 0 {name=l53 lab=0}
C {capa.sym} 2020 -100 0 0 {name=CLN
value=20f
format="@name @pinlist @value"
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2020 -160 3 0 {name=l54 sig_type=std_logic lab=OUTN}
C {gnd.sym} 2020 -40 0 0 {name=l55 lab=0}
C {code.sym} 1900 120 0 0 {name=control only_toplevel=true value=".control
op
let idd_ma = -1000*i(vdd)
let vdd_pin_ma = -1000*(i(vdd) + i(vbias) + i(vtune))
print idd_ma vdd_pin_ma
let vce_hp_p = v(outn) - v(xdut.xhp.ep)
let vce_hp_n = v(outp) - v(xdut.xhp.en)
let vce_lp1_p = v(xdut.xlp.s1n) - v(xdut.xlp.e1p)
let vce_lp1_n = v(xdut.xlp.s1p) - v(xdut.xlp.e1n)
let vce_lp2_ap = v(outn) - v(xdut.xlp.ea)
let vce_lp2_an = v(outp) - v(xdut.xlp.ea)
let vce_lp2_bp = v(outp) - v(xdut.xlp.eb)
let vce_lp2_bn = v(outn) - v(xdut.xlp.eb)
let vce_max_v = vce_hp_p
if vce_hp_n > vce_max_v
  let vce_max_v = vce_hp_n
end
if vce_lp1_p > vce_max_v
  let vce_max_v = vce_lp1_p
end
if vce_lp1_n > vce_max_v
  let vce_max_v = vce_lp1_n
end
if vce_lp2_ap > vce_max_v
  let vce_max_v = vce_lp2_ap
end
if vce_lp2_an > vce_max_v
  let vce_max_v = vce_lp2_an
end
if vce_lp2_bp > vce_max_v
  let vce_max_v = vce_lp2_bp
end
if vce_lp2_bn > vce_max_v
  let vce_max_v = vce_lp2_bn
end
print vce_max_v
let vd_hp_p_v = v(xdut.xhp.ep)
let vd_hp_n_v = v(xdut.xhp.en)
let vd_lp1_p_v = v(xdut.xlp.e1p)
let vd_lp1_n_v = v(xdut.xlp.e1n)
let vd_lp2_a_v = v(xdut.xlp.ea)
let vd_lp2_b_v = v(xdut.xlp.eb)
let vd_ref_v = v(xdut.xbias.dref)
let vd_tune_v = v(xdut.xbias.dt)
let vd_vb_v = v(xdut.vb)
print vd_hp_p_v vd_hp_n_v vd_lp1_p_v vd_lp1_n_v vd_lp2_a_v vd_lp2_b_v vd_ref_v vd_tune_v vd_vb_v
* Hold each tail's drain above the saturation voltage of a unit that carries
* the same current, read from the bench's own reference units, whose names
* survive extraction
let vdss_unit_v = @n.xmunit_bias.nsg13_lv_nmos[vdss]
let vdss_tune_v = @n.xmunit_tune.nsg13_lv_nmos[vdss]
let vdss_lp2_a_v = vdss_unit_v
if vdss_tune_v > vdss_lp2_a_v
  let vdss_lp2_a_v = vdss_tune_v
end
print vdss_unit_v vdss_tune_v
let margin_hp_p_v = vd_hp_p_v - vdss_unit_v
let margin_hp_n_v = vd_hp_n_v - vdss_unit_v
let margin_lp1_p_v = vd_lp1_p_v - vdss_unit_v
let margin_lp1_n_v = vd_lp1_n_v - vdss_unit_v
let margin_lp2_a_v = vd_lp2_a_v - vdss_lp2_a_v
let margin_lp2_b_v = vd_lp2_b_v - vdss_unit_v
print margin_hp_p_v margin_hp_n_v margin_lp1_p_v margin_lp1_n_v margin_lp2_a_v margin_lp2_b_v
let tail_margin_min_v = margin_hp_p_v
if margin_hp_n_v < tail_margin_min_v
  let tail_margin_min_v = margin_hp_n_v
end
if margin_lp1_p_v < tail_margin_min_v
  let tail_margin_min_v = margin_lp1_p_v
end
if margin_lp1_n_v < tail_margin_min_v
  let tail_margin_min_v = margin_lp1_n_v
end
if margin_lp2_a_v < tail_margin_min_v
  let tail_margin_min_v = margin_lp2_a_v
end
if margin_lp2_b_v < tail_margin_min_v
  let tail_margin_min_v = margin_lp2_b_v
end
print tail_margin_min_v
.endc"}
C {code.sym} 1900 700 0 0 {name=cm_drop only_toplevel=true value="* Input common mode below VDD, 0.2 V nominal. A row may set it.
.param cm_drop=0.2"}
C {code.sym} 1900 420 0 0 {name=nodeset only_toplevel=true value="* Start the bias lines near their operating point. A current source into a gate
* line that is still off sends the first iterations far off, and the operating
* point then needs gmin stepping or fails.
.nodeset v(IBIAS)=0.65 v(ITUNE)=0.5"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=Munit_bias
l=tcleval($::eq_unit_l)
w=tcleval($::eq_unit_w)
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 370 3 0 {name=l92 sig_type=std_logic lab=unit_drain}
C {lab_pin.sym} 1480 400 0 0 {name=l93 sig_type=std_logic lab=IBIAS}
C {gnd.sym} 1520 430 0 0 {name=l94 lab=0}
C {gnd.sym} 1520 400 0 0 {name=l95 lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=Munit_tune
l=tcleval($::eq_tune_l)
w=tcleval($::eq_tune_w)
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 370 3 0 {name=l96 sig_type=std_logic lab=unit_drain}
C {lab_pin.sym} 1680 400 0 0 {name=l97 sig_type=std_logic lab=ITUNE}
C {gnd.sym} 1720 430 0 0 {name=l98 lab=0}
C {gnd.sym} 1720 400 0 0 {name=l99 lab=0}
C {vsource.sym} 1360 400 0 0 {name=Vunit value=0.6 savecurrent=false}
C {lab_pin.sym} 1360 340 3 0 {name=l100 sig_type=std_logic lab=unit_drain}
C {gnd.sym} 1360 460 0 0 {name=l101 lab=0}
