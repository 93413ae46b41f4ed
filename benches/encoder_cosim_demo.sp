lepfold encoder co-simulation demo
* =============================================================================
* encoder_cosim_demo.sp : encoder RTL run by d_cosim under ngspice
* =============================================================================

* d_cosim with simulation="ivlng" loads ivlng.so from ngspice's code model
* folder (/usr/local/lib/ngspice). That shim opens libvvp.so from the same
* folder, registers ivlng.vpi as a VPI module and runs the first sim_args entry
* as an Icarus image. Build the image before the run with
*   iverilog -g2012 -s encoder_cosim -o build/encoder/encoder_cosim.vvp
*            rtl/encoder_cosim.sv rtl/lepfold_encoder.sv
* (make encoder). The module needs a timescale, and its ports are one input
* and one output vector.

* -----------------------------------------------------------------------------
* Clock and power-down
* -----------------------------------------------------------------------------

Vclk       clk_src       0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
Vpd        pd_src        0 pwl(0 {vdd} 12.3n {vdd} 12.35n 0)

* -----------------------------------------------------------------------------
* Latch outputs
* -----------------------------------------------------------------------------

* codes 5, 17, 31, 32, 46, 63 and 0 (below range), 20 ns each from 60.3 ns
Vfine0     fine0_src     0 pwl(0 0 60.3n 0 60.35n {vdd} 80.3n {vdd} 80.35n 0 120.3n 0 120.35n {vdd} 160.3n {vdd} 160.35n 0)
Vfine1     fine1_src     0 pwl(0 0 60.3n 0 60.35n {vdd} 80.3n {vdd} 80.35n 0 140.3n 0 140.35n {vdd} 160.3n {vdd} 160.35n 0)
Vfine2     fine2_src     0 pwl(0 0 60.3n 0 60.35n {vdd} 100.3n {vdd} 100.35n 0 140.3n 0 140.35n {vdd} 160.3n {vdd} 160.35n 0)
Vfine3     fine3_src     0 pwl(0 0 60.3n 0 60.35n {vdd} 100.3n {vdd} 100.35n 0 140.3n 0 140.35n {vdd} 160.3n {vdd} 160.35n 0)
Vfine4     fine4_src     0 pwl(0 0 60.3n 0 60.35n {vdd} 100.3n {vdd} 100.35n 0 140.3n 0 140.35n {vdd} 160.3n {vdd} 160.35n 0)
Vfine5     fine5_src     0 pwl(0 0 60.3n 0 60.35n {vdd} 100.3n {vdd} 100.35n 0 140.3n 0 140.35n {vdd} 160.3n {vdd} 160.35n 0)
Vfine6     fine6_src     0 pwl(0 0 80.3n 0 80.35n {vdd} 100.3n {vdd} 100.35n 0 140.3n 0 140.35n {vdd} 160.3n {vdd} 160.35n 0)
Vfine7     fine7_src     0 pwl(0 0 80.3n 0 80.35n {vdd} 100.3n {vdd} 100.35n 0 140.3n 0 140.35n {vdd} 160.3n {vdd} 160.35n 0)
Vfine8     fine8_src     0 pwl(0 0 80.3n 0 80.35n {vdd} 100.3n {vdd} 100.35n 0 140.3n 0 140.35n {vdd} 160.3n {vdd} 160.35n 0)
Vfine9     fine9_src     0 pwl(0 0 80.3n 0 80.35n {vdd} 100.3n {vdd} 100.35n 0 140.3n 0 140.35n {vdd} 160.3n {vdd} 160.35n 0)
Vfine10    fine10_src    0 pwl(0 0 80.3n 0 80.35n {vdd} 100.3n {vdd} 100.35n 0 140.3n 0 140.35n {vdd} 160.3n {vdd} 160.35n 0)
Vfine11    fine11_src    0 pwl(0 0 80.3n 0 80.35n {vdd} 100.3n {vdd} 100.35n 0 140.3n 0 140.35n {vdd} 160.3n {vdd} 160.35n 0)
Vfine12    fine12_src    0 pwl(0 0 80.3n 0 80.35n {vdd} 100.3n {vdd} 100.35n 0 140.3n 0 140.35n {vdd} 160.3n {vdd} 160.35n 0)
Vfine13    fine13_src    0 pwl(0 0 80.3n 0 80.35n {vdd} 100.3n {vdd} 100.35n 0 140.3n 0 140.35n {vdd} 160.3n {vdd} 160.35n 0)
Vfine14    fine14_src    0 pwl(0 0 80.3n 0 80.35n {vdd} 100.3n {vdd} 100.35n 0 140.3n 0 140.35n {vdd} 160.3n {vdd} 160.35n 0 180.3n 0 180.35n {vdd})
Vfine15    fine15_src    0 pwl(0 0 80.3n 0 80.35n {vdd} 100.3n {vdd} 100.35n 0 180.3n 0 180.35n {vdd})
Vcoarse0   coarse0_src   0 pwl(0 0 80.3n 0 80.35n {vdd} 180.3n {vdd} 180.35n 0)
Vcoarse1   coarse1_src   0 pwl(0 0 120.3n 0 120.35n {vdd} 180.3n {vdd} 180.35n 0)
Vcoarse2   coarse2_src   0 pwl(0 0 160.3n 0 160.35n {vdd} 180.3n {vdd} 180.35n 0)
Vrange_lo  range_lo_src  0 pwl(0 0 180.3n 0 180.35n {vdd})
Vrange_hi  range_hi_src  0 pwl(0 0)

* source impedance of the latch outputs and the clock driver
.subckt source_impedance src out
Rout       src           out   1k
Cload      out           0     10f
.ends

Xclk       clk_src       clk         source_impedance
Xpd        pd_src        pd          source_impedance
Xfine0     fine0_src     fine0       source_impedance
Xfine1     fine1_src     fine1       source_impedance
Xfine2     fine2_src     fine2       source_impedance
Xfine3     fine3_src     fine3       source_impedance
Xfine4     fine4_src     fine4       source_impedance
Xfine5     fine5_src     fine5       source_impedance
Xfine6     fine6_src     fine6       source_impedance
Xfine7     fine7_src     fine7       source_impedance
Xfine8     fine8_src     fine8       source_impedance
Xfine9     fine9_src     fine9       source_impedance
Xfine10    fine10_src    fine10      source_impedance
Xfine11    fine11_src    fine11      source_impedance
Xfine12    fine12_src    fine12      source_impedance
Xfine13    fine13_src    fine13      source_impedance
Xfine14    fine14_src    fine14      source_impedance
Xfine15    fine15_src    fine15      source_impedance
Xcoarse0   coarse0_src   coarse0     source_impedance
Xcoarse1   coarse1_src   coarse1     source_impedance
Xcoarse2   coarse2_src   coarse2     source_impedance
Xrange_lo  range_lo_src  range_lo    source_impedance
Xrange_hi  range_hi_src  range_hi    source_impedance

* -----------------------------------------------------------------------------
* Encoder in d_cosim
* -----------------------------------------------------------------------------

Ato_digital [clk pd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+            fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2
+            range_lo range_hi]
+           [clk_d pd_d fine0_d fine1_d fine2_d fine3_d fine4_d fine5_d fine6_d
+            fine7_d fine8_d fine9_d fine10_d fine11_d fine12_d fine13_d fine14_d
+            fine15_d coarse0_d coarse1_d coarse2_d range_lo_d range_hi_d] to_digital

* The shim hands the bracket lists over MSB first, so bits_in[22] (range_hi)
* leads and bits_in[0] (clk) closes the input list, and valid leads the output.
Aencoder [range_hi_d range_lo_d coarse2_d coarse1_d coarse0_d fine15_d fine14_d
+         fine13_d fine12_d fine11_d fine10_d fine9_d fine8_d fine7_d fine6_d
+         fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d pd_d clk_d]
+        [valid_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] encoder_rtl

Ato_analog [dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d valid_d]
+          [dout0 dout1 dout2 dout3 dout4 dout5 valid] to_analog

* Every XSPICE delay is set here, because each one defaults to 1 ns.
.model to_digital  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model encoder_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/encoder/encoder_cosim.vvp"]
+                          delay=10p)
.model to_analog   dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                          t_rise=80p t_fall=80p)

Cdout0     dout0         0     10f
Cdout1     dout1         0     10f
Cdout2     dout2         0     10f
Cdout3     dout3         0     10f
Cdout4     dout4         0     10f
Cdout5     dout5         0     10f
Cvalid     valid         0     10f

.csparam vdd_level={vdd}

* -----------------------------------------------------------------------------
* Run and read the codes
* -----------------------------------------------------------------------------

.control
set num_threads=1
tran 10p 200n

* DOUT is read 2.5 ns before the end of each 20 ns window, when the code
* strobed at its start has passed the two cycles of latency.
let half = vdd_level / 2
let code = (v(dout0) gt half) + 2*(v(dout1) gt half) + 4*(v(dout2) gt half) + 8*(v(dout3) gt half) + 16*(v(dout4) gt half) + 32*(v(dout5) gt half)
meas tran valid_at when v(valid) = half rise=1
meas tran code_a find code at=77.8n
meas tran code_b find code at=97.8n
meas tran code_c find code at=117.8n
meas tran code_d find code at=137.8n
meas tran code_e find code at=157.8n
meas tran code_f find code at=177.8n
meas tran code_g find code at=197.8n
let valid_ns = valid_at * 1e9
echo "cosim_valid_ns = $&valid_ns"
echo "cosim_code_5 = $&code_a"
echo "cosim_code_17 = $&code_b"
echo "cosim_code_31 = $&code_c"
echo "cosim_code_32 = $&code_d"
echo "cosim_code_46 = $&code_e"
echo "cosim_code_63 = $&code_f"
echo "cosim_code_0 = $&code_g"
.endc

.end
