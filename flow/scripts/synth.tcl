yosys -import

set rtl $::env(SWALE_RTL)
set top $::env(SWALE_TOP)
set cells $::env(SWALE_CELLS)

foreach file $rtl {
  read_verilog -defer $file
}
foreach file $cells {
  read_verilog -lib $file
}
hierarchy -check -top $top
synth -top $top -flatten -noabc

# flops without set, reset or enable, since the latch has none
dfflegalize -cell {$_DFF_P_} 01
opt_clean

# abc -g AOI3 alone stops on an assertion in ABC's mapper, which needs a two-input gate; NOR
# is an hvaoi21_x1 with A1 and A2 joined, so the netlist still holds AOI3 and NOT alone
abc -g AOI3,NOR
opt_clean -purge

techmap -map $::env(SWALE_MAP)
opt_clean -purge
hierarchy -check -top $top
stat
write_json $::env(SWALE_JSON)
