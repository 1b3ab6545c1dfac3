* hvfill static supply current
xdut vdd vss hvfill
vsup vdd 0 {vdd}
vgnd vss 0 0

.control
op
let idd_na = abs(i(vsup)) * 1e9
print idd_na
.endc
.end
