PYTHON := .venv/bin/python
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_ROOT ?= /opt/pdk
LEAVES := varsel_trsw varsel_lna1 varsel_lna2 varsel_bias varsel_gainmode
CONFIG := signoff/varsel.toml
BENCHES := sp nf iso arm bias model
CORNERS := tt ss_hot ss_cold ff_cold
DATASHEET_BUILD ?= build

.PHONY: all venv model tables estimates extract cds-bounds layout kit-rules layout-plot sim stages crossings linearity step-budget touchstone datasheet-plots datasheet-tables test clean

all: test

venv: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

tables: venv
	$(PYTHON) -m varsel.tables

# estimates read the drawn switch and its extracted coupling
estimates: layout extract
	$(PYTHON) layout/estimates.py

extract: layout
	signoff extract signoff/varsel_core.toml varsel_trsw

# S11 with the Cds remainder at both ends of its uncertainty, outside CI, recorded in runs/
cds-bounds: estimates
	$(PYTHON) -m varsel.cds_bounds

# kit devices from the PCells, then the drawn leaves
# An existing .venv is taken as it is, because a copy of the tree can leave
# requirements.txt newer than the stamp and make would rebuild it.
layout: $(if $(wildcard .venv/bin/python),,venv)
	@mkdir -p build/devices build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/devices.py -rd out=build/devices/devices.gds
	$(PYTHON) layout/core.py $(LEAVES)

kit-rules: layout
	$(KLAYOUT_PYTHON) layout/kit_rules.py $(LEAVES:%=build/gds/%.gds)

layout-plot: layout
	MPLBACKEND=Agg $(PYTHON) layout/plot.py build/gds/varsel_trsw.gds doc/plots/varsel_trsw_layout.png
	MPLBACKEND=Agg $(PYTHON) layout/plot.py build/gds/varsel_lna1.gds doc/plots/varsel_lna1_layout.png
	MPLBACKEND=Agg $(PYTHON) layout/plot.py build/gds/varsel_bias.gds doc/plots/varsel_bias_layout.png
	MPLBACKEND=Agg $(PYTHON) layout/plot.py build/gds/varsel_gainmode.gds doc/plots/varsel_gainmode_layout.png
	MPLBACKEND=Agg $(PYTHON) layout/plot.py build/gds/varsel_lna2.gds doc/plots/varsel_lna2_layout.png

# The benches extract the drawn leaves from build/gds, so every target that
# simulates the arm draws the layout first.

# main benches at typical, no mismatch samples; signoff sim exits 1 when a
# row misses, also a row bound to another corner, so a run is taken where it
# printed its figures and its only failures are missed rows (varsel/runs.py)
sim: venv layout model
	@mkdir -p build
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/sim_$$bench.log 2>&1; status=$$?; \
	  $(PYTHON) -m varsel.runs finished $(CONFIG) $$bench tt build/sim_$$bench.log $$status || { cat build/sim_$$bench.log; exit 1; }; \
	  grep -E "^$$bench tt:" build/sim_$$bench.log; \
	done
	@for bench in $(BENCHES); do grep -E "^\| [A-Z]" build/signoff/varsel.sim.$$bench/spec/table.md | grep -v "^| Row" || true; done

# stage currents and headroom at every corner (the bias bench's rows are typical only)
stages: venv layout
	@mkdir -p build
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) bias --corner $$corner --samples 0 > build/stages_$$corner.log 2>&1 || { cat build/stages_$$corner.log; exit 1; }; \
	  grep -E "^bias $$corner:" build/stages_$$corner.log || { cat build/stages_$$corner.log; exit 1; }; \
	done

# each block's shortest bench at the crossings, outside CI, recorded in runs/
crossings: venv layout
	$(PYTHON) -m varsel.crossings

# transistor power sweep at tt against the model, outside CI, recorded in runs/
linearity: $(if $(wildcard .venv/bin/python),,venv) layout model
	$(PYTHON) -m varsel.linearity

# gain step budget from stage 2's base currents, outside CI, recorded in runs/
step-budget: $(if $(wildcard .venv/bin/python),,venv) layout
	$(PYTHON) -m varsel.step_budget

# S2P files with noise parameters, both modes at every corner, in build/touchstone, outside CI
touchstone: $(if $(wildcard .venv/bin/python),,venv) layout
	$(PYTHON) -m varsel.touchstone

# The layout is drawn before any bench, because the benches extract it. The
# model's sweep comes last, so that a missing model bench fails after the
# other plots are made.
datasheet-plots: layout-plot model
	$(MAKE) --no-print-directory touchstone
	MPLBACKEND=Agg $(PYTHON) -m varsel.plots
	MPLBACKEND=Agg $(PYTHON) -m varsel.plots model

# the datasheet's result tables and the README's table from the last make test, outside CI
datasheet-tables: $(if $(wildcard .venv/bin/python),,venv)
	$(PYTHON) -m varsel.datasheet $(DATASHEET_BUILD) doc/results --readme README.md

test: venv estimates model
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory kit-rules
	$(MAKE) --no-print-directory stages
	signoff run signoff/varsel_core.toml
	signoff run $(CONFIG)

# Verilog-A model, read by the model bench
model: build/model/varsel.osdi

build/model/varsel.osdi: model/varsel.va
	@mkdir -p build/model
	openvaf $< -o $@

clean:
	rm -rf build
