* hvinv_x1 whose output is held at VDD, so no delay can be measured
.subckt hvinv_x1 A Y VDD VSS
X0 n1 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
X1 n1 A VDD VDD sg13_hv_pmos w=0.78u l=0.4u
R0 Y VDD 10
.ends hvinv_x1
