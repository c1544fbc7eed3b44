PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
STAGE = $(PYTHON) -m etal.stage
SIGNOFF ?= signoff

.PHONY: all rules cells lef views install pytest levels signoff test stages clean

all: rules cells lef

rules:
	$(PYTHON) -m etal.rules

cells:
	$(PYTHON) -m etal.layout

lef:
	$(PYTHON) -m etal.views.lef

# copies the generated views to the committed paths; CI never runs this
views: all
	cp build/tech/sg13g2_rules.toml tech/sg13g2_rules.toml
	cp build/lef/etal.lef lef/etal.lef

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
	$(STAGE) tests $(MAKE) --no-print-directory pytest
	$(STAGE) signoff $(MAKE) --no-print-directory signoff

clean:
	rm -rf build
