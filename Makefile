PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml))

.PHONY: all seq netlist tables sim unit test clean

all: seq

seq: build/seq/seq.sp

build/seq/seq.sp: rtl/seq.sv scripts/seq.ys scripts/seq_spice.py
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -s scripts/seq.ys -l build/seq/yosys.log
	$(PYTHON) scripts/seq_spice.py build/seq/seq.json $@

netlist:
	$(PYTHON) scripts/netlist.py
	$(PYTHON) scripts/benches.py

tables:
	$(PYTHON) -m appvelt.tables build/tables

sim: seq
	$(SIGNOFF) sim signoff/appvelt.toml checkerboard --corner tt

unit:
	$(PYTHON) -m pytest -q tests

test: seq unit
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit $$?; \
	done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
