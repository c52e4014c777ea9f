# ============================================================================
# Makefile - Rubias set-up, main run, tests, layout and sizing sweeps
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt_1v8_27c

export PYTHONPATH := $(CURDIR)

.PHONY: setup run test pytest signoff layout gmid sizes vref-sweep mismatch-budget crossing mismatch powerup plots model-check clean

# ---------------------------------------------------------------- set-up
setup: build/.setup

build/.setup: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not installed"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# ---------------------------------------------------------------- main job
# The channel simulates the extracted bias core, so its GDS is built first.
run: setup layout
	$(SIGNOFF) sim signoff/rubias.toml channel --corner $(CORNER)

# ---------------------------------------------------------------- tests
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q

signoff: setup layout
	@for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# ---------------------------------------------------------------- layout
layout: setup
	$(PYTHON) layout/rubias_bias.py build/gds/rubias_bias.gds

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
