# ============================================================================
# Makefile    SCULL build, benches and tests
# ============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
SIGNOFF := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff
CONFIG  := signoff/scull.toml
CORNER  ?= tt

.PHONY: all seq venv macro bench signoff test clean

all: seq venv

# ----------------------------------------------------------------------------
# Sequencer gate netlist
# ----------------------------------------------------------------------------

seq: build/seq/scull_seq.spice

# abc hangs on some hosts unless TMPDIR is /tmp
build/seq/scull_seq.json build/seq/scull_seq.v &: rtl/scull_seq.sv flow/synth.tcl
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -c flow/synth.tcl

build/seq/scull_seq.spice: build/seq/scull_seq.json flow/netlist.py
	python3 flow/netlist.py build/seq/scull_seq.json -o $@

# ----------------------------------------------------------------------------
# Python for the bench scripts and tests
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q 'numpy>=2' pytest
	touch $@

# ----------------------------------------------------------------------------
# Benches and sign-off
# ----------------------------------------------------------------------------

# the whole macro at one corner, with its figures
macro: all
	$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER)

# any bench at one corner: make bench BENCH=sparam CORNER=ss_cold
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
