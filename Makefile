# BURL build, tests and longer runs
SHELL := /bin/bash
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit dead-core signoff-run wake-plot layout-plot mc-long crossings clean

all: build/rtl/burl_seq.vvp build/stab/burl_open.spice build/layout/burl_core.gds

# the wake sequencer, compiled for ngspice's d_cosim (Icarus, ivlng)
build/rtl/burl_seq.vvp: rtl/burl_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# the stab bench's break-point copy of the macro (generated)
build/stab/burl_open.spice: scripts/open_loop.py spice/burl_ota.spice spice/burl_stack.spice spice/burl_bias.spice spice/burl_core.spice spice/burl.spice
	@mkdir -p $(@D)
	$(PYTHON) scripts/open_loop.py $@

# the drawn reference core (klayout.db script placing the kit's PCells)
build/layout/burl_core.gds: layout/burl_core.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/burl_core.py $@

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
	build/venv/bin/python scripts/plot_wake.py build/signoff/burl.sim.wake/spec/wake/tt/wake.dat doc/wake.png

clean:
	rm -rf build

# picture of the drawn core for the docs (klayout, no display needed)
layout-plot: build/layout/burl_core.gds
	klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/burl_core.gds -rd png=doc/burl_core.png

# mismatch with 20 samples (CI takes 10): VREF at every corner, and the 10 us
# ramp at 2.0 and 3.6 V (results in doc/design-notes.md)
mc-long: all
	$(SIGNOFF) sim signoff/burl.toml mc_corners ramp_mc --samples 20 --out build/mc_long

# crossings outside CI: every block bench and iq, ramp_fast and wake at the
# eight crossing corners (results in doc/design-notes.md)
CROSSINGS := sf_cold_low,sf_hot_high,fs_cold_low,fs_hot_high,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
crossings: all
	$(SIGNOFF) sim crossings/burl_crossings.toml blk_bias blk_stack blk_start blk_filt blk_ls iq ramp_fast wake --corner $(CROSSINGS) --out build/crossings
