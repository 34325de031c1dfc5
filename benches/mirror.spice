Mirror ratio at low drain voltage

* Source the reference current into the reference drain, as IBIAS enters the block
Vsupply vdd 0 {vdd}
Ibias vdd ref 100u

* Hold the output and the replica at the tail's drain voltage
Vdrain drain 0 {vd}
Vout drain out 0
Vrep drain rep 0

* Drive the gate so that the reference drain sits at the replica's drain voltage.
* Its output is clamped to the rails, as that of the block's bias amplifier would be.
Bloop g 0 V = min(max(1e4*(v(ref) - v(rep)), 0), v(vdd))

Xdut g ref out rep 0 mirror

* A second copy with a plain diode reference, for comparison
Idiode vdd gd 100u
Voutd drain outd 0
Vrepd drain repd 0
Xdiode gd gd outd repd 0 mirror

.control
op
let ratio = i(vout)/100u
let ratio_error_pct = 100*(ratio/4 - 1)
let diode_error_pct = 100*(i(voutd)/400u - 1)
let replica_error_pct = 100*(i(vrep)/i(vout) - 1)
let gate_v = v(g)
print ratio ratio_error_pct diode_error_pct replica_error_pct gate_v
.endc

.end
