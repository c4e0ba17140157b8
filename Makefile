# ravagc: main job, tests and long records
# `make main` runs the channel at the typical corner and plots it; `make test` is what CI runs.

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/ravagc.toml

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1

.PHONY: main test pytest signoff pending blocks mismatch-regulation clean

main: $(VENV)/ready
	$(SIM) function --corner tt
	$(SIM) regulation --corner tt
	$(SIM) gain_range --corner tt
	$(PYTHON) -m ravagc.plots build/signoff doc/plots

test: pytest signoff pending

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# Block testbenches at tt, one after another
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

blocks: $(VENV)/ready
	@for bench in $(BLOCK_BENCHES); do \
	  signoff sim benches/blocks/blocks.toml $$bench --corner tt || exit 1; \
	done

# Closed-loop settled amplitude at 80 mVpp over the 30 fixed mismatch seeds at tt.
# Failures are recorded too; the file is committed with this target as its generator.
mismatch-regulation: $(VENV)/ready
	$(SIM) function --corner tt --samples 30 | tee build/mismatch_regulation.log
	$(PYTHON) -m ravagc.record build/signoff/ravagc.sim.function/spec/values.csv \
	  doc/records/mismatch_regulation.txt

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

clean:
	rm -rf build
