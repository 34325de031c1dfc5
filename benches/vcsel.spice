* Reference VCSEL, second order

* The drive VCVS feeds a series R-L-C, whose capacitor voltage is buffered
* to the output, so wn = 1/sqrt(LC) and xi = (R/2) sqrt(C/L). The capacitor
* is fixed and L and R follow from wv_ghz and xi.
.subckt vcsel inp inn out wv_ghz=8 xi=0.45 gain=1
.param cvcsel=1p
.param wvcsel={6.283185307179586*wv_ghz*1e9}
.param lvcsel={1/(wvcsel*wvcsel*cvcsel)}
.param rvcsel={2*xi*sqrt(lvcsel/cvcsel)}
Edrive drive 0 inp inn {gain}
Rvcsel drive mid {rvcsel}
Lvcsel mid cap {lvcsel}
Cvcsel cap 0 {cvcsel}
Ebuffer out 0 cap 0 1
.ends vcsel
