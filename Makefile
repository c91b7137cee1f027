# ----------------------------------------------------------------------------
# Makefile    build, test and sign-off targets
# ----------------------------------------------------------------------------
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS   := pfd cp lf vco div2 bias vwin outbuf
BENCH   ?= loop
CORNER  ?= tt

export PDK_ROOT

.PHONY: all netlists test check signoff sim loop-full plots clean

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
# Tests and sign-off
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^$$'
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

check: test signoff

# One bench at one corner while designing
sim:
	signoff sim signoff/stillock.toml $(BENCH) --corner $(CORNER)

# Whole loop on transistors for 40 reference cycles, about an hour
loop-full:
	@mkdir -p build
	signoff sim signoff/stillock.toml loopfull --corner $(CORNER) 2>&1 | tee build/loopfull-$(CORNER).txt

# Datasheet plots from the last sign-off run
plots:
	$(PYTHON) doc/plots.py build/signoff/stillock/spec --corner $(CORNER)

clean:
	rm -rf build
