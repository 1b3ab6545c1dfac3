# SWALE: make builds the library views, make test tests them

PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DRAWN := hvinv_x1 hvaoi21_x1 hvtap hvfill hvdptpl_x1
CHARACTERISED := hvinv_x1 hvaoi21_x1 hvtap hvfill hvdptpl_x1
CORNERS := typ_3p30V_25C slow_3p00V_125C
TYPICAL := typ_3p30V_25C
SIGNOFF_CONFIG := signoff/swale.toml
STAGE := $(PY) -m swale.stages --log build/stages.tsv

.PHONY: all venv gds lef extract lib verilog views test unit crosscheck signoff pending clean \
	flexcell-trial block block-sta blocks noise datasheets compare compare-extract comparison

all: views

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet '.[test]'
	touch $@

gds: venv
	$(PY) -m swale.template template/swale_hv.toml --schematic $(DRAWN:%=cells/%.cdl)
	$(PY) -m swale.build build/gds $(DRAWN)

lef: gds
	$(PY) -m swale.lef --gds-dir build/gds --cdl-dir cells --template template/swale_hv.toml \
		--out build/lef $(DRAWN)

extract: gds
	signoff extract $(SIGNOFF_CONFIG) $(DRAWN)

# make test times the build and the characterisation apart, so it sets SKIP_BUILD here. The
# latch bench in the block's arrangement runs first, because the latch's constraints must
# enforce its window; the CLK max_transition is the least over the corners, so they run together.
lib: $(if $(SKIP_BUILD),venv,lef extract)
	@for corner in $(CORNERS); do \
		mkdir -p build/dptpl/$$corner && \
		$(PY) -m swale.dptpl sweep --corner $$corner --no-energy --from-ps -300 --to-ps 700 \
			--netlist build/extracted/hvdptpl_x1.spice --netlist build/extracted/hvinv_x1.spice \
			--out build/dptpl/$$corner > build/dptpl/$$corner/figures.txt || exit 1; \
	done
	$(PY) -m swale.dptpl lib $(CORNERS:%=--corner %) --out 'build/lib/swale_hv_{corner}.lib' \
		--min-out 'build/lib/swale_hv_{corner}_min.lib' \
		--joined-out 'build/lib/swale_hv_{corner}_joined.txt' \
		--window 'build/dptpl/{corner}/figures.txt' $(CHARACTERISED)
	$(PY) -m swale.dptpl.arrangement --liberty 'build/lib/swale_hv_{corner}.lib' \
		--figures 'build/dptpl/{corner}/figures.txt' $(CORNERS:%=--corner %) \
		--report build/lib/arrangement.txt
	$(PY) -m swale.dptpl.data_pins --liberty 'build/lib/swale_hv_{corner}.lib' \
		--figures 'build/dptpl/{corner}/figures.txt' $(CORNERS:%=--corner %) \
		--report build/lib/data_pins.txt

verilog: lib
	$(PY) -m swale.verilog build/verilog --liberty build/lib/swale_hv_$(TYPICAL).lib $(CHARACTERISED)

# copy the rebuilt views over the committed ones
views: lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

unit: venv
	@mkdir -p build/pytest
	$(PY) -m pytest -q --basetemp=build/pytest/unit --ignore=tests/crosscheck

# peak VDD current, charge and dI/dt of every drawn cell on each edge, on the extracted netlists, at
# the template's [noise] corner against its budget and at slow with none; a cell over a budget is
# printed as a miss and needs its swale-noise row in signoff/pending, and a run that can't finish
# fails
noise: $(if $(SKIP_BUILD),venv,extract)
	$(PY) -m swale.noise --second slow_3p00V_125C --netlists build/extracted --work build/noise \
		--report build/noise/report.txt --table build/noise/noise.tsv $(DRAWN)

# one page a drawn cell from the committed Liberty and LEF, the GDS, the noise report and the
# latch's comparison with hvtgff_x1, never rebuilding the Liberty. The pages are written to
# build/datasheets and the Markdown is copied to DATASHEET_DOC; a run that signoff's rebuilt
# check is to judge must set DATASHEET_DOC empty, or it compares the pages with their own copies.
DATASHEET_DOC ?= doc/datasheets

datasheets: $(if $(SKIP_BUILD),venv,noise comparison)
	$(PY) -m swale.datasheet $(CORNERS:%=--corner %) --liberty 'lib/swale_hv_{corner}.lib' \
		--lef-dir lef --gds-dir build/gds --noise build/noise/noise.tsv \
		--compare build/compare/compare.tsv --out build/datasheets $(DRAWN)
	$(if $(DATASHEET_DOC),mkdir -p $(DATASHEET_DOC) && cp $(DRAWN:%=build/datasheets/%.md) $(DATASHEET_DOC)/)

# second simulations and hand calculations against the rebuilt Liberty
crosscheck: venv
	@mkdir -p build/pytest
	$(PY) -m pytest -q --basetemp=build/pytest/crosscheck tests/crosscheck

# the routed block on the committed LEF and Liberty and the GDS of make gds; any design folder
# whose config.mk names its RTL, SDC, clock port and asynchronous endpoints, for example
# make block block-sta BLOCK_SOURCE=tests/cases/pwm8
BLOCK_SOURCE ?= flow/designs/spi_regs
BLOCK := $(notdir $(BLOCK_SOURCE))
BLOCK_DIR := build/block/$(BLOCK)
BLOCK_CORNERS := $(foreach c,$(CORNERS),--corner $(c):lib/swale_hv_$(c).lib:lib/swale_hv_$(c)_min.lib)
NUM_CORES ?= $(shell nproc)

block: $(if $(SKIP_BUILD),venv,gds)
	@mkdir -p $(BLOCK_DIR)
	$(PY) -m swale.block synth --design $(BLOCK_SOURCE) \
		--cell-model verilog/hvinv_x1.v verilog/hvaoi21_x1.v verilog/hvdptpl_x1.v \
		--tree-liberty lib/swale_hv_slow_3p00V_125C.lib $(BLOCK_CORNERS) \
		--work $(BLOCK_DIR)/synth --out $(BLOCK_DIR)/netlist.v --report $(BLOCK_DIR)/synth.txt
	$(PY) -m swale.block flow --config $(BLOCK_SOURCE)/config.mk --netlist $(BLOCK_DIR)/netlist.v \
		--work $(BLOCK_DIR)/orfs --cores $(NUM_CORES) --final $(BLOCK_DIR) \
		--report $(BLOCK_DIR)/flow.txt
	$(PY) -m swale.block placement --odb $(BLOCK_DIR)/6_final.odb --report $(BLOCK_DIR)/placement.txt

block-sta: venv
	$(PY) -m swale.block sta --design $(BLOCK_SOURCE) --netlist $(BLOCK_DIR)/6_final.v \
		--spef $(BLOCK_DIR)/6_final.spef $(BLOCK_CORNERS) \
		--figures 'build/dptpl/{corner}/figures.txt' --deck benches/dptpl.sp \
		--joined 'build/lib/swale_hv_{corner}_joined.txt' \
		--work $(BLOCK_DIR)/sta --report $(BLOCK_DIR)/sta.txt

signoff: lib verilog
	signoff run $(SIGNOFF_CONFIG)

# the comparison flop: not a release cell, so signoff/compare.toml judges it alone
COMPARE_CONFIG := signoff/compare.toml

compare-extract: venv
	$(PY) -m swale.template template/swale_hv.toml --schematic cells/hvtgff_x1.cdl
	$(PY) -m swale.build build/gds hvtgff_x1
	signoff extract $(COMPARE_CONFIG) hvtgff_x1

compare: compare-extract
	signoff run $(COMPARE_CONFIG)

# the latch against hvtgff_x1 on the latch bench, both on their extracted netlists; reported,
# never judged
comparison: $(if $(SKIP_BUILD),venv,extract compare-extract)
	$(PY) -m swale.dptpl.compare $(CORNERS:%=--corner %) --netlists build/extracted \
		--work build/compare --table build/compare/compare.tsv --report build/compare/report.txt

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the second design, written for the test, has another clock port, no asynchronous input and
# RTL in two files
SECOND_BLOCK := tests/cases/pwm8

# the GDS is made once here, not again by each design's make block
blocks: $(if $(SKIP_BUILD),venv,gds)
	$(MAKE) --no-print-directory block block-sta SKIP_BUILD=1
	$(MAKE) --no-print-directory block block-sta SKIP_BUILD=1 BLOCK_SOURCE=$(SECOND_BLOCK)

# each stage's time and ngspice decks beside the plan's budget, reported and never a gate;
# pending and the stage table are printed either way
test: venv
	@rm -f build/stages.tsv
	@$(STAGE) run unit $(MAKE) --no-print-directory unit
	@$(STAGE) run build $(MAKE) --no-print-directory lef extract compare-extract
	@$(STAGE) run lib $(MAKE) --no-print-directory verilog noise comparison datasheets crosscheck \
		SKIP_BUILD=1 DATASHEET_DOC=
	@$(STAGE) run block $(MAKE) --no-print-directory blocks SKIP_BUILD=1
	@$(STAGE) run signoff sh -c 'signoff run $(SIGNOFF_CONFIG); main=$$?; \
		signoff run $(COMPARE_CONFIG) || exit 1; exit $$main'; status=$$?; \
		$(MAKE) --no-print-directory pending; \
		$(STAGE) report || status=1; exit $$status

flexcell-trial: venv
	$(PY) -m swale.flextrial build/flexcell
	python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
		--path=build/flexcell/inv_x1.gds --run_dir=build/flexcell/drc --no_density

clean:
	rm -rf build
