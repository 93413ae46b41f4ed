lepfold staircase: the whole converter at 200 MS/s on a stepped input
* ============================================================================
* staircase.sp   whole converter, one run of stepped conversions
* ============================================================================
* staircase_post.py writes one copy of this deck for each run, with the
* corner's header and netlist, the image path and the run's input from
* staircase_steps.py. A run starts from the operating point with PD low, and
* a 0.9 ns PD pulse before the first clock edge resets the encoder.

.include $ROOT/cells/lepfold.spice
.include $ROOT/benches/encoder_cosim.spice
.model encoder_rtl d_cosim(simulation="ivlng" sim_args=["$IMAGE"] delay=10p)

* ----------------------------------------------------------------------------
* Supplies, bias, clock
* ----------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}

* bias source with its own compliance
IREF  ibref 0 20u
XMR1  ibref ibref vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
XMR2  ibias ibref vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
CPIN  ibias 0 0.3p

VSPD  spd   0 PWL(0 0 0.5n 0 0.6n {vddd} 1.4n {vddd} 1.5n 0)
RPD   spd   pd 50
VSCLK sclk  0 PULSE(0 {vddd} 2.5n 100p 100p 2.4n 5n)
RCLK  sclk  clk 50

* ----------------------------------------------------------------------------
* Input and references
* ----------------------------------------------------------------------------
* The references are driven through the largest source resistance that the
* datasheet allows for them.
VSINP sinp  0 $INPUT_PLUS
VSINN sinn  0 $INPUT_MINUS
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

* The operating point of the bias generator with its wake one-shot and line
* buffers fails gmin stepping on the off tails' floating nodes, as in the DC
* fixture, so every node gets 1 Tohm to ground. Dynamic gmin stepping
* takes smaller steps than by default, because at ss it ran into NaN with a
* longer track pulse and lost every later method.
.option rshunt=1e12 gminfactor=2

* The hold capacitors have no DC path while their switches are open, so
* the initial solution takes their voltages from .ic.
.ic v(xadc.xshp.hold)=0.9 v(xadc.xshn.hold)=0.9 v(xadc.xshrp.hold)=1.1 v(xadc.xshrn.hold)=0.7

.control
set num_threads=1
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(valid) v(inp) v(inn)
tran 5n $STOP 0 40p
linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(valid)
wrdata staircase_codes.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(valid)
.endc
.end
