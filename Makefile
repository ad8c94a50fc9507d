# ============================================================================
# Makefile    SCULL build, benches and tests
# ============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
SIGNOFF := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff
CONFIG  := signoff/scull.toml
CORNER  ?= tt

.PHONY: all seq venv macro bench signoff schematic test clean

all: seq venv layout fold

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
# Core layout, its folded extraction and its picture
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE    := signoff/scull_core.toml

.PHONY: layout fold picture

layout: build/layout/scull_core.mag
fold: build/layout/scull_core_folded.spice
picture: doc/scull_core.png

# Magic exits 0 after a script error and saves nothing, so its log is read.
build/layout/scull_core.mag: layout/scull_core.tcl
	mkdir -p build/layout
	rm -f build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/scull_core.tcl > magic.log 2>&1
	! grep -q "Error" build/layout/magic.log
	test -s $@

build/extracted/scull_core.spice build/extracted/scull_core.gds &: build/layout/scull_core.mag spice/scull_core.spice $(CORE)
	$(SIGNOFF) extract $(CORE) scull_core

build/layout/scull_core_folded.spice: build/extracted/scull_core.spice layout/fold.py
	python3 layout/fold.py $< -o $@

doc/scull_core.png: build/extracted/scull_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< -o $@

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

# every row on the schematic core, for the README's schematic column
schematic: all
	mkdir -p build/schematic
	sed -e '/^mag_path/d; /^layout /d; /^extracted /d' $(CONFIG) > build/schematic/scull.toml
	$(SIGNOFF) run build/schematic/scull.toml --only spec --out build/schematic/run

# ----------------------------------------------------------------------------
# Crossings and mismatch, run outside CI
# ----------------------------------------------------------------------------

.PHONY: crossings crossings_srf mismatch feed noise_sweep match_solve

# sparam, steps, noise, standby and macro at each crossing, two runs at a time
crossings: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) benches/crossings.py

# the sparam bench at each crossing with every coil's self-resonance 30% lower
crossings_srf: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) benches/crossings.py --benches sparam \
		--at coil_srf_scale=0.7 --jobs 2 --out build/crossings_srf

# gain law with the bench's supply feed at 0.5, 1 and 2 nH, tt and ss_hot
feed: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) benches/feed_record.py

# gate-source capacitor sweep at ss_hot with the match re-solved
noise_sweep: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) benches/noise_sweep.py

# Lg and Ls re-solved on the built core, S11 at five corners and NF at ss_hot
match_solve: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) benches/match_solve.py

# 200 fixed-seed mismatch samples of the steps bench at tt
mismatch: all
	mkdir -p build/mismatch
	$(SIGNOFF) sim $(CONFIG) steps --corner tt --samples 200 -j 2 --out build/mismatch/run \
		> build/mismatch/mismatch.log 2>&1; status=$$?; cat build/mismatch/mismatch.log; exit $$status

# ----------------------------------------------------------------------------
# Sequencer place and route
# ----------------------------------------------------------------------------

.PHONY: flow

# the stock OpenROAD flow on the synthesised sequencer, figures on stdout
flow: seq
	sh flow/flow.sh

# ----------------------------------------------------------------------------
# Datasheet tables
# ----------------------------------------------------------------------------

.PHONY: datasheet

CI_RUN := build/signoff/scull

# the README's results and the tables of doc/characteristics.rst and
# doc/model_figures.rst, from the report and the runs of the last
# `signoff run signoff/scull.toml`
datasheet: venv
	$(PYTHON) doc/tables.py $(CI_RUN) -o doc/characteristics.rst -m doc/model_figures.rst -r README.md

test: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Records, plots and Touchstone files
# ----------------------------------------------------------------------------

.PHONY: iip3 touchstone plots

# two-tone IIP3 of the extracted core at every gain code, at tt
iip3: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) benches/iip3_record.py

# Touchstone files of every gain code at the five corners, from the wide sweep
TOUCHSTONE_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

touchstone: all
	mkdir -p build/touchstone
	$(SIGNOFF) sim $(CONFIG) sparam --corner $(TOUCHSTONE_CORNERS) -j 2 --out build/touchstone/run \
		> build/touchstone/sparam.log 2>&1; status=$$?; cat build/touchstone/sparam.log; \
	$(PYTHON) benches/post/touchstone.py build/touchstone/run --corners $(TOUCHSTONE_CORNERS) \
		--source "extracted layout of scull_core with its fingers folded, every other block its schematic" \
		-o build/touchstone || status=1; exit $$status

# matplotlib comes from the package registry, for the plots alone
$(VENV)/.matplotlib: $(VENV)/.done
	$(PYTHON) -m pip install -q matplotlib
	touch $@

# datasheet plots from the sparam, noise and macro benches at tt
plots: all $(VENV)/.matplotlib
	mkdir -p build/plots
	$(SIGNOFF) sim $(CONFIG) sparam noise macro --corner tt -j 2 --out build/plots/run \
		> build/plots/sim.log 2>&1; status=$$?; cat build/plots/sim.log; \
	$(PYTHON) benches/plots.py build/plots/run -o doc || status=1; exit $$status
