# BURL: build, test and longer runs.
#   make            builds what the benches need from source
#   make test       the test command: unit tests, the dead-core test, then
#                   signoff run on each configuration in signoff/, then the
#                   pending list
#   make wake-plot  the whole macro's wake-up at typical, docs/wake.png
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit dead-core signoff-run wake-plot clean

all: build/rtl/burl_seq.vvp build/stab/burl_open.spice

# the wake sequencer, compiled for ngspice's d_cosim (Icarus, ivlng)
build/rtl/burl_seq.vvp: rtl/burl_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# the stab bench's break-point copy of the macro (generated)
build/stab/burl_open.spice: scripts/open_loop.py spice/burl_ota.spice spice/burl_stack.spice spice/burl_bias.spice spice/burl_core.spice spice/burl.spice
	@mkdir -p $(@D)
	$(PYTHON) scripts/open_loop.py $@

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# review R4: the iq and noise benches print no figure from a dead core
dead-core: all
	bash tests/dead_core.sh

signoff-run: all
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || rc=1; done; \
	echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending; exit $$rc

test: all unit dead-core signoff-run

build/venv/bin/python:
	$(PYTHON) -m venv build/venv
	build/venv/bin/pip install -q matplotlib

wake-plot: all build/venv/bin/python
	@# signoff sim exits non-zero when a row misses; the plot needs only the run's table
	-$(SIGNOFF) sim signoff/burl.toml wake --corner tt
	build/venv/bin/python scripts/plot_wake.py build/signoff/burl.sim.wake/spec/wake/tt/wake.dat docs/wake.png

clean:
	rm -rf build
