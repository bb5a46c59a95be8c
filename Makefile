PYTHON := .venv/bin/python
CONFIG := signoff/varsel.toml
BENCHES := sp nf iso arm bias

.PHONY: all venv tables estimates sim test clean

all: test

venv: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

tables: venv
	$(PYTHON) -m varsel.tables

estimates: venv
	$(PYTHON) layout/estimates.py

# main benches at typical, schematic, no mismatch samples
sim: venv
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/sim_$$bench.log 2>&1 || { cat build/sim_$$bench.log; exit 1; }; \
	  grep -E "^$$bench tt:" build/sim_$$bench.log; \
	done

test: venv
	$(PYTHON) -m pytest -q
	$(PYTHON) -m varsel.isolation
	signoff run $(CONFIG)

clean:
	rm -rf build
