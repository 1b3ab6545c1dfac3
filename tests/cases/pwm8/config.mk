export DESIGN_NAME = pwm8
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))pwm8.v $(dir $(DESIGN_CONFIG))pwm8_counter.v
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc

export SWALE_CLOCK_PORT = pclk
export SWALE_ASYNCHRONOUS =

# core of 20 rows of 152 sites, which the synthesised cells fill to half
export DIE_AREA = 0 0 82.56 83.16
export CORE_AREA = 4.8 3.78 77.76 79.38
