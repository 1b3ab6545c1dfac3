* hvtap: ptap on VSS and ntap on VDD, no devices
.SUBCKT hvtap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
