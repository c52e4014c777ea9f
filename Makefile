# ============================================================================
# Makefile - Rubias set-up, main run, tests and sizing sweeps
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt_1v8_27c

export PYTHONPATH := $(CURDIR)

.PHONY: setup run test pytest signoff gmid sizes vref-sweep crossing powerup clean

# ---------------------------------------------------------------- set-up
setup: build/.setup

build/.setup: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not installed"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# ---------------------------------------------------------------- main job
run: setup
	$(SIGNOFF) sim signoff/rubias.toml channel --corner $(CORNER)

# ---------------------------------------------------------------- tests
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q

signoff: setup
	@for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# ---------------------------------------------------------------- sizing
gmid: setup
	$(PYTHON) sizing/gmid.py

sizes: gmid
	$(PYTHON) sizing/size_ota.py

vref-sweep: setup
	$(PYTHON) sizing/vref_sweep.py

# ---------------------------------------------------------------- crossings
crossing: setup
	$(PYTHON) sweeps/crossing.py

# ---------------------------------------------------------------- power-up residual
powerup: setup
	$(PYTHON) sweeps/powerup.py

clean:
	rm -rf build
