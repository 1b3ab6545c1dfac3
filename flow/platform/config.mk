# OpenROAD-flow-scripts platform of the SWALE library: the kit's technology LEF, KLayout
# technology and RC rules where they are installed, and the library's own LEF, Liberty and GDS

SWALE_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
SWALE_LEF_DIR ?= $(SWALE_ROOT)/lef
SWALE_LIB_DIR ?= $(SWALE_ROOT)/lib
SWALE_GDS_DIR ?= $(SWALE_ROOT)/build/gds
SWALE_CELLS ?= hvinv_x1 hvaoi21_x1 hvdptpl_x1 hvtap hvfill
SWALE_CORNER ?= typ_3p30V_25C
export SWALE_ROOT SWALE_LEF_DIR SWALE_LIB_DIR SWALE_GDS_DIR

KIT_DIR = $(PDK_ROOT)/ihp-sg13g2
KIT_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2

export PROCESS = 130
export TECH_LEF = $(KIT_DIR)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF = $(SWALE_LEF_DIR)/swale_sites.lef
export ADDITIONAL_LEFS = $(foreach cell,$(SWALE_CELLS),$(SWALE_LEF_DIR)/$(cell).lef)
export LIB_FILES = $(SWALE_LIB_DIR)/swale_hv_$(SWALE_CORNER).lib
export GDS_FILES = $(foreach cell,$(SWALE_CELLS),$(SWALE_GDS_DIR)/$(cell).gds)

# every file the flow reads from the library or the kit must be there; swale.block checks
# their contents before the flow starts
$(foreach file,$(TECH_LEF) $(SC_LEF) $(ADDITIONAL_LEFS) $(LIB_FILES) $(GDS_FILES),\
  $(if $(wildcard $(file)),,$(error SWALE platform: missing $(file))))

# no buffer, no tie cell and no antenna diode in the library yet
export DONT_USE_CELLS =
export TIEHI_CELL_AND_PORT =
export TIELO_CELL_AND_PORT =
export MIN_BUF_CELL_AND_PORTS =
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export SKIP_CTS_REPAIR_TIMING = 1

# floorplan
export PLACE_SITE = swale_hv
export ADDITIONAL_SITES = swale_hv_dbl
export TAPCELL_TCL = $(SWALE_ROOT)/flow/platform/tapcell.tcl
export TAP_CELL_NAME = hvtap
export PDN_TCL = $(SWALE_ROOT)/flow/platform/pdn.tcl
export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal2
export PLACE_DENSITY ?= 0.60

# every gap of one to three sites breaks pSD.b, TGO.e or NW.b, so the one-site filler fills all
export FILL_CELLS = hvfill

# route
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(SWALE_ROOT)/flow/platform/fastroute.tcl
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules

# final
export KLAYOUT_TECH_FILE = $(KIT_DIR)/libs.tech/klayout/tech/sg13g2.lyt
export KLAYOUT_LAYER_FILE = $(KIT_DIR)/libs.tech/klayout/tech/sg13g2.lyp
export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
