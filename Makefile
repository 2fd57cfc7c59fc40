PYTHON ?= python3
SIGNOFF ?= signoff
# six whole-macro runs of 3.4 GB each fit in 24 GB
JOBS ?= 6
CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml))

.PHONY: all seq netlist tables sim unit test clean

all: seq

seq: build/seq/seq.sp

# the Yosys script reads the kit's Liberty through a link, because it cannot expand PDK_ROOT
build/seq/seq.sp: rtl/seq.sv scripts/seq.ys scripts/seq_spice.py
	mkdir -p build/seq
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/seq/hd.lib
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -s scripts/seq.ys
	$(PYTHON) scripts/seq_spice.py build/seq/seq.json $@

netlist:
	$(PYTHON) scripts/netlist.py
	$(PYTHON) scripts/benches.py

tables:
	$(PYTHON) -m appvelt.tables build/tables

sim: seq
	$(SIGNOFF) sim signoff/appvelt.toml checkerboard --corner tt --at vdd=1.0

unit:
	$(PYTHON) -m pytest -q tests

test: seq unit
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run -j $(JOBS) $$config || exit $$?; \
	done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
