# ------------------------------------------------------------------------------
# Makefile   build, simulate and sign off quotientclock
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

XSCHEM_CELLS := qc_bias qc_ota qc_sc2to1 qc_rbranch qc_cbranch qc_integ qc_vco
NETLISTS     := $(XSCHEM_CELLS:%=build/netlists/%.spice) build/netlists/qc_logic.spice
CELL_MODELS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: build sim settle-record mismatch-record line-record ripple-record drift-record miscount test pytest signoff pending clean

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

build: $(NETLISTS) build/logic/qc_logic.vvp

build/netlists/%.spice: xschem/%.sch scripts/netlist_xschem.sh
	bash scripts/netlist_xschem.sh $< $@

build/netlists/qc_logic.spice build/logic/qc_logic.v &: rtl/qc_logic.sv scripts/synth_logic.sh scripts/synth_logic.tcl scripts/verilog_to_spice.py
	bash scripts/synth_logic.sh

# gate netlist on the kit's functional models, for the whole-timer benches
build/logic/qc_logic.vvp: build/logic/qc_logic.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s qc_logic -o $@ \
	    $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v $<

# ------------------------------------------------------------------------------
# Whole timer at the typical corner
# ------------------------------------------------------------------------------

# The loop bench through the sign-off tool: whole timer with co-simulated logic, then
# the logic's transistors alone. It prints frequency, power and the settling time.
sim: build
	$(SIGNOFF) sim signoff/quotientclock.toml loop --corner tt

# Records outside CI, each a bench through signoff sim with the runs that the sign-off
# run refuses for its time; a failed run stops the record, not only the tee behind it.
define record
	@mkdir -p build/records
	set -o pipefail; for $(1) in $(2); do \
	    QC_RECORD_RUNS=1 $(SIGNOFF) sim signoff/quotientclock.toml $(3) \
	        --out build/signoff/$(4) | tee build/records/$(4).log || exit 1; \
	done
endef

# Settling from typed starts off lock at each corner: the final frequencies from 3% above
# and below lock, periods to settle and the fitted slowest mode.
settle-record: build
	$(call record,corner,tt ss_cold ff_hot,settle --corner $$corner --samples 0,settle_$$corner)

# The mismatch samples of the trim and line benches: ten fixed seeds at tt.
mismatch-record: build
	$(call record,bench,trim line,$$bench --corner tt --samples 10,mismatch_$$bench)

# The line bench at the temperatures away from each corner's own: 0 and 70 C at tt, 27 and
# 70 C at ss_cold, 0 and 27 C at ff_hot.
line-record: build
	$(call record,corner,tt ss_cold ff_hot,line --corner $$corner --samples 0,line_$$corner)

# The drift bench at each corner: the untrimmed run, then the trimmed runs at five
# temperatures from 0 to 70 C.
drift-record: build
	$(call record,corner,tt ss_cold ff_hot,drift --corner $$corner --samples 0,drift_$$corner)

# The ripple bench at each corner.
ripple-record: build
	$(call record,corner,tt ss_cold ff_hot,ripple --corner $$corner --samples 0,ripple_$$corner)

# The transistor netlist of qc_logic counting the squarer's own edges at the
# whole-timer step, outside CI: the shortest deck that shows the kit flip-flops'
# mis-count (design notes, section 3.4).
miscount: build
	@mkdir -p build/miscount
	cd benches && ngspice -b vco_logic.sp > ../build/miscount/vco_logic.log 2>&1; \
	    status=$$?; tail -20 ../build/miscount/vco_logic.log; exit $$status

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
