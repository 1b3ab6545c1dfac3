* hvdptpl_x1: differential pass-transistor pulsed latch, Q = D and QB = !D taken on CLK rising
.SUBCKT hvdptpl_x1 CLK D DB Q QB VDD VSS
*.PININFO CLK:I D:I DB:I Q:O QB:O VDD:B VSS:B
* pulse delay chain; the pMOS at L = 0.45 um to lengthen the pulse
MN1 c1 CLK VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP1 c1 CLK VDD VDD sg13_hv_pmos W=0.78u L=0.45u
MN2 c2 c1 VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP2 c2 c1 VDD VDD sg13_hv_pmos W=0.78u L=0.45u
MN3 c3 c2 VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP3 c3 c2 VDD VDD sg13_hv_pmos W=0.78u L=0.45u
* pulse nand and driver; each CLK and c3 pair is its own series stack, as drawn
MN4_0 dclkb CLK n4a VSS sg13_hv_nmos W=0.60u L=0.45u
MN4_1 dclkb CLK n4b VSS sg13_hv_nmos W=0.60u L=0.45u
MN5_0 n4a c3 VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MN5_1 n4b c3 VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP4_0 dclkb CLK VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MP4_1 dclkb CLK VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MP5_0 dclkb c3 VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MP5_1 dclkb c3 VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MN6 dck dclkb VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP6_0 dck dclkb VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MP6_1 dck dclkb VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MP6_2 dck dclkb VDD VDD sg13_hv_pmos W=0.78u L=0.40u
* pass devices
MN7 A dck D VSS sg13_hv_nmos W=0.60u L=0.45u
MN8_0 B dck DB VSS sg13_hv_nmos W=0.60u L=0.45u
MN8_1 B dck DB VSS sg13_hv_nmos W=0.60u L=0.45u
* cross-coupled restore
MP7 A B VDD VDD sg13_hv_pmos W=0.30u L=0.40u
MP8 B A VDD VDD sg13_hv_pmos W=0.30u L=0.40u
* clocked keepers
MN9 A B fa VSS sg13_hv_nmos W=0.30u L=0.45u
MN10 fa dclkb VSS VSS sg13_hv_nmos W=0.30u L=0.45u
MN11 B A fb VSS sg13_hv_nmos W=0.30u L=0.45u
MN12 fb dclkb VSS VSS sg13_hv_nmos W=0.30u L=0.45u
* outputs
MN13_0 QB A VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MN13_1 QB A VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP13_0 QB A VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MP13_1 QB A VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MN14_0 Q B VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MN14_1 Q B VSS VSS sg13_hv_nmos W=0.60u L=0.45u
MP14_0 Q B VDD VDD sg13_hv_pmos W=0.78u L=0.40u
MP14_1 Q B VDD VDD sg13_hv_pmos W=0.78u L=0.40u
.ENDS
