# ============================================================================
# Makefile   lepfold builds, tests and sign-off runs
# ============================================================================

PYTHON ?= python3
CONFIG := signoff/lepfold.toml

.PHONY: all build test staircase signoff stimulus clean

all: build

include mk/encoder.mk
include mk/layout.mk

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: encoder encoder-netlist layout

stimulus:
	$(PYTHON) benches/make_staircase.py > benches/staircase_stimulus.spice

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

clean:
	rm -rf build
