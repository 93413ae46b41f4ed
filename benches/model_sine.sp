lepfold model_sine: the whole converter on a 95 MHz sine
* ============================================================================
* model_sine.sp   whole converter on a sine, against the model
* ============================================================================
* The staircase deck with a sine in place of the steps. model_sine.py writes
* the sine and compares each code with the model's code for the same sample,
* taken at the end of the track pulse less the aperture delay that the hold
* capacitors show.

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
VSINP sinp  0 SIN(0.9 $HALF_AMPLITUDE $FREQUENCY 0 0 $PHASE)
VSINN sinn  0 SIN(0.9 -$HALF_AMPLITUDE $FREQUENCY 0 0 $PHASE)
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
* fixture, so every node gets 1 Tohm to ground.
.option rshunt=1e12

* The hold capacitors have no DC path while their switches are open, so
* the initial solution takes their voltages from .ic.
.ic v(xadc.xshp.hold)=0.9 v(xadc.xshn.hold)=0.9 v(xadc.xshrp.hold)=1.1 v(xadc.xshrn.hold)=0.7

.control
set num_threads=1
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(valid) v(inp) v(inn) v(xadc.phit) v(xadc.xshp.hold) v(xadc.xshn.hold)
tran 5n $STOP 0 40p
wrdata model_sine_track.txt v(xadc.phit) v(xadc.xshp.hold,xadc.xshn.hold)
linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(valid)
wrdata staircase_codes.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(valid)
.endc
.end
