PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
STAGE = $(PYTHON) -m etal.stage
SIGNOFF ?= signoff

CELLS = $(sort $(notdir $(wildcard cells/*)))

.PHONY: all rules cells lef extract lib verilog views install pytest levels signoff test stages clean

all: rules cells lef extract lib verilog

rules:
	$(PYTHON) -m etal.rules

cells:
	$(PYTHON) -m etal.layout

lef:
	$(PYTHON) -m etal.views.lef

extract:
	$(SIGNOFF) extract signoff/etal.toml $(CELLS)

lib:
	$(PYTHON) -m etal.characterise

verilog:
	$(PYTHON) -m etal.views.verilog

# copies the generated views to the committed paths; CI never runs this
views: all
	cp build/tech/sg13g2_rules.toml tech/sg13g2_rules.toml
	cp build/lef/etal.lef lef/etal.lef
	mkdir -p lib verilog
	cp build/lib/etal_typ_1p20V_25C.lib build/lib/etal_slow_1p08V_125C.lib lib/
	cp build/verilog/etal.v verilog/etal.v

install:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir pytest

pytest:
	$(PYTHON) -m pytest -q tests

levels:
	$(PYTHON) benches/levels.py

signoff:
	$(SIGNOFF) run signoff/etal.toml

test:
	rm -f build/stages.tsv
	$(MAKE) --no-print-directory stages; status=$$?; $(STAGE) --report; exit $$status

stages:
	$(STAGE) install $(MAKE) --no-print-directory install
	$(STAGE) rules $(MAKE) --no-print-directory rules
	$(STAGE) cells $(MAKE) --no-print-directory cells
	$(STAGE) views $(MAKE) --no-print-directory lef
	$(STAGE) characterise $(MAKE) --no-print-directory extract lib
	$(STAGE) verilog $(MAKE) --no-print-directory verilog
	$(STAGE) tests $(MAKE) --no-print-directory pytest
	$(STAGE) signoff $(MAKE) --no-print-directory signoff

clean:
	rm -rf build
