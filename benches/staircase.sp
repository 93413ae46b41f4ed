lepfold staircase: the whole converter at 200 MS/s on a stepped input
* ============================================================================
* staircase.sp   whole converter, 84 stepped conversions at 200 MS/s
* ============================================================================
* Steps and their expected codes come from make_staircase.py, which also
* writes staircase_stimulus.spice. The run starts from the operating point
* with PD low, and a 0.9 ns PD pulse before the first clock edge resets the
* encoder. The steps start after eight cycles, and staircase_post.py
* compares the codes.

.include $ROOT/cells/lepfold.spice
.include $ROOT/benches/encoder_cosim.spice
.include $ROOT/benches/staircase_stimulus.spice
.model encoder_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/encoder/encoder_cosim.vvp"] delay=10p)

* ----------------------------------------------------------------------------
* Supplies, bias, clock
* ----------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
IBIAS vdda  ibias 20u
VSPD  spd   0 PWL(0 0 0.5n 0 0.6n {vddd} 1.4n {vddd} 1.5n 0)
RPD   spd   pd 50
VSCLK sclk  0 PULSE(0 {vddd} 2.5n 100p 100p 2.4n 5n)
RCLK  sclk  clk 50

* ----------------------------------------------------------------------------
* Input and references
* ----------------------------------------------------------------------------
* The references are driven through the largest source resistance that the
* datasheet allows for them.
RINP  sinp  inp 50
RINN  sinn  inn 50
VSRP  srefp 0 1.1
VSRN  srefn 0 0.7
RREFP srefp refp 50
RREFN srefn refn 50

* ----------------------------------------------------------------------------
* Converter and output loads
* ----------------------------------------------------------------------------
XADC  vdda 0 vddd 0 inp inn refp refn ibias clk pd
+ dout0 dout1 dout2 dout3 dout4 dout5 valid lepfold
CD0   dout0 0 20f
CD1   dout1 0 20f
CD2   dout2 0 20f
CD3   dout3 0 20f
CD4   dout4 0 20f
CD5   dout5 0 20f
CVAL  valid 0 20f

* The hold capacitors have no DC path while their switches are open, so
* the initial solution takes their voltages from .ic.
.ic v(xadc.xshp.hold)=0.9 v(xadc.xshn.hold)=0.9 v(xadc.xshrp.hold)=1.1 v(xadc.xshrn.hold)=0.7

.control
set num_threads=1
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(valid) v(inp) v(inn)
tran 5n 482.5n 0 40p
linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(valid)
wrdata staircase_codes.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(valid)
.endc
.end
