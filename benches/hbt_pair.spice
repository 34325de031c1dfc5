HBT pair offset and transconductance

* Feed 1.5 mA into each collector
Vsupply vdd 0 {vdd}
Iload1 vdd hold1 1.5m
Vcsense1 hold1 c1 0
Chold1 hold1 0 1
Iload2 vdd c2 1.5m

* Drive each base 0.17 V below its collector, so VCE is near 1 V
Eservo1 drive1 0 hold1 0 1
Vshift1 drive1 shift1 0.17
Lopen1 shift1 b1 1k
Eservo2 drive2 0 c2 0 1
Vshift2 drive2 b2 0.17

* Apply the test signal to the base of device A only
Cdrive1 b1 ac1 1
Vac ac1 0 dc 0 ac 1

Xdut c1 b1 0 c2 b2 0 0 hbt_pair

.control
op
let vbe_diff_mv = 1000*(v(b1)-v(b2))
print vbe_diff_mv

* Measure above the self-heating pole near 30 MHz. Below it, ngspice's AC
* result disagrees with the DC slope when the kit's self-heating is on.
ac lin 1 1g 1g
let gm_ms = 1000*real(i(vcsense1)/v(b1))
print gm_ms
.endc

.end
