PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
STAGE = $(PYTHON) -m etal.stage
SIGNOFF ?= signoff

CELLS = $(sort $(notdir $(wildcard cells/*)))
# row cells are the library; a test case outside the rows says row = false in its metadata
ROW_CELLS = $(sort $(notdir $(patsubst %/,%,$(dir $(shell grep -L '^row = false' cells/*/*.toml)))))
TEST_CELLS = $(filter-out $(ROW_CELLS),$(CELLS))
NPROC = $(shell nproc)

# klayout-pex extracts the test cases outside the rows; it runs on Python 3.12
KPEX_PYTHON ?= $(firstword $(wildcard $(shell pyenv root 2>/dev/null)/versions/3.12*/bin/python3.12) \
	$(shell python3.12 -c 'import sys; print(sys.executable)' 2>/dev/null))
KPEX = build/kpex/venv/bin/kpex

.PHONY: all rules cells lef extract lib lib-typ lib-slow verilog block decks template bulk diffusion restoration swing \
	access kit-report views \
	install pytest levels signoff test stages clean

all: rules cells lef extract lib verilog block decks

rules:
	$(PYTHON) -m etal.rules

cells:
	$(PYTHON) -m etal.layout

lef:
	$(PYTHON) -m etal.views.lef

extract: $(KPEX)
	$(SIGNOFF) extract signoff/etal.toml $(ROW_CELLS)
	$(PYTHON) -m etal.pex $(TEST_CELLS)

$(KPEX):
	$(if $(KPEX_PYTHON),,$(error no Python 3.12 for klayout-pex; set KPEX_PYTHON))
	rm -rf build/kpex/venv
	$(KPEX_PYTHON) -m venv build/kpex/venv
	build/kpex/venv/bin/pip install --quiet --no-cache-dir --disable-pip-version-check klayout-pex==0.6.12

lib:
	$(PYTHON) -m etal.characterise

lib-typ:
	$(PYTHON) -m etal.characterise --corner typ_1p20V_25C

lib-slow:
	$(PYTHON) -m etal.characterise --corner slow_1p08V_125C

# the flow reads the typical Liberty at every stage, so it starts once that is built; its
# makefile breaks under -j, so it is run serially even when the slow corner runs beside it
block:
	$(if $(FLOW_HOME),,$(error FLOW_HOME is not set))
	rm -rf build/block
	mkdir -p build/block
	$(MAKE) -j1 -C build/block -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/blocks/adders/config.mk \
		NUM_CORES=$(NPROC)
	$(PYTHON) -m etal.block

verilog:
	$(PYTHON) -m etal.views.verilog

decks: template bulk diffusion restoration access swing kit-report

# the template deck on every etal cell, with the Metal2 access figures
template:
	$(foreach cell,$(CELLS),$(PYTHON) -m etal.decks template build/gds/$(cell).gds --access &&) true

# every bulk on its rail and both taps, on every etal cell
bulk:
	$(foreach cell,$(CELLS),$(PYTHON) -m etal.decks bulk build/gds/$(cell).gds &&) true

# the pins on a source or drain of every etal cell against their declared diffusion inputs
diffusion:
	$(foreach cell,$(CELLS),$(PYTHON) -m etal.decks diffusion build/gds/$(cell).gds &&) true

# every output of every row cell driven by a complementary stage
restoration:
	$(foreach cell,$(ROW_CELLS),$(PYTHON) -m etal.decks restoration build/gds/$(cell).gds &&) true

# output levels on the extracted netlists over every ordered pair of input vectors, test cases included
swing:
	$(PYTHON) benches/swing.py

# OpenROAD pin access of every etal cell at each site offset in R0 and MY
access:
	$(PYTHON) -m etal.access

kit-report:
	$(PYTHON) -m etal.decks.report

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
	$(STAGE) characterise $(MAKE) --no-print-directory extract lib-typ
	$(STAGE) block+slow $(MAKE) --no-print-directory -j2 block lib-slow
	$(STAGE) verilog $(MAKE) --no-print-directory verilog
	$(STAGE) decks $(MAKE) --no-print-directory template bulk diffusion restoration access swing
	$(STAGE) tests $(MAKE) --no-print-directory pytest
	$(STAGE) signoff $(MAKE) --no-print-directory signoff

clean:
	rm -rf build
