# =============================================================================
# layout.mk : drawn fi_core, its extraction and its picture
# =============================================================================

LAYOUT_BUILD := build/gds
PEX_BUILD    := build/pex
KLAYOUT_ENV  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGIC_TECH   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech

.PHONY: layout layout-picture

# The planted layout faults rebuild with this target, so it makes the
# simulated netlist as well as the GDS.
layout: $(LAYOUT_BUILD)/fi_core.gds $(PEX_BUILD)/fi_core.spice

# The kit's PCell library writes a preprocessed module into the temporary
# folder and removes it after loading, under a fixed name. Two KLayout runs
# that start together (the planted faults build side by side) then remove
# each other's file, so each run gets a temporary folder of its own.
klayout_run = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_ENV) klayout -zz -r $(1); \
    status=$$?; rm -rf $$tmp; exit $$status

$(LAYOUT_BUILD)/fi_core.gds: scripts/fi_core_layout.py cells/fi_core.spice
	@mkdir -p $(LAYOUT_BUILD)
	$(call klayout_run,scripts/fi_core_layout.py -rd out=$@)

# Capacitance only, fingers unmerged
$(PEX_BUILD)/fi_core.magic.spice: $(LAYOUT_BUILD)/fi_core.gds scripts/fi_core_extract.tcl
	@mkdir -p $(PEX_BUILD)
	cd $(PEX_BUILD) && GDS=$(abspath $<) OUT=fi_core.magic.spice \
	    magic -dnull -noconsole -T $(MAGIC_TECH) $(abspath scripts/fi_core_extract.tcl) > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }

# Merged netlist that the benches simulate
$(PEX_BUILD)/fi_core.spice: $(PEX_BUILD)/fi_core.magic.spice scripts/fi_core_netlist.py cells/fi_core.spice
	$(PYTHON) scripts/fi_core_netlist.py $< cells/fi_core.spice $@

# The picture is committed, so it is remade on request only.
layout-picture: $(LAYOUT_BUILD)/fi_core.gds
	$(call klayout_run,scripts/fi_core_picture.py -rd gds=$< -rd png=doc/fi_core.png)
