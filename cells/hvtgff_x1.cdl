* hvtgff_x1: Q = D at rising CLK, QB = !Q
.SUBCKT hvtgff_x1 CLK D Q QB VDD VSS
*.PININFO CLK:I D:I Q:O QB:O VDD:B VSS:B
* clock
MN0_0 clkb CLK VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP0_0 clkb CLK VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MN1_0 clkp clkb VSS VSS sg13_hv_nmos W=0.40u L=0.45u
MP1_0 clkp clkb VDD VDD sg13_hv_pmos W=0.60u L=0.40u
* data input
MN2_0 db D VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP2_0 db D VDD VDD sg13_hv_pmos W=0.78u L=0.40u
* master, open while CLK is low
MN3_0 m1 clkb db VSS sg13_hv_nmos W=0.60u L=0.45u
MP3_0 m1 clkp db VDD sg13_hv_pmos W=0.78u L=0.40u
MN4_0 m2 m1 VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MN4_1 m2 m1 VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP4_0 m2 m1 VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MP4_1 m2 m1 VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MN5_0 m1 clkp m1n VSS sg13_hv_nmos W=0.30u L=0.45u
MN6_0 m1n m2 VSS VSS sg13_hv_nmos W=0.30u L=0.45u
MP5_0 m1 clkb m1p VDD sg13_hv_pmos W=0.40u L=0.40u
MP6_0 m1p m2 VDD VDD sg13_hv_pmos W=0.40u L=0.40u
* slave, open while CLK is high
MN7_0 s1 clkp m2 VSS sg13_hv_nmos W=0.60u L=0.45u
MP7_0 s1 clkb m2 VDD sg13_hv_pmos W=0.78u L=0.40u
MN8_0 s2 s1 VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP8_0 s2 s1 VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MN9_0 s1 clkb s1n VSS sg13_hv_nmos W=0.30u L=0.45u
MN10_0 s1n s2 VSS VSS sg13_hv_nmos W=0.30u L=0.45u
MP9_0 s1 clkp s1p VDD sg13_hv_pmos W=0.40u L=0.40u
MP10_0 s1p s2 VDD VDD sg13_hv_pmos W=0.40u L=0.40u
* outputs
MN11_0 QB s1 VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MN11_1 QB s1 VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP11_0 QB s1 VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MP11_1 QB s1 VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MN12_0 Q s2 VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MN12_1 Q s2 VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP12_0 Q s2 VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MP12_1 Q s2 VDD VDD sg13_hv_pmos W=0.78u L=0.40u
.ENDS
