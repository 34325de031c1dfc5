Resistor array ratio and switch resistance

* Hold the lower ends at 0.45 V, where the equalizer's emitters sit
Vlow low 0 0.45

* Drive 50 uA into each upper end
Ia 0 a1 50u
Ib 0 b1 50u
Ic 0 c1 50u

* Set the switch gates 1.05 V above their sources
Vgate gc low 1.05

Xdut a1 low b1 low c1 low gc 0 resistor_array

.control
op
let ra_ohm = (v(a1)-v(low))/50u
let rb_ohm = (v(b1)-v(low))/50u
let rc_ohm = (v(c1)-v(low))/50u
let ratio_ab = ra_ohm/rb_ohm
let mismatch_pct = 100*(ratio_ab-1)
print ra_ohm rb_ohm rc_ohm ratio_ab mismatch_pct

* Each of the two C units has its own switch, so one switch is twice the
* difference between C and A, which share their unit size and bias
let ron_ohm = 2*(rc_ohm-ra_ohm)
print ron_ohm
.endc

.end
