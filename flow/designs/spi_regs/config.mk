export DESIGN_NAME = spi_regs
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR ?= $(abspath $(dir $(DESIGN_CONFIG))../../platform)
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))spi_regs.v
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc

# read by swale.block: the clock port, and the first flops of the synchronisers, which go untimed
export SWALE_CLOCK_PORT = clk
export SWALE_ASYNCHRONOUS = r_*_meta/D r_*_meta/DB

# core on the 0.48 um site grid and a whole number of 3.78 um rows, 42 rows of 334 sites
export DIE_AREA = 0 0 169.92 166.32
export CORE_AREA = 4.8 3.78 165.12 162.54
