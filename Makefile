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

LIB_CELLS  := cmos_inv bicmos_inv ring_en bicmos_en cap_load
LIBS       := build/lib/jetring_typ_1p20V_25C.lib build/lib/jetring_slow_1p08V_125C.lib

.PHONY: all setup draw lef lef-update block extract lib lib-update between kit-lib slicecheck rulecheck test signoff \
        table kit-inv sizing ring-schematic enable-sizing clean

all: draw lef block lib signoff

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

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

BLOCK         := build/block
BLOCK_SLICES  := cmos_inv bicmos_inv ring_en bicmos_en tap_fill cap_load
TECH_LEF      := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

block: draw lef
	$(PYTHON) -m jetring.arrays.ringdiv --out $(BLOCK)
	openroad -no_init -no_splash -threads 2 -exit flow/ringdiv.tcl > $(BLOCK)/ringdiv.log 2>&1 || \
	  { tail -20 $(BLOCK)/ringdiv.log; exit 1; }
	PYTHONPATH=$(CURDIR) $(PYTHON_EXE) flow/ringdiv_gds.py $(BLOCK)/ringdiv.def --out $(BLOCK)/ringdiv.gds \
	  --lef $(TECH_LEF) build/lef/jetring_slice.lef $(BLOCK_SLICES:%=build/lef/%.lef) \
	  --gds $(BLOCK_SLICES:%=build/gds/%.gds)

extract: draw block
	signoff extract $(CONFIG)
	signoff extract $(KIT_INV)

# ----------------------------------------------------------------------------
# Liberty and the specify delays of the Verilog models
# ----------------------------------------------------------------------------

lib: draw
	signoff extract $(CONFIG) $(LIB_CELLS)
	$(PYTHON) -m jetring.characterise --out build/lib
	$(PYTHON) -m jetring.characterise.specify --lib build/lib/jetring_typ_1p20V_25C.lib --out build/verilog
	for lib in $(LIBS); do $(PYTHON) -m jetring.characterise.crosscheck --lib $$lib || exit 1; done

lib-update: lib
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

between: lib
	$(PYTHON) -m jetring.characterise.between --lib $(LIBS)

# The kit's inverters through the same characteriser, for comparison only
kit-lib: setup
	signoff extract $(KIT_INV)
	$(PYTHON) -m jetring.characterise --cells sg13g2_inv_1 sg13g2_inv_2 --library kit_reference_{corner} \
	  --lef $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef \
	  --work build/kit_characterise --out build/kit_lib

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
signoff: draw lef block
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

ENABLE_SIZING := build/enable_sizing
ENABLE_RINGS  := ring27_cmos:ring_en ring27_cmos:ring_en_x2 ring27_cmos:ring_en_equal \
                 ring27_bicmos:bicmos_en ring27_bicmos:bicmos_en_x1 ring27_bicmos:bicmos_en_x2 \
                 ring7_bicmos:bicmos_en ring7_bicmos:bicmos_en_x1 ring7_bicmos:bicmos_en_x2
ENABLE_ROW    := %-14s %-14s %-7s %10s %17s %20s %20s\n

# Each corner runs from a deck of its own that sets the kit's corner and
# includes the bench, and the two run side by side. Every ring then goes
# through the post script, whose stage count is the number in the ring's name.
enable-sizing: setup
	rm -rf $(ENABLE_SIZING)
	for corner in "typ mos_tt hbt_typ 25 1.2" "slow mos_ss hbt_wcs 125 1.08"; do \
	  set -- $$corner; mkdir -p $(ENABLE_SIZING)/$$1; \
	  cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(ENABLE_SIZING)/$$1; \
	  printf '* enable_sizing at %s\n.lib cornerMOSlv.lib %s\n.lib cornerHBT.lib %s\n.temp %s\n.param vdd = %s\n.include %s\n.end\n' \
	    $$1 $$2 $$3 $$4 $$5 $(CURDIR)/benches/enable_sizing.sp > $(ENABLE_SIZING)/$$1/run.sp; \
	  (cd $(ENABLE_SIZING)/$$1 && $(NGSPICE) -b run.sp > run.log 2>&1) & \
	done; wait
	@printf '$(ENABLE_ROW)' ring variant corner period_ps settled_delay_ps enable_over_settled driver_over_settled
	@for corner in typ slow; do for pair in $(ENABLE_RINGS); do \
	  ring=$${pair%:*}; variant=$${pair#*:}; stages=$${ring#ring}; stages=$${stages%%_*}; \
	  files=$(ENABLE_SIZING)/$$corner/$${ring}_$$variant; \
	  $(PYTHON) -m jetring.measure.ring --stages $$stages --skip 5 --periods 30 \
	    --nodes $$files.nodes.dat --tapped $$(( (stages - 1) / 2 )) $$files.dat > $$files.post || exit 1; \
	  sed -nE 's/^(period_ps|settled_delay_ps|enable_over_settled|driver_over_settled) = //p' $$files.post | \
	    xargs printf '$(ENABLE_ROW)' $$ring $$variant $$corner; \
	done; done

clean:
	rm -rf build spec
