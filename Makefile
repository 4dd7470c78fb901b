# Cedrim build and checks

PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export SPICE_USERINIT_DIR := $(CURDIR)/sim
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
FIN ?= 17e9
JOBS ?= $(shell nproc)
MISMATCH_FIN ?= 21e9
MISMATCH_SAMPLES ?= 64
RUN ?= build/signoff/cedrim
RUN_NAME ?= the whole signoff run in $(RUN)
SWEEP ?= build/sweep/summary.json

.PHONY: all deps layout pictures sim survey between test check signoff crossed mismatch check-model sweep datasheet clean

all: check

# Python packages of the scripts and tests
$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

deps: $(VENV)/ready

# Drawn cells, from the kit's PCells, into build/layout
layout: deps
	$(VENV)/bin/python layout/draw.py

# Pictures of the drawn cells in doc/, committed with the script that draws them
pictures: layout
	$(VENV)/bin/python layout/picture.py

# Whole circuit at one corner and tone
sim: layout
	signoff sim signoff/cedrim.toml tran --corner $(CORNER) --at fin=$(FIN) --samples 0

# Vce of every npn13G2 of the whole circuit over the tran window, at one corner and tone
SURVEY ?= sweeps/survey.toml
survey: layout
	signoff sim $(SURVEY) survey --corner $(CORNER) --at fin=$(FIN) --samples 0 --out build/survey/$(CORNER)_$(FIN)

# The same survey at supplies and temperatures between the locked corners, outside CI (doc/crossed.rst)
between: layout
	signoff sim sweeps/between.toml survey --at fin=13e9,21e9 --samples 0 --out build/between -j $(JOBS)

test: deps
	$(VENV)/bin/python -m pytest -q tests

# Judge every configuration, then name each verdict and fail if any failed
signoff: deps
	@mkdir -p build; : > build/verdicts; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  { signoff run $$config; echo $$? > build/verdict.status; } 2>&1 | tee build/verdict.log; \
	  echo "$$config: $$(tail -n 1 build/verdict.log) (exit $$(cat build/verdict.status))" >> build/verdicts; \
	done; \
	echo "--- verdicts"; cat build/verdicts; \
	[ -s build/verdicts ] && ! grep -qv '(exit 0)$$' build/verdicts

check: layout test signoff

# Block testbenches at the crossed corners, drawn cells extracted, outside CI
crossed: layout
	signoff sim sweeps/crossed.toml bal limsq buf ref --out build/crossed -j $(JOBS)

# Longer fixed-seed mismatch run at typical and one tone, outside CI
mismatch: layout
	signoff sim signoff/cedrim.toml tran --corner tt --at fin=$(MISMATCH_FIN) --samples $(MISMATCH_SAMPLES) --out build/mismatch -j $(JOBS)

# Model at typical alone, failing where its predicted fundamental suppression misses the hd1 limit
check-model: layout
	signoff sim sweeps/model.toml predict --corner tt --samples 0 --out build/check-model
	$(VENV)/bin/python -m model.check build/check-model

# Model over input power, tone and corner, transistors over input power at typical, and the
# 64-seed transistor runs placed in the model's population, outside CI
sweep: layout mismatch
	MODEL_JOBS=2 signoff sim sweeps/model.toml sweep --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 --out build/sweep/model -j $(JOBS)
	signoff sim signoff/cedrim.toml tran --corner tt --at fin=13e9,17e9,21e9 --at pin=-13,-10,-7 --samples 0 --out build/sweep/tran -j $(JOBS)
	$(VENV)/bin/python -m model.compare build/sweep build/mismatch

# Datasheet table and plots, from a whole run of signoff/cedrim.toml and from make sweep (SWEEP= leaves out the model plots)
datasheet: deps
	$(VENV)/bin/python scripts/datasheet.py $(RUN) $(if $(SWEEP),--sweep $(SWEEP)) --name "$(RUN_NAME)"

clean:
	rm -rf build
