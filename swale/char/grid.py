"""Table indices of the SWALE Liberty, chosen for 3.3 V thick-oxide cells."""

# input transition, 20% to 80%, ns
SLEWS_NS = (0.03, 0.08, 0.16, 0.32, 0.64, 1.28, 2.56)

# total output load, pF; the largest is about forty hvinv_x1 inputs with their wiring
LOADS_PF = (0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2)

# Verilog specify delays are read at this (transition, load) entry of the typical tables
SPECIFY_POINT = (2, 3)

# pin capacitance is taken with this input transition and output load
CAPACITANCE_POINT = (2, 3)

# slew thresholds and delay threshold, shares of the swing
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
DELAY_AT = 0.5
