* hvinv_x1: Y = !A
.SUBCKT hvinv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP0 Y A VDD VDD sg13_hv_pmos W=0.78u L=0.40u
.ENDS
