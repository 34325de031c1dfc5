Series RLC notch for the fit test

* Zeros of Ra against R, L and C in series: wn = 1/sqrt(LC), xi = (R/2) sqrt(C/L)
.param rs=179 ls=3.96n cs=100f ra=400
Vin in 0 dc 0 ac 1
Ra in notch {ra}
Rs notch tank1 {rs}
Ls tank1 tank2 {ls}
Cs tank2 0 {cs}

* Buffer into a pole near 60 GHz, so the response is strictly proper
Ebuffer drive 0 notch 0 1
Rp drive out 100
Cp out 0 26.5f

.control
set num_threads=1
ac dec 40 1e8 4e10
wrdata fit_rlc.dat v(out)
quit
.endc
.end
