* hvaoi21_x1 stand-in of resistors with unequal values, so that the power drawn from each
* source at an operating point can be told apart
.subckt hvaoi21_x1 A1 A2 B1 Y VDD VSS
ra1 A1 VSS 1meg
ra2 A2 VSS 2meg
rb1 B1 VSS 4meg
rvdd VDD VSS 8meg
ry Y VSS 1meg
.ends
