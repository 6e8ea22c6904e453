# ----------------------------------------------------------------------------
# Makefile   build, test and sign off the jetring slices and rings
# ----------------------------------------------------------------------------

PYTHON_EXE ?= /opt/eda/bin/python3
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
CONFIG     := signoff/jetring.toml
STRESS     := signoff/stress.toml
KIT_RING   := signoff/kit_ring.toml
KIT_INV    := signoff/kit_inv.toml
NGSPICE    := ngspice

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: all setup draw lef lef-update extract slicecheck rulecheck test signoff table kit-inv sizing ring-schematic clean

all: draw lef signoff

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir pytest
	touch $@

# ----------------------------------------------------------------------------
# Draw and abstract
# ----------------------------------------------------------------------------

draw: setup
	$(PYTHON) -m jetring.build --gds build/gds

lef: draw
	$(PYTHON) -m jetring.lef --gds build/gds --out build/lef

lef-update: lef
	cp build/lef/*.lef lef/

extract: draw
	signoff extract $(CONFIG)
	signoff extract $(KIT_INV)

# ----------------------------------------------------------------------------
# Checks of the project's own
# ----------------------------------------------------------------------------

slicecheck: draw
	$(PYTHON) -m jetring.slicecheck --gds build/gds

rulecheck: setup
	$(PYTHON) -m jetring.rulecheck --out build/rulecheck

test: setup
	$(PYTHON) -m pytest

# ----------------------------------------------------------------------------
# Sign-off and the measured table
# ----------------------------------------------------------------------------

# The kit's reference ring signs off no part of the library, so it runs
# first, and the library's own verdict is the last line printed.
signoff: draw lef
	signoff run $(KIT_RING)
	signoff run $(STRESS)
	signoff run $(CONFIG)
	$(MAKE) --no-print-directory table

table: setup
	$(PYTHON) -m jetring.table --out build/table.md build/signoff/kit_ring build/signoff/stress build/signoff/jetring

kit-inv: draw
	signoff sim $(KIT_INV) kit_inv_fo4

sizing:
	mkdir -p build/sizing
	cd build/sizing && cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit . && \
	  $(NGSPICE) -b $(CURDIR)/benches/cmos_inv_sizing.sp | grep '^ratio'

ring-schematic:
	mkdir -p build/ring_schematic
	cd build/ring_schematic && cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit . && \
	  $(NGSPICE) -b $(CURDIR)/benches/ring_schematic.sp | sed -n '/^ring /,/^input_capacitance_ff cmos_inv/p'

clean:
	rm -rf build spec
