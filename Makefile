VENV := .venv
PYTHON ?= $(VENV)/bin/python
# made on first use, unless another interpreter is given
SETUP := $(filter $(VENV)/bin/python,$(PYTHON))
export PDK_ROOT ?= /opt/pdk
# the kit is fixed by the library, whatever the shell says
export PDK := ihp-sg13g2
CONFIG := signoff/scaft.toml
# the unit tests that make unit runs; a fault names only the file or test that catches it
TESTS ?= tests
STAGES := unit views check-devices lib verilog block signoff pending

.PHONY: all views gds lef extract check-devices lib verilog publish block unit test signoff pending study clean

all: views lib verilog publish

# a failed install leaves no half-made environment that a later run would take as good
$(VENV)/bin/python:
	rm -rf $(VENV)
	python3 -m venv $(VENV) && $(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt || { rm -rf $(VENV); exit 1; }

gds: | $(SETUP)
	$(PYTHON) -m scaft.build gds

lef: gds
	$(PYTHON) -m scaft.build lef

extract: gds
	rm -rf build/extracted
	signoff extract $(CONFIG)

views: lef extract

check-devices: extract | $(SETUP)
	$(PYTHON) -m scaft.devices

lib: views
	$(PYTHON) -m scaft.characterise

verilog: | $(SETUP)
	$(PYTHON) -m scaft.verilog

# the routed test block, into build/block, on a platform assembled in build/platform
block: gds | $(SETUP)
	$(PYTHON) -m scaft.block --cores $(or $(NUM_CORES),2)

# committed copies of the views that [[rebuilt]] holds to the ones just built
publish:
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

unit: | $(SETUP)
	$(PYTHON) -m pytest -q -rfExX $(TESTS)

signoff:
	signoff run $(CONFIG)
	@$(PYTHON) -m scaft.faults build/signoff/scaft/faults

# the study's table in doc/ and its plots in build/study, from signoff's report of the last run
study: | $(SETUP)
	$(PYTHON) -m scaft.study.table

pending:
	@echo "=== signoff/pending"
	@cat signoff/pending

test:
	@set -e; for stage in $(STAGES); do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || { echo "=== $$stage: FAILED after $$(( $$(date +%s) - start )) s"; exit 1; }; \
	    echo "=== $$stage: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
