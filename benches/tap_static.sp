* hvtap static supply current
xdut vdd vss hvtap
vsup vdd 0 {vdd}
vgnd vss 0 0

* the extracted netlist holds wiring and devices but no well junction, so the
* NWell diode leakage is not part of this figure

.control
op
let idd_na = abs(i(vsup)) * 1e9
print idd_na
.endc
.end
