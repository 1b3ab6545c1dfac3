export DESIGN_NAME = shift2
export PLATFORM = ihp-sg13g2
export SDC_FILE = $(dir $(DESIGN_CONFIG))shift2.sdc
export DIE_AREA = 0 0 48.0 45.36
export CORE_AREA = 4.8 3.78 43.2 41.58
