# ============================================================================
# Makefile   lepfold builds, tests and sign-off runs
# ============================================================================

PYTHON ?= python3
CONFIG := signoff/lepfold.toml

.PHONY: all build test staircase signoff crossed model-sine clean

all: build

include mk/encoder.mk
include mk/layout.mk

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: encoder encoder-netlist layout

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests
	$(PYTHON) benches/encoder_bench.py

# the whole converter at the typical corner
staircase: build
	signoff sim $(CONFIG) staircase --corner tt

signoff: build
	signoff run $(CONFIG)

# Shortest bench of each block at the crossed corners, outside CI. Each run
# folder is emptied by the next corner, so the figures are read off the
# printed summaries.
CROSSED        := signoff/crossed/crossed.toml
CROSSED_CORNERS := fast_low slow_rc_fast fast_rc_slow
crossed: build
	status=0; \
	for corner in $(CROSSED_CORNERS); do \
	    for bench in loop sample_hold dnl clock_dev comparator_dev; do \
	        signoff sim $(CROSSED) $$bench --corner $$corner --samples 0 || status=1; \
	    done; \
	done; \
	exit $$status

# Transistor codes of a 95 MHz sine at the slow corner against the model's,
# outside CI
model-sine: build
	signoff sim $(CONFIG) model_sine --corner slow --samples 0

clean:
	rm -rf build
