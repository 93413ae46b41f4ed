# ============================================================================
# Makefile   lepfold builds, tests and sign-off runs
# ============================================================================

PYTHON ?= python3
CONFIG := signoff/lepfold.toml
CORNER ?= tt

.PHONY: help all build test sim staircase signoff crossed slow-hot mismatch-wide plots model-sine pd-phase clean

# ----------------------------------------------------------------------------
# Help
# ----------------------------------------------------------------------------

help:
	@echo "make build                         encoder image and netlist, core GDS and extraction"
	@echo "make test                          unit tests, encoder bench and reset test"
	@echo "make sim BENCH=wake CORNER=slow    one bench of $(CONFIG) at one corner, no mismatch"
	@echo "make staircase                     the whole converter at tt"
	@echo "make signoff                       signoff run on $(CONFIG)"
	@echo "make crossed                       shortest block benches at the crossed corners"
	@echo "make slow-hot                      end codes, their wake and DC transitions at ss, 1.08 V, 110 C"
	@echo "make mismatch-wide                 DC transitions at tt under sixty fixed-seed mismatch samples"
	@echo "make flow                          encoder through the OpenROAD flow, slow and fast"
	@echo "make layout-picture                PNG of the drawn core for doc/"
	@echo "make plots RUN=DIR PLOTS=dnl,wake  datasheet curves from a signoff run's spec folder"
	@echo "make model-sine                    32 transistor conversions of a 95 MHz sine at slow against the model"
	@echo "make pd-phase                      wake at eight phases of PD's fall at slow, then the worst at other inputs"
	@echo "make clean                         remove build/"

all: build

include mk/encoder.mk
include mk/layout.mk
include mk/flow.mk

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

# one bench at one corner, without its mismatch samples
sim: build
	@test -n "$(BENCH)" || { echo "make sim: give BENCH=NAME, for example BENCH=wake"; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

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

# End codes of the whole converter held to the function row's limit, their
# wake held to the wake row's, and the DC transitions of the core, at the
# crossed corner that puts slow devices at 110 C, outside CI
slow-hot: build
	status=0; \
	signoff sim $(CROSSED) staircase_ends --corner slow_hot --samples 0 || status=1; \
	signoff sim $(CROSSED) wake_ends --corner slow_hot --samples 0 || status=1; \
	signoff sim $(CROSSED) dnl --corner slow_hot --samples 0 || status=1; \
	exit $$status

# DC transitions of the core at tt under sixty fixed-seed mismatch samples
# (seeds 1 to 60, the ten of the locked rows among them), held to the limits
# of the dnl and missing-codes rows by the rows dnl_mismatch_wide and
# missing_codes_mismatch_wide of the crossed configuration, outside CI
mismatch-wide: build
	signoff sim $(CROSSED) dnl --corner tt

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# The PNGs are committed, so they are remade on request only, from the spec
# folder of a signoff run of $(CONFIG).
RUN   ?= build/signoff/lepfold/spec
# The ENOB plot needs a frequency sweep from the model bench, which it does
# not write yet, so it is made only when asked for (PLOTS=enob).
PLOTS ?= dnl,transfer,wake
plots:
	$(PYTHON) scripts/datasheet_plots.py $(RUN) --only $(PLOTS)

# Transistor codes of a 95 MHz sine at the slow corner against the model's,
# outside CI
model-sine: build
	signoff sim $(CONFIG) model_sine --corner slow --samples 0

# Wake against the phase of PD's fall at the slow corner, outside CI.
# PD_PHASES sets the number of phases and LEPFOLD_PROCESSES the simulations
# at once (4).
pd-phase: build
	signoff sim $(CONFIG) pd_phase --corner slow --samples 0

clean:
	rm -rf build
