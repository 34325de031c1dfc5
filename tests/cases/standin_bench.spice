* Stand-in equalizer for the bench scripts
* The stand-in of standin_equalizer.spice with two changes. Its whole gain is
* proportional to absolute temperature, so a response at 0.1 GHz reads the
* temperature of its run. A differential offset of -50 mV at 0 s decays with
* 2 ns, so the output still settles during the first judged PRBS7 period of
* the eye bench and that period differs from the next.
.subckt equalizer VDD VSS INP INN OUTP OUTN IBIAS ITUNE Z0 Z1 Z2 Z3 Z4 P0 P1 P2 P3
Xbias VDD VSS IBIAS ITUNE VB eq_bias
Xhp INP INN VB OUTP OUTN IBIAS Z0 Z1 Z2 Z3 Z4 VSS eq_highpass
Xlp INP INN OUTP OUTN VDD IBIAS ITUNE P0 P1 P2 P3 VSS eq_lowpass
RLP VDD OUTP 100
RLN VDD OUTN 100
COP OUTP VSS 30f
CON OUTN VSS 30f
BSETTLE OUTP OUTN I=250u*exp(-time/2n)
.ends

* Bias lines and the base voltage
.subckt eq_bias VDD VSS IBIAS ITUNE VB
RIBIAS IBIAS VSS 6.5k
RITUNE ITUNE VSS 5k
EVB VB VSS VDD VSS 0.8
.ends

* Passive network into a PTAT transconductor of one zero and one pole
.subckt eq_highpass INP INN VB OUTP OUTN G Z0 Z1 Z2 Z3 Z4 VSS
R1P INP BP 1k
C1P INP BP 79.6f
R2P BP VB 100
R1N INN BN 1k
C1N INN BN 79.6f
R2N BN VB 100
ECOPY COPY VSS BP BN 1
BRS COPY TAP I=v(COPY,TAP)*(1+(v(Z0)+2*v(Z1)+4*v(Z2)+8*v(Z3)+16*v(Z4))/(31*1.5))/1000
CS COPY TAP 39.8f
RE TAP VSS 100
BOUT OUTN OUTP I=10m*v(TAP,VSS)*(temper+273.15)/300.15
.ends

* Stage 1 into s1p and s1n, then a gain in proportion to v(GT), which the
* bench's PTAT ITUNE source makes PTAT
.subckt eq_lowpass INP INN OUTP OUTN VDD G GT P0 P1 P2 P3 VSS
GS1 S1N S1P INP INN 5m
RS1P VDD S1P 200
RS1N VDD S1N 200
CS1P S1P VSS 20f
CS1N S1N VSS 20f
BOUT OUTN OUTP I=2m*v(GT,VSS)*v(S1P,S1N)
.ends
