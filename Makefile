SIGNOFF ?= signoff
# one slot for each 3.7 GB that a whole-macro ngspice run holds, counting swap (most of a run's memory is
# read only while parsing, see .ci/run), once 4 GB are set aside for the system and the other runs; six
# slots with no swap left 2 GB of 24 GB; never more slots than cores
MEMORY_GB := $(shell awk '/^(MemTotal|SwapTotal):/ {kb += $$2} END {print int(kb / 1048576)}' /proc/meminfo)
JOBS ?= $(shell echo $(MEMORY_GB) $$(nproc) | awk '{n = int(($$1 - 4) / 3.7); if (n > $$2) n = $$2; if (n < 1) n = 1; print n}')
CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml))

# every Python step, the benches' post scripts included, runs in this environment
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all env seq gds picture netlist tables sim crossings characterize review-pd datasheet seqbench seqreset seqflow unit test clean

all: seq

env: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

seq: build/seq/seq.sp

# the Yosys script reads the kit's Liberty through a link, because it cannot expand PDK_ROOT
build/seq/seq.sp: rtl/seq.sv scripts/seq.ys scripts/seq_spice.py $(VENV)/ready
	mkdir -p build/seq
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/seq/hd.lib
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -s scripts/seq.ys
	$(PYTHON) scripts/seq_spice.py build/seq/seq.json $@

gds: build/gds/column.gds

build/gds/column.gds: scripts/column_layout.py $(VENV)/ready
	$(PYTHON) scripts/column_layout.py $@

picture: doc/column_layout.png

doc/column_layout.png: scripts/column_picture.py build/gds/column.gds
	$(PYTHON) scripts/column_picture.py build/gds/column.gds $@

netlist: env
	$(PYTHON) scripts/netlist.py
	$(PYTHON) scripts/benches.py

tables: env
	$(PYTHON) -m appvelt.tables build/tables

sim: seq gds
	$(SIGNOFF) sim signoff/appvelt.toml checkerboard --corner tt --at vdd=1.0

seqbench:
	bash tests/seq/seqbench.sh

seqreset:
	bash tests/seq/seqreset.sh

seqflow:
	bash scripts/seqflow.sh

# power-down and power-up cases on the whole macro, outside CI, one run at a time; results go into doc/power.rst
review-pd: seq gds
	$(SIGNOFF) run -j 1 benches/review_pd.toml

# the crossings of the supply, temperature and MIM ranges, outside CI; results go into doc/
crossings: seq gds
	$(SIGNOFF) run -j $(JOBS) benches/crossings.toml

# the datasheet's stretch rows that CI does not run (input holds at ff_hot, delays at 0.8 V); results go into doc/
characterize: seq
	$(SIGNOFF) run -j $(JOBS) benches/characterize.toml

# the datasheet's plots, each from the simulations that scripts/datasheet.py runs; results go into doc/
datasheet: seq gds picture
	$(PYTHON) scripts/datasheet.py doc/plots --jobs $(JOBS)

unit: env
	$(PYTHON) -m pytest -q tests

# every configuration runs, so that one that fails does not hide the others; make fails at the end
test: seq gds unit
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run -j $(JOBS) $$config || status=$$?; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
