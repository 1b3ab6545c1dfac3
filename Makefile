# SWALE: make builds the library views, make test tests them

PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DRAWN := hvinv_x1 hvtap hvfill hvaoi21_x1
SIGNOFF_CONFIG := signoff/swale.toml
STAGE := $(PY) -m swale.stages --log build/stages.tsv

.PHONY: all venv gds lef verilog views test unit signoff pending clean flexcell-trial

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

verilog: venv
	$(PY) -m swale.verilog build/verilog $(DRAWN)

# copy the rebuilt views over the committed ones
views: lef verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

unit: venv
	$(PY) -m pytest -q

signoff: lef verilog
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# each stage timed against its budget; pending and the stage table are printed either way
test: venv
	@rm -f build/stages.tsv
	@$(STAGE) run unit $(MAKE) --no-print-directory unit
	@$(STAGE) run build $(MAKE) --no-print-directory lef verilog
	@$(STAGE) run signoff signoff run $(SIGNOFF_CONFIG); status=$$?; \
		$(MAKE) --no-print-directory pending; \
		$(STAGE) report || status=1; exit $$status

flexcell-trial: venv
	$(PY) -m swale.flextrial build/flexcell
	python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
		--path=build/flexcell/inv_x1.gds --run_dir=build/flexcell/drc --no_density

clean:
	rm -rf build
