PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout signoff test clean

all: netlist layout signoff

# NETLIST
netlist: designs/csa/csa.spice

designs/csa/csa.spice: designs/csa/csa.sch
	@echo "netlist rule comes with the schematic"

# LAYOUT
layout: build/gds/csa.gds

build/gds/csa.gds: designs/csa/layout/csa.tcl designs/csa/csa.spice
	@echo "layout rule comes with the layout script"

# SIGN-OFF
signoff: layout
	signoff run signoff/csa.toml

test: layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/csa.toml; status=$$?; \
	echo "OPEN ITEMS (signoff/pending)"; grep -vE '^\s*(#|$$)' signoff/pending || true; \
	exit $$status

clean:
	rm -rf build
