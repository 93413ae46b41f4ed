# =============================================================================
# encoder.mk : encoder co-simulation image, gate netlist and tests
# =============================================================================

ENCODER_BUILD   := build/encoder
ENCODER_RTL     := rtl/lepfold_encoder.sv
ENCODER_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
ENCODER_LIB     := $(ENCODER_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
ENCODER_CELLS   := $(ENCODER_STDCELL)/spice/sg13g2_stdcell.spice

.PHONY: encoder encoder-netlist encoder-test encoder-gate-test

encoder: $(ENCODER_BUILD)/encoder_cosim.vvp

encoder-netlist: $(ENCODER_BUILD)/lepfold_encoder.spice

encoder-test:
	python3 benches/encoder_bench.py

# The same testbench on the gate netlist, with the kit's zero-delay models.
encoder-gate-test: $(ENCODER_BUILD)/lepfold_encoder.spice
	iverilog -g2012 -o $(ENCODER_BUILD)/encoder_gate_tb.vvp \
	    $(ENCODER_STDCELL)/verilog/sg13g2_udp.v $(ENCODER_STDCELL)/verilog/sg13g2_stdcell.v \
	    $(ENCODER_BUILD)/lepfold_encoder.v tests/encoder_tb.sv 2> $(ENCODER_BUILD)/encoder_gate_tb.log
	vvp -n $(ENCODER_BUILD)/encoder_gate_tb.vvp | grep -E '^(checks|failures) = '
	iverilog -g2012 -o $(ENCODER_BUILD)/encoder_gate_reset_tb.vvp \
	    $(ENCODER_STDCELL)/verilog/sg13g2_udp.v $(ENCODER_STDCELL)/verilog/sg13g2_stdcell.v \
	    $(ENCODER_BUILD)/lepfold_encoder.v tests/encoder_reset_tb.sv 2>> $(ENCODER_BUILD)/encoder_gate_tb.log
	vvp -n $(ENCODER_BUILD)/encoder_gate_reset_tb.vvp | grep -E '^unknown_outputs = '

# -----------------------------------------------------------------------------
# Icarus image for d_cosim
# -----------------------------------------------------------------------------

$(ENCODER_BUILD)/encoder_cosim.vvp: rtl/encoder_cosim.sv $(ENCODER_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s encoder_cosim -o $@ $^

# -----------------------------------------------------------------------------
# Gate netlist
# -----------------------------------------------------------------------------

# Stubs of the kit cells with the pin order of their SPICE subcircuits,
# supplies left out.
$(ENCODER_BUILD)/sg13g2_spice_ports.v: $(ENCODER_CELLS)
	mkdir -p $(@D)
	awk 'tolower($$1) == ".subckt" { \
	    printf "(* blackbox *)\nmodule %s (", $$2; sep = ""; \
	    for (i = 3; i <= NF; i++) if ($$i != "VDD" && $$i != "VSS") { printf "%s%s", sep, $$i; sep = ", " } \
	    print ");"; \
	    for (i = 3; i <= NF; i++) if ($$i != "VDD" && $$i != "VSS") printf "    inout %s;\n", $$i; \
	    print "endmodule" }' $< > $@

# write_spice gives the cells no supply pins. Every kit cell ends in VDD VSS,
# so VDDD VSSD go in front of the cell name and at the end of the port list.
$(ENCODER_BUILD)/lepfold_encoder.spice: $(ENCODER_RTL) scripts/encoder_synth.ys $(ENCODER_BUILD)/sg13g2_spice_ports.v
	mkdir -p $(@D)
	ln -sf $(ENCODER_LIB) $(ENCODER_BUILD)/sg13g2_stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l $(ENCODER_BUILD)/yosys.log -s scripts/encoder_synth.ys
	awk '/^X/ { $$NF = "VDDD VSSD " $$NF } \
	     /^\.SUBCKT/ { $$0 = $$0 " VDDD VSSD" } \
	     { print }' $(ENCODER_BUILD)/lepfold_encoder.raw.spice > $@
