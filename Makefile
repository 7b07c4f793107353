# ----------------------------------------------------------------------------
# Makefile      Build targets of the Caeltone project
# ----------------------------------------------------------------------------

RTL       := rtl/cal_search.sv rtl/cal_search_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/cal_search.so
CONFIG    := signoff/caeltone.toml
CONFIGS   := $(CONFIG) signoff/mixer.toml signoff/dac.toml signoff/sense.toml signoff/comparator.toml signoff/bias.toml signoff/preamp.toml signoff/macro.toml
DRAWN     := mixer dac sense comparator bias preamp caeltone
PYTHON    ?= python3
comma     := ,
space     := $(subst ,, )

.PHONY: all setup cosim gds layout test check system runtimes crossings macro plots drift clean

all: cosim layout

# ============================================================================
# Packages
# ============================================================================

# ngspice, Verilator, Icarus, OpenROAD with its flow, the kit and signoff
# come with the machine
setup:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends make g++ rsync >/dev/null
	PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib klayout
	@for tool in ngspice verilator iverilog vvp openroad yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "missing kit: sky130A under PDK_ROOT" >&2; exit 1; }
	@test -f "$${FLOW_HOME:-/opt/orfs/flow}/Makefile" || { echo "missing OpenROAD-flow-scripts under FLOW_HOME" >&2; exit 1; }

# ============================================================================
# d_cosim library of the search
# ============================================================================

# vlnggen names its output after a .v source. Given only .sv sources it
# writes a bare .so, which is renamed here.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- \
	  --x-initial-edge \
	  --top-module cal_search_cosim $(abspath $(RTL))
	mv $(COSIM_DIR)/.so $@

# ============================================================================
# Layout of the drawn core
# ============================================================================

# build/gds/CELL.gds for each drawn block, never committed. A new GDS makes
# the netlists extracted from the old one stale, so they go with it.
gds:
	mkdir -p build/gds
	$(PYTHON) -B layout/core.py $(DRAWN)
	rm -rf build/extracted build/reduced

# Magic's extraction of every drawn cell, then its fingers merged into the
# netlist that the configurations simulate (build/reduced/CELL.spice)
layout: gds
	signoff extract layout/extract.toml
	for netlist in build/extracted/*.spice; do \
	  $(PYTHON) -B -m caeltone.reduce $$netlist build/reduced/$$(basename $$netlist) \
	    || exit 1; \
	done

# ============================================================================
# Tests and sign-off
# ============================================================================

test:
	$(PYTHON) -B -m pytest -q

# Every configuration is run, and the check fails if any of them does. The
# top-level configuration holds most of the runs, and its last long runs
# leave cores idle, so the seven block configurations run one after another
# beside it on two more cores. Each writes build/check/NAME.log, printed in
# the order of CONFIGS once all have ended.
TOP_CORES   := 8
BLOCK_CORES := 2
TOP_NAME    := $(notdir $(basename $(CONFIG)))

check: all test
	@rm -rf build/check && mkdir -p build/check
	@echo "== signoff run $(CONFIG) on $(TOP_CORES) cores, beside the block configurations on $(BLOCK_CORES)"
	@{ signoff run -j $(TOP_CORES) $(CONFIG) > build/check/$(TOP_NAME).log 2>&1; \
	   echo $$? > build/check/$(TOP_NAME).rc; } & \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  signoff run -j $(BLOCK_CORES) $$config > build/check/$$name.log 2>&1; \
	  echo $$? > build/check/$$name.rc; \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/check/$$name.log; \
	  [ "$$(cat build/check/$$name.rc)" = 0 ] || status=1; \
	done; exit $$status

system: all
	signoff sim $(CONFIG) system --corner tt --samples 0

runtimes:
	@$(PYTHON) -B scripts/runtimes.py $(foreach config,$(CONFIGS),build/signoff/$(notdir $(basename $(config))))

# ============================================================================
# Crossings, outside CI
# ============================================================================

# Each block's shortest bench at the crossing corners. The tables, misses
# included, are collected in doc/crossings.md.
CROSS_CONFIG  := crossings/crossings.toml
CROSS_CORNERS := ff_hot_low,ss_cold_plow,ff_cold_phigh,tt_hot
CROSS_BENCHES := upconvert startup bias_loop dac sense sense_settle preamp_loop preamp_start decide model

crossings: all
	rm -rf build/crossings
	mkdir -p build/crossings
	{ echo "# Crossing runs"; echo; \
	  echo "Written by make crossings on $$(date +%F). Each block's shortest bench"; \
	  echo "was run with nominal devices, mixer, dac and sense extracted from their"; \
	  echo "layouts and the other blocks on the schematic, by"; \
	  echo "signoff sim $(CROSS_CONFIG) BENCH --corner $(CROSS_CORNERS) --samples 0."; \
	  echo; } > doc/crossings.md
	for bench in $(CROSS_BENCHES); do \
	  signoff sim $(CROSS_CONFIG) $$bench --corner $(CROSS_CORNERS) --samples 0 \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1; \
	  status=$$?; \
	  { echo "## $$bench"; echo; echo "signoff sim exit status $$status."; echo; \
	    cat build/crossings/$$bench/spec/table.md 2>/dev/null \
	      || echo "No table was written. The log is build/crossings/$$bench.log."; \
	    echo; echo "Figures printed at each corner:"; echo; echo '```'; \
	    grep "^$$bench " build/crossings/$$bench.log | fold -w 78 -s; \
	    echo '```'; echo; } >> doc/crossings.md; \
	done

# ============================================================================
# Extracted macro, outside CI
# ============================================================================

# On the extracted macro, wiring between blocks included: the upconvert
# bench at the four corners and the crossings; the system bench with nominal
# devices at the four corners and at ss, 1.98 V, 125 C with passives high,
# with three fixed-seed mismatch samples at the four corners and with nine
# at ss, 1.98 V, 125 C; and the recal bench at the four corners. All are
# collected in doc/macro_runs.md, with a table for each system run of the
# code found, the code that nulls the antenna and the feedthrough before
# (code 32) and after calibration. The system bench probes nodes inside the
# mixer and the sense, which the flat extraction names xmixer_tail,
# xsense_xp and so on, so it runs from a copy with those names and its
# includes moved to the copy's folder.
MACRO_CONFIG  := crossings/macro.toml
MACRO_FOUR    := tt,ss_cold,ss_hot,ff_cold
MACRO_CORNERS := $(MACRO_FOUR),$(CROSS_CORNERS)
MACRO_SYSTEM  := $(MACRO_FOUR),ss_hot_1v98
MACRO_FIGURES := code_final null_code code_gap ft_precal_dbc ft_dbc

macro: all
	rm -rf build/macro
	mkdir -p build/macro
	sed -e 's#^\.include package\.spice#.include ../../benches/package.spice#' \
	    -e 's#^\.include \.\./circuits/#.include ../../circuits/#' \
	    -e 's/xdut\.x\(mixer\|sense\)\./xdut.x\1_/g' benches/system.sp > build/macro/system.sp
	{ echo "# Extracted macro runs"; echo; \
	  echo "Written by make macro on $$(date +%F), with the macro caeltone extracted"; \
	  echo "from its layout, wiring between blocks included."; \
	  echo; } > doc/macro_runs.md
	for run in "upconvert upconvert $(MACRO_CORNERS) 0" "system system $(MACRO_SYSTEM) 0" \
	           "system_samples system $(MACRO_FOUR) 3" "system_high_supply system ss_hot_1v98 9" \
	           "recal recal $(MACRO_FOUR) 0"; do \
	  set -- $$run; \
	  signoff sim $(MACRO_CONFIG) $$2 --corner $$3 --samples $$4 \
	    --out build/macro/$$1 > build/macro/$$1.log 2>&1; \
	  status=$$?; \
	  { echo "## $$1"; echo; \
	    echo "signoff sim $(MACRO_CONFIG) $$2 --corner $$3 --samples $$4, exit status $$status."; echo; \
	    cat build/macro/$$1/spec/table.md 2>/dev/null \
	      || echo "No table was written. The log is build/macro/$$1.log."; \
	    echo; \
	    if [ $$2 = system ]; then \
	      echo "Each run's figures, from its logs:"; echo; \
	      $(PYTHON) -B scripts/run_table.py build/macro/$$1/spec/system $(MACRO_FIGURES) \
	        || echo "No run folder was found."; \
	      echo; \
	    fi; \
	    echo "Figures printed by signoff sim:"; echo; echo '```'; \
	    grep "^$$2 " build/macro/$$1.log | fold -w 78 -s; \
	    echo '```'; echo; } >> doc/macro_runs.md; \
	done

# ============================================================================
# Feedthrough drift with a restored code, outside CI
# ============================================================================

# Two recal runs at each corner, the first at 27 C finding the code, the
# second restoring it at the corner's temperature. Failed runs are listed
# in doc/drift.md too.
drift: all
	rm -rf build/drift
	$(PYTHON) -B scripts/drift.py doc/drift.md --out build/drift --jobs 4 --plot doc/drift.png

# ============================================================================
# Datasheet plots, outside CI
# ============================================================================

PLOT_RUN     := build/plots/system/spec/system/tt
PLOT_MODEL   := build/plots/model/spec/model
PLOT_CORNERS := tt ss_cold ss_hot ff_cold

plots: all
	rm -rf build/plots/system
	signoff sim $(CONFIG) system --corner tt --samples 0 --out build/plots/system
	$(PYTHON) -B scripts/plot_system.py spectrum $(PLOT_RUN)/system.raw doc/spectrum.png
	$(PYTHON) -B scripts/plot_system.py calibration $(PLOT_RUN)/system.raw doc/calibration.png \
	  --log $(PLOT_RUN)/run.log
	rm -rf build/plots/model
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(PLOT_CORNERS)) --out build/plots/model
	$(PYTHON) -B scripts/plot_psd.py doc/psd.png \
	  $(foreach corner,$(PLOT_CORNERS),$(corner)=$(PLOT_MODEL)/$(corner)/psd.txt)

clean:
	rm -rf $(COSIM_DIR) build/gds build/extracted build/reduced
