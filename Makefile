# ------------------------------------------------------------------------------
# Makefile   build, simulate and sign off quotientclock
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

XSCHEM_CELLS := qc_bias qc_ota qc_sc2to1 qc_rbranch qc_cbranch qc_integ qc_vco
NETLISTS     := $(XSCHEM_CELLS:%=build/netlists/%.spice) build/netlists/qc_logic.spice

export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: build schematics sim test pytest signoff pending clean

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

build: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch scripts/netlist_xschem.sh
	bash scripts/netlist_xschem.sh $< $@

build/netlists/qc_logic.spice: rtl/qc_logic.sv scripts/synth_logic.sh scripts/verilog_to_spice.py
	bash scripts/synth_logic.sh

# ------------------------------------------------------------------------------
# Schematics from their generators
# ------------------------------------------------------------------------------

schematics:
	@for cell in $(XSCHEM_CELLS); do \
	    $(PYTHON) scripts/schematics/$$cell.py || exit 1; \
	done

# ------------------------------------------------------------------------------
# Whole timer at the typical corner
# ------------------------------------------------------------------------------

# The decks run as they are, with the kit's typical models; the start-up run is long
# (about two hours of CPU), so both run side by side.
SIM_DIR := build/sim

sim: build
	@mkdir -p $(SIM_DIR)/loop $(SIM_DIR)/startup
	@cd $(SIM_DIR)/loop && ngspice -b $(CURDIR)/benches/loop.sp > ngspice.log 2>&1 & \
	 cd $(SIM_DIR)/startup && ngspice -b $(CURDIR)/benches/startup.sp > ngspice.log 2>&1 & \
	 wait
	$(PYTHON) -m quotientclock.post loop --dir $(SIM_DIR)/loop
	$(PYTHON) -m quotientclock.post startup --dir $(SIM_DIR)/startup

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    started=$$(date +%s); \
	    $(SIGNOFF) run $$config || exit 1; \
	    echo "== signoff run $$config: wall time $$(( $$(date +%s) - started )) s"; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
