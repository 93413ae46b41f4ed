# =============================================================================
# lepfold_encoder.sdc : encoder constraints at 200 MHz
# =============================================================================

create_clock -name clk -period 5.0 [get_ports clk]

set latch_inputs [get_ports {fine[*] coarse[*] range_lo range_hi}]
set outputs      [get_ports {dout[*] valid}]

# -----------------------------------------------------------------------------
# Drivers, loads and derates
# -----------------------------------------------------------------------------

# The latch outputs come from the NAND hold latch of each comparator.
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y $latch_inputs
set_driving_cell -lib_cell sg13g2_buf_4   -pin X [get_ports {clk pd}]
set_load 0.010 $outputs

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Latch decisions
# -----------------------------------------------------------------------------

# The strobe follows the encoder clock by 33 to 49 ps, and a latch decides a
# slow input crossing 0.32 ns (fast) to 1.23 ns (slow) after the strobe
# (clock_dev and comparator_dev benches of signoff/crossed/crossed.toml, fast
# and slow, commit 0a82831). The SR latch then holds for a full cycle and is
# taken on the falling edge, so 1.5 ns bounds the latest change with room for
# wiring, and no change comes before the rising edge.
set_input_delay -clock clk -max 1.5 $latch_inputs
set_input_delay -clock clk -min 0.0 $latch_inputs

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

# DOUT and VALID are read on the next rising edge of the same clock.
set_output_delay -clock clk -max 0.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# -----------------------------------------------------------------------------
# Power-down
# -----------------------------------------------------------------------------

# PD only clears the two release flops, whose second stage retimes its fall,
# so a recovery miss on the first stage costs a cycle of wake time and no
# more. The path keeps a one-cycle bound on its delay and no removal check.
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
