# ============================================================================
# Makefile - Rubias set-up, main run, tests, layout, sequencer and sweeps
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt_1v8_27c
COSIM   := build/rubias_seq_cosim.so

export PYTHONPATH := $(CURDIR)

.PHONY: setup run test pytest signoff layout seq seq-bench gmid sizes vref-sweep mismatch-budget crossing mismatch powerup plots model-check clean

# ---------------------------------------------------------------- set-up
setup: build/.setup

build/.setup: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not installed"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# ---------------------------------------------------------------- main job
# The channel simulates the extracted bias core, so its GDS is built first.
run: setup layout $(COSIM)
	$(SIGNOFF) sim signoff/rubias.toml channel --corner $(CORNER)

# ---------------------------------------------------------------- tests
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q

signoff: setup layout $(COSIM)
	@for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# ---------------------------------------------------------------- layout
layout: setup
	$(PYTHON) layout/rubias_bias.py build/gds/rubias_bias.gds

# ---------------------------------------------------------------- sequencer
# d_cosim loads the Verilator model build/rubias_seq_cosim.so, so every
# simulation of the channel needs it. Icarus runs the logic bench.
SEQ_CONFIG  := $(CURDIR)/flow/rubias_seq/config.mk
SEQ_REPORTS := build/flow/reports/sky130hd/rubias_seq/base
SEQ_RESULTS := build/flow/results/sky130hd/rubias_seq/base
LATCH_CELLS := sky130_fd_sc_hd__(dl[xr]|s?dlclkp|lpflow_inputisolatch)
VLNGGEN     := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

$(COSIM): rtl/rubias_seq_cosim.v rtl/rubias_seq.sv
	@test -f $(VLNGGEN) || { echo "ngspice's vlnggen script is not installed"; exit 1; }
	@command -v verilator >/dev/null || { echo "verilator is not installed"; exit 1; }
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b $(VLNGGEN) -- --timing $(CURDIR)/rtl/rubias_seq_cosim.v $(CURDIR)/rtl/rubias_seq.sv > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -f build/cosim/rubias_seq_cosim.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	cp build/cosim/rubias_seq_cosim.so $@

build/rubias_seq_tb.vvp: rtl/rubias_seq.sv rtl/rubias_seq_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

seq-bench: build/rubias_seq_tb.vvp
	vvp -n $<

# The initial block is for simulation only: Yosys defines SYNTHESIS, and
# a process with "sync init" in the elaborated design would mean it did not.
seq: $(COSIM)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	@mkdir -p build/flow
	@$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(SEQ_CONFIG) WORK_HOME=$(CURDIR)/build/flow synth \
	  > build/flow/synth.log 2>&1 || { tail -20 build/flow/synth.log; exit 1; }
	@if grep -q "sync init" $(SEQ_RESULTS)/1_1_yosys_canonicalize.rtlil; then \
	  echo "the initial block reached synthesis"; exit 1; fi
	@sed -n '/ cells$$/,/Chip area/p' $(SEQ_REPORTS)/synth_stat.txt
	@if grep -Eq '$(LATCH_CELLS)' $(SEQ_REPORTS)/synth_stat.txt; then \
	  echo "latch cells: present"; exit 1; else echo "latch cells: none"; fi

# ---------------------------------------------------------------- sizing
gmid: setup
	$(PYTHON) sizing/gmid.py

sizes: gmid
	$(PYTHON) sizing/size_ota.py

vref-sweep: setup
	$(PYTHON) sizing/vref_sweep.py

mismatch-budget: setup
	$(PYTHON) sizing/mismatch_budget.py

# ---------------------------------------------------------------- model
MODEL_LOG := build/signoff/rubias.sim.model/spec/model/tt_1v8_27c/command.log

model-check: layout
	$(SIGNOFF) sim signoff/rubias.toml model --corner tt_1v8_27c
	$(PYTHON) -m model.check $(MODEL_LOG)

# ---------------------------------------------------------------- recorded runs
crossing: setup
	$(PYTHON) sweeps/crossing.py

mismatch: setup
	$(PYTHON) sweeps/mismatch.py

powerup: setup
	$(PYTHON) sweeps/powerup.py

plots: setup layout
	$(PYTHON) sweeps/plots.py

clean:
	rm -rf build
