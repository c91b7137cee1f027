# ----------------------------------------------------------------------------
# Makefile    build, test and sign-off targets
# ----------------------------------------------------------------------------
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS   := pfdcp pfd cp lf vco div2 bias vwin outbuf
BENCH   ?= loop
CORNER  ?= tt
SPEC    ?= build/signoff/stillock/spec

export PDK_ROOT

.PHONY: all netlists layout extracted layout-plot test check signoff sim flow loop-full osc-settle osc-spread ring-step band-step-full front-points crossings plots ramp-plot results icp-trim clean

all: netlists

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# Every leaf and the core must parse with the kit and instantiate cleanly.
netlists: build/netlists.ok

build/netlists.ok: $(addprefix ip/,$(addsuffix .spice,$(CELLS))) ip/stillock_core.spice bench/netlists.py
	@mkdir -p build
	$(PYTHON) bench/netlists.py build/netlists $(CELLS)
	@touch $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
layout: build/gds/pfdcp.gds build/gds/vco.gds build/lvs/vco.spice

build/gds/pfdcp.gds: layout/pfdcp.py ip/pfd.spice ip/cp.spice
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/pfdcp.py $@

build/gds/vco.gds: layout/vco.py ip/vco.spice
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/vco.py $@

# The oscillator's devices without its wire estimates, the schematic that its
# layout is compared with, written from ip/vco.spice
build/lvs/vco.spice: ip/vco.spice
	@mkdir -p build/lvs
	grep -v '^cw_' ip/vco.spice > $@

# Magic's netlists of the drawn blocks, their parallel fingers joined
extracted: build/extracted/pfdcp_joined.spice build/extracted/vco_joined.spice

build/extracted/%_joined.spice: build/gds/%.gds layout/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# Datasheet pictures of the drawn blocks
layout-plot: build/gds/pfdcp.gds build/gds/vco.gds
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/pfdcp.gds doc/layout_pfdcp.png
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/vco.gds doc/layout_vco.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed in turn
signoff: layout
	@echo "signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^$$'
	@mkdir -p build/ci
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; cat build/ci/$$name.log; \
	    [ "$$(cat build/ci/$$name.rc)" = 0 ] || status=1; \
	done; exit $$status

# Tests beside the sign-off runs, which print their logs once all have ended
check:
	@$(MAKE) --no-print-directory -j2 test signoff

# One bench at one corner while designing
sim: layout
	signoff sim signoff/stillock.toml $(BENCH) --corner $(CORNER)

# Stock OpenROAD flow of the controller into build/flow, about 10 minutes
flow:
	$(PYTHON) flow/flow.py

# Whole loop on transistors until it settles, at most 120 reference cycles, some hours
loop-full: layout
	@mkdir -p build
	signoff sim signoff/stillock.toml loopfull --corner $(CORNER) 2>&1 | tee build/loopfull-$(CORNER).txt

# Oscillator readings against runs three times as long at ss, about 15 CPU minutes a temperature
osc-settle: layout
	@mkdir -p build
	signoff sim signoff/stillock.toml oscsettle --corner ss 2>&1 | tee build/oscsettle-ss.txt

# One tracking band step on a running ring against the quasi-static map at
# ss and ff, -40 C, side by side, about an hour of CPU each
band-step-full: layout
	@mkdir -p build
	signoff sim signoff/stillock.toml bandstep --corner ss --at temp=-40 --out build/bandstep-ss > build/bandstep-ss.txt 2>&1 & \
	signoff sim signoff/stillock.toml bandstep --corner ff --at temp=-40 --out build/bandstep-ff > build/bandstep-ff.txt 2>&1; \
	status=$$?; wait $$! || status=1; \
	cat build/bandstep-ss/spec/bandstep/*/command.log build/bandstep-ff/spec/bandstep/*/command.log; exit $$status

# The ring's step response at the lock point, fast part and lag of the V-to-I
ring-step: layout
	signoff sim signoff/stillock.toml ringstep --corner $(CORNER)

# Spread of each band's centre over the nine points of the last sign-off run
osc-spread:
	$(PYTHON) bench/osc.py --spread build/signoff/stillock/spec/osc/*_temp_*/command.log

# PFD, comparator and dummy-node development benches at the nine points
front-points:
	$(PYTHON) bench/pfd_check.py --points build/pfd_points --jobs 2
	$(PYTHON) bench/vwin_points.py build/vwin_points --jobs 2
	$(PYTHON) bench/cp_track.py build/cp_track --jobs 2

# Block benches at the crossings of the corners, results in doc/crossings.rst
crossings:
	$(PYTHON) bench/crossings.py --jobs 4 --write doc/crossings.rst

# Datasheet plots from the last sign-off run
plots:
	$(PYTHON) doc/plots.py $(SPEC) --corner $(CORNER)

# README results table from the reports of a sign-off run, this clone's by default
results:
	$(PYTHON) doc/results.py $(or $(RUN),$(CURDIR))

# Pump current scale for a 2.12 MHz mean bandwidth, from the model bench's logs
icp-trim:
	$(PYTHON) bench/icp_trim.py $(SPEC)/model

# Model ramps sampled over time, from the model bench's parameter file
ramp-plot:
	$(PYTHON) model/ramp_plot.py $(SPEC)/model/$(CORNER)/stillock.params --corner $(CORNER)

clean:
	rm -rf build
