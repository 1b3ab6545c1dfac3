* hvaoi21_x1: Y = !((A1 & A2) | B1)
.SUBCKT hvaoi21_x1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 n1 A1 VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MN1 Y A2 n1 VSS sg13_hv_nmos W=0.60u L=0.45u
MN2 Y B1 VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP0 p1 A1 VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MP1 p1 A2 VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MP2 Y B1 p1 VDD sg13_hv_pmos W=0.78u L=0.40u
.ENDS
