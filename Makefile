PYTHON ?= .venv/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
CELLS := scaft_inv_1 scaft_tap_1 scaft_fa_ccmos_1
CONFIG := signoff/scaft.toml

.PHONY: all gds lef views extract lib verilog check-devices unit test signoff clean

all: views

gds:
	$(PYTHON) -m scaft.build gds $(CELLS)

lef: gds
	$(PYTHON) -m scaft.build lef $(CELLS)

views: lef

extract:
	signoff extract $(CONFIG)

lib:
	$(PYTHON) -m scaft.characterise $(CELLS)
	mkdir -p lib
	cp build/lib/*.lib lib/

verilog:
	$(PYTHON) -m scaft.verilog $(CELLS)
	mkdir -p verilog
	cp $(CELLS:%=build/verilog/%.v) verilog/

clean:
	rm -rf build
