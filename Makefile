# ravagc: main job, tests and long records
# `make main` runs the channel at the typical corner and plots it; `make test` is what CI runs.

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/ravagc.toml

# simulations at once in the long records
JOBS ?= 2

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1

.PHONY: main test pytest signoff pending layout layout-plot flow netlist blocks \
  crossed-corners mismatch-records acquisition-record ofdm-record datasheet datasheet-curves clean

main: $(VENV)/ready layout
	$(SIM) function --corner tt --samples 0
	$(SIM) regulation --corner tt
	$(SIM) gain_range --corner tt
	$(SIM) bandwidth --corner tt
	$(PYTHON) -m ravagc.plots build/signoff doc/plots

test: pytest layout flow signoff pending

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready layout flow
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Drawn cells, from their Magic scripts
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
EXTRACTED := $(LAYOUTS:.gds=.extracted.spice)

layout: $(LAYOUTS) $(EXTRACTED)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; tail -20 build/layout/$*.log; exit 1; }

# The simulated netlist of each drawn cell; the extraction needs only python3's standard library.
build/layout/%.extracted.spice: build/layout/%.gds circuits/%.spice ravagc/extraction.py
	python3 -m ravagc.extraction $< circuits/$*.spice $@

layout-plot: $(VENV)/ready build/layout/vga.gds
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} -m ravagc.layout_plot \
	  build/layout/vga.gds doc/plots/vga_layout.png

# Test-mode logic through the kit's OpenROAD flow, and the netlist of it that the channel simulates.
# make netlist refreshes the committed circuits/test_ctrl.spice after a change to the RTL or the flow.
export FLOW_HOME ?= /opt/orfs/flow

flow: build/flow/test_ctrl.spice

build/flow/test_ctrl.v: rtl/test_ctrl.sv $(wildcard flow/*)
	bash flow/run.sh

build/flow/test_ctrl.spice: build/flow/test_ctrl.v ravagc/netlist.py
	python3 -m ravagc.netlist $< $@

netlist: build/flow/test_ctrl.spice
	cp $< circuits/test_ctrl.spice

pending:
	@echo "== signoff/pending"; cat signoff/pending

# Block testbenches at tt, one after another
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

blocks: $(VENV)/ready
	@for bench in $(BLOCK_BENCHES); do \
	  signoff sim benches/blocks/blocks.toml $$bench --corner tt || exit 1; \
	done

# Crossed corners: each block's short testbench set at tt and at every crossing of
# benches/blocks/crossed.toml, then settling and agc_loop at the two crossings nearest a block need.
# One signoff sim per run, because signoff drops a row from values.csv when any of its runs fails.
CROSSED := benches/blocks/crossed.toml
CROSSED_OUT := build/signoff/crossed
RUN_CROSSED = xargs -n 2 -P $(JOBS) sh -c 'mkdir -p $(CROSSED_OUT)/$$0 && \
  signoff sim $(CROSSED) $$1 --corner $$0 --samples 0 --out $(CROSSED_OUT)/$$0/$$1 \
  > $(CROSSED_OUT)/$$0/$$1.log 2>&1; echo "$$1 at $$0: exit status $$?"'

crossed-corners: $(VENV)/ready layout
	rm -rf $(CROSSED_OUT)
	$(PYTHON) -m ravagc.crossed blocks $(CROSSED) | $(RUN_CROSSED)
	$(PYTHON) -m ravagc.crossed channel $(CROSSED) $(CROSSED_OUT) > $(CROSSED_OUT)/channel.txt
	$(RUN_CROSSED) < $(CROSSED_OUT)/channel.txt
	$(PYTHON) -m ravagc.crossed record $(CROSSED) $(CROSSED_OUT) doc/records/crossed_corners.md

# The settling testbench over the fixed mismatch seeds at the corners that CI does not judge
# (it judges tt and ss_cold), failed seeds too. SAMPLES=2 with another MISMATCH_RECORD checks the target quickly.
SAMPLES ?= 30
MISMATCH_CORNERS := ss_hot ff_hot ff_cold
MISMATCH_OUT := build/signoff/mismatch
MISMATCH_RECORD ?= doc/records/mismatch_corners.md

mismatch-records: $(VENV)/ready layout
	rm -rf $(MISMATCH_OUT)
	@for corner in $(MISMATCH_CORNERS); do \
	  mkdir -p $(MISMATCH_OUT)/$$corner; \
	  $(SIM) settling --corner $$corner --samples $(SAMPLES) -j $(JOBS) \
	    --out $(MISMATCH_OUT)/$$corner/settling > $(MISMATCH_OUT)/$$corner/settling.log 2>&1; \
	  echo "settling at $$corner: exit status $$?"; \
	done
	$(PYTHON) -m ravagc.mismatch $(MISMATCH_OUT) $(SAMPLES) $(MISMATCH_RECORD) $(MISMATCH_CORNERS)

# Acquisition sweep and 52-tone input at tt, transistors against the model, misses recorded too.
# The model's parameters come from the model bench at tt and are kept for both records.
RECORDS := benches/records/records.toml
RECORDS_OUT := build/records
MODEL_PARAMETERS := $(RECORDS_OUT)/model/spec/model/tt/model_parameters.json
OFDM_SOURCE := $(RECORDS_OUT)/ofdm_source.spice
RUN_RECORD = xargs -n 1 -P $(JOBS) sh -c 'rm -rf $(RECORDS_OUT)/$$0 && \
  signoff sim $(RECORDS) $$0 --corner tt --samples 0 --out $(RECORDS_OUT)/$$0 \
  > $(RECORDS_OUT)/$$0.log 2>&1; echo "$$0 at tt: exit status $$?"'

$(MODEL_PARAMETERS): $(wildcard ravagc/model.py ravagc/model_bench.py) | $(VENV)/ready layout
	rm -rf $(RECORDS_OUT)/model
	@mkdir -p $(RECORDS_OUT)
	$(SIM) model --corner tt --samples 0 --out $(RECORDS_OUT)/model > $(RECORDS_OUT)/model.log 2>&1; \
	  echo "model at tt: exit status $$?"

$(OFDM_SOURCE): ravagc/records.py | $(VENV)/ready
	$(PYTHON) -m ravagc.records source $@

acquisition-record: $(MODEL_PARAMETERS) | $(VENV)/ready layout
	echo acquisition | $(RUN_RECORD)
	$(PYTHON) -m ravagc.records acquisition $(RECORDS_OUT) doc/records/acquisition.md doc/plots/acquisition.png

ofdm-record: $(MODEL_PARAMETERS) $(OFDM_SOURCE) | $(VENV)/ready layout
	printf 'ofdm_low\nofdm_high\n' | $(RUN_RECORD)
	$(PYTHON) -m ravagc.records ofdm $(RECORDS_OUT) doc/records/ofdm.md doc/plots/ofdm.png

# Datasheet: the characteristics table from the values of the last whole `make signoff`, named by
# RUN (for example RUN="whole run of commit 1234abc"), and the curves from the runs that make them.
SIGNOFF_VALUES := build/signoff/ravagc/spec/values.csv

datasheet: $(VENV)/ready
	@test -n "$(RUN)" || { echo 'datasheet: name the run, RUN="whole run of commit ..."'; exit 1; }
	$(PYTHON) -m ravagc.datasheet signoff/ravagc.toml $(SIGNOFF_VALUES) signoff/pending "$(RUN)" doc/datasheet.md

datasheet-curves: main acquisition-record ofdm-record layout-plot

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

clean:
	rm -rf build
