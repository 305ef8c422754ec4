VENV := .venv
PYTHON ?= $(VENV)/bin/python
# made on first use, unless another interpreter is given
SETUP := $(filter $(VENV)/bin/python,$(PYTHON))
export PDK_ROOT ?= /opt/pdk
# the kit is fixed by the library, whatever the shell says
export PDK := ihp-sg13g2
CONFIG := signoff/scaft.toml
STAGES := unit views check-devices lib verilog signoff pending

.PHONY: all views gds lef extract check-devices lib verilog publish unit test signoff pending clean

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

# committed copies of the views that [[rebuilt]] holds to the ones just built
publish:
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

unit: | $(SETUP)
	$(PYTHON) -m pytest -q -rxX tests

signoff:
	signoff run $(CONFIG)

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
