# =============================================================================
# flow.mk : encoder through the stock OpenROAD flow
# =============================================================================

.PHONY: flow

# Slow and fast corners in one ORFS run under build/flow
flow:
	$(PYTHON) scripts/encoder_flow.py
