* hvinv_x1 with its output port left out of the subcircuit line
.subckt hvinv_x1 A VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=0.78u l=0.4u
.ends hvinv_x1
