* hvfill: rails, wells and implants, no devices
.SUBCKT hvfill VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
