# =============================================================================
# layout.mk : drawn fi_core and its picture
# =============================================================================

LAYOUT_BUILD := build/gds
KLAYOUT_ENV  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-picture

layout: $(LAYOUT_BUILD)/fi_core.gds

$(LAYOUT_BUILD)/fi_core.gds: scripts/fi_core_layout.py cells/fi_core.spice
	@mkdir -p $(LAYOUT_BUILD)
	$(KLAYOUT_ENV) klayout -zz -r scripts/fi_core_layout.py -rd out=$@

# The picture is committed, so it is remade on request only.
layout-picture: $(LAYOUT_BUILD)/fi_core.gds
	$(KLAYOUT_ENV) klayout -zz -r scripts/fi_core_picture.py -rd gds=$< -rd png=doc/fi_core.png
