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
        table kit-inv sizing ring-schematic enable-sizing enable-phase-cell enable-phase-rings clean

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

ENABLE_PHASE  := build/enable_phase
PHASE_MODELS  := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models
PHASE_JOBS    := 5
PHASE_CORNERS := "typ_1p20V_25C mos_tt res_typ cap_typ hbt_typ dio_tt 25 1.2" \
                 "slow_1p08V_125C mos_ss res_wcs cap_wcs hbt_wcs dio_ss 125 1.08"
RING_PHASES   := ring7_bicmos:typ_1p20V_25C:7:100:1116 ring7_bicmos:slow_1p08V_125C:7:100:1802 \
                 ring27_bicmos:typ_1p20V_25C:27:200:1851 ring27_bicmos:slow_1p08V_125C:27:200:2787
CELL_ROW      := %-16s %9s %11s %11s %14s %12s %8s %s\n
RING_ROW      := %-14s %-16s %10s %11s %11s %11s %14s %12s %10s %9s %s\n

# The run folder $$dir of one deck, with the kit's .spiceinit held to one
# thread and the header that signoff writes for the corner in $$1 to $$8
PHASE_DECK = mkdir -p $$dir && \
  { cat $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit; echo 'set num_threads=1'; } > $$dir/.spiceinit && \
  { echo "* $$title"; \
    printf '.lib $(PHASE_MODELS)/%s %s\n' cornerMOSlv.lib $$2 cornerMOShv.lib $$2 cornerRES.lib $$3 \
      cornerCAP.lib $$4 cornerHBT.lib $$5 cornerDIO.lib $$6; \
    printf '.include $(PHASE_MODELS)/sg13g2_bondpad.lib\n.option seed=1\n.temp %s\n.param vdd=%s\n' $$7 $$8; \
  } > $$dir/run.sp

PHASE_RUN = xargs -P $(PHASE_JOBS) -I{} sh -c 'cd {} && $(NGSPICE) -b run.sp > run.log 2>&1 || echo "{}: ngspice failed"'

# One row from the measures of a run's log, or a note of the failed run. Y
# and n1 count as high above 90% of vdd.
CELL_MEASURES := $$1 == "phase_ps" { phase = $$3 } \
  $$1 == "vce_peak" { peak = $$3; peak_at = $$5 } \
  $$1 == "vce_after" { after = $$3; after_at = $$5 } \
  $$1 == "y_end" { y = $$3 } \
  END { if (y == "") { printf "%-16s failed, see %s\n", corner, FILENAME; exit } \
        printf "$(CELL_ROW)", corner, sprintf("%.1f", phase), sprintf("%.4f", peak), sprintf("%.3f", peak_at * 1e9), \
          sprintf("%.4f", after), sprintf("%.3f", after_at * 1e9), sprintf("%.4f", y), \
          (y > 0.9 * vdd ? "yes" : "no, so the run is no evidence") }
RING_MEASURES := $$1 == "en_cross" { en = $$3 } \
  $$1 == "after_a_ps" { after_a = $$3 } \
  $$1 == "vce_peak" { peak = $$3; peak_at = $$5 } \
  $$1 == "vce_after" { after = $$3; after_at = $$5 } \
  $$1 == "period_ps" { period = $$3 } \
  $$1 == "n1_end" { n1 = $$3 } \
  END { if (n1 == "") { printf "%-14s %-16s failed, see %s\n", ring, corner, FILENAME; exit } \
        printf "$(RING_ROW)", ring, corner, sprintf("%.3f", en * 1e9), sprintf("%.1f", after_a), sprintf("%.4f", peak), \
          sprintf("%.3f", peak_at * 1e9), sprintf("%.4f", after), sprintf("%.3f", after_at * 1e9), sprintf("%.1f", period), \
          sprintf("%.4f", n1), (n1 > 0.9 * vdd ? "yes" : "no") }

# bicmos_en in the light case of bicmos_en_stress, one deck a corner and
# phase. EN's fall runs over one period of A in steps of 100 ps, ending 50 ps
# after the judged fall of A.
enable-phase-cell: draw
	signoff extract $(CONFIG) bicmos_inv bicmos_en
	rm -rf $(ENABLE_PHASE)/cell
	for corner in $(PHASE_CORNERS); do set -- $$corner; \
	  for index in $$(seq 0 40); do \
	    offset=$$(( index * 100 - 3950 )); dir=$(ENABLE_PHASE)/cell/$$1/$$(printf %02d $$index); \
	    title="bicmos_en_phase_study at $$1, EN $$offset ps from the judged fall of A"; \
	    $(PHASE_DECK); \
	    printf '.param offset=%sp\n.include %s\n.include %s\n.include %s\n.end\n' $$offset \
	      $(CURDIR)/build/extracted/bicmos_inv.spice $(CURDIR)/build/extracted/bicmos_en.spice \
	      $(CURDIR)/benches/bicmos_en_phase_study.sp >> $$dir/run.sp; \
	  done; \
	done
	ls -d $(ENABLE_PHASE)/cell/*/* | $(PHASE_RUN)
	@for corner in $(PHASE_CORNERS); do set -- $$corner; \
	  for dir in $(ENABLE_PHASE)/cell/$$1/*; do \
	    awk -v corner=$$1 -v vdd=$$8 '$(CELL_MEASURES)' $$dir/run.log; \
	  done > $(ENABLE_PHASE)/cell/$$1.txt; \
	done
	@{ printf '$(CELL_ROW)' corner phase_ps vce_peak_v peak_at_ns vce_after_en_v after_at_ns y_end_v y_high; \
	  for corner in $(PHASE_CORNERS); do set -- $$corner; \
	    cat $(ENABLE_PHASE)/cell/$$1.txt; \
	    awk -v corner=$$1 '/failed/ { failed++; next } $$3 > peak { peak = $$3; phase = $$2 } \
	      $$5 > after { after = $$5; after_phase = $$2 } $$8 != "yes" { low++ } \
	      END { printf "worst %s vce %s V at phase %s ps, from the fall of EN on %s V at phase %s ps, %d runs with Y not high, %d failed\n", \
	        corner, peak, phase, after, after_phase, low, failed }' $(ENABLE_PHASE)/cell/$$1.txt; \
	  done; } | tee $(ENABLE_PHASE)/cell.txt

# ring7_bicmos and ring27_bicmos, one deck a ring, corner and instant of
# EN's fall. Each entry of RING_PHASES gives the ring, the corner, the stage
# count, the step and the period in ps, as the bench measures it to within
# 1 ps. ring27_bicmos steps by 200 ps rather than 150 ps to hold down the run
# time.
enable-phase-rings: draw
	signoff extract $(CONFIG) cmos_inv ring7_bicmos ring27_bicmos
	rm -rf $(ENABLE_PHASE)/rings
	for corner in $(PHASE_CORNERS); do set -- $$corner; \
	  for entry in $(RING_PHASES); do \
	    case $$entry in *:$$1:*) ;; *) continue ;; esac; \
	    ring=$$(echo $$entry | cut -d: -f1); stages=$$(echo $$entry | cut -d: -f3); \
	    step=$$(echo $$entry | cut -d: -f4); period=$$(echo $$entry | cut -d: -f5); \
	    for offset in $$(seq 0 $$step $$(( period - 1 ))); do \
	      dir=$(ENABLE_PHASE)/rings/$$ring/$$1/$$(printf %02d $$(( offset / step ))); \
	      title="ring_stop_phase of $$ring at $$1, EN $$offset ps into the window"; \
	      $(PHASE_DECK); \
	      printf '.param stages=%s\n.param period=%sp\n.param offset=%sp\n' $$stages $$period $$offset >> $$dir/run.sp; \
	      printf '.include %s\n' $(CURDIR)/build/extracted/ring7_bicmos.spice $(CURDIR)/build/extracted/ring27_bicmos.spice \
	        $(CURDIR)/build/extracted/cmos_inv.spice $(CURDIR)/benches/ring_stop_phase.sp >> $$dir/run.sp; \
	      echo .end >> $$dir/run.sp; \
	    done; \
	  done; \
	done
	ls -d $(ENABLE_PHASE)/rings/*/*/* | $(PHASE_RUN)
	@for corner in $(PHASE_CORNERS); do set -- $$corner; \
	  for ring in ring7_bicmos ring27_bicmos; do \
	    for dir in $(ENABLE_PHASE)/rings/$$ring/$$1/*; do \
	      awk -v ring=$$ring -v corner=$$1 -v vdd=$$8 '$(RING_MEASURES)' $$dir/run.log; \
	    done > $(ENABLE_PHASE)/rings/$$ring/$$1.txt; \
	  done; \
	done
	@{ printf '$(RING_ROW)' ring corner en_fall_ns after_a_ps vce_peak_v peak_at_ns vce_after_en_v after_at_ns period_ps n1_end_v stopped; \
	  for ring in ring7_bicmos ring27_bicmos; do for corner in $(PHASE_CORNERS); do set -- $$corner; \
	    cat $(ENABLE_PHASE)/rings/$$ring/$$1.txt; \
	    awk -v ring=$$ring -v corner=$$1 '/failed/ { failed++; next } $$5 > peak { peak = $$5; en = $$3 } \
	      $$7 > after { after = $$7; after_en = $$3; after_a = $$4 } $$11 == "yes" { stopped++ } \
	      END { printf "worst %s %s vce %s V with EN falling at %s ns, from the fall of EN on %s V with EN falling at %s ns, " \
	        "%s ps after a fall of A, %d of %d runs stopped, %d failed\n", \
	        ring, corner, peak, en, after, after_en, after_a, stopped, NR, failed }' $(ENABLE_PHASE)/rings/$$ring/$$1.txt; \
	  done; done; } | tee $(ENABLE_PHASE)/rings.txt

clean:
	rm -rf build spec
