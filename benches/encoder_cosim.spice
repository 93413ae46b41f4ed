* ============================================================================
* encoder_cosim.spice   lepfold_encoder as RTL under d_cosim, for benches
* ============================================================================
* Runs rtl/lepfold_encoder.sv in Icarus through ngspice's d_cosim. The deck
* defines the model encoder_rtl, because only the deck's own text gets $ROOT
* for the image path (build/encoder/encoder_cosim.vvp, made by make encoder).
* Bridges switch at half the supply with 10 ps delays, since every XSPICE
* delay defaults to 1 ns.

.subckt lepfold_encoder clk pd
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 range_lo range_hi
+ dout0 dout1 dout2 dout3 dout4 dout5 valid vddd vssd

Ato_digital [clk pd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+            fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2
+            range_lo range_hi]
+           [clk_d pd_d fine0_d fine1_d fine2_d fine3_d fine4_d fine5_d fine6_d
+            fine7_d fine8_d fine9_d fine10_d fine11_d fine12_d fine13_d fine14_d
+            fine15_d coarse0_d coarse1_d coarse2_d range_lo_d range_hi_d] to_digital

* The shim hands the bracket lists over MSB first.
Aencoder [range_hi_d range_lo_d coarse2_d coarse1_d coarse0_d fine15_d fine14_d
+         fine13_d fine12_d fine11_d fine10_d fine9_d fine8_d fine7_d fine6_d
+         fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d pd_d clk_d]
+        [valid_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] encoder_rtl

Ato_analog [dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d valid_d]
+          [dout0 dout1 dout2 dout3 dout4 dout5 valid] to_analog

.model to_digital  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog   dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=80p t_fall=80p)
.ends lepfold_encoder
