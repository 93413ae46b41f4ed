lepfold wake: power-down to valid codes at both ends of the range
* ============================================================================
* wake.sp   power-down release with a DC input near each end
* ============================================================================
* One converter starts awake from its operating point and is powered down
* for 40 ns twice. It wakes first at the centre of code 4 (-0.344 V), then
* at the centre of code 59 (+0.344 V), the input moving during the second
* power-down. PD falls 100 ps before a rising clock edge, the latest phase
* for the wake counter. The step is held to 20 ps, because the Icarus shim
* of d_cosim can not go back in time when ngspice rejects a long step.
* wake_post.py reads codes, VALID, bias lines and ladder taps.

.include $ROOT/cells/lepfold.spice
.include $ROOT/benches/encoder_cosim.spice
.model encoder_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/encoder/encoder_cosim.vvp"] delay=10p)

* ----------------------------------------------------------------------------
* Supplies, bias, clock, power-down
* ----------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
IBIAS vdda  ibias 20u
VSCLK sclk  0 PULSE(0 {vddd} 2.5n 100p 100p 2.4n 5n)
RCLK  sclk  clk 50
VSPD  spd   0 PWL(0 0 1.95n 0 2.05n {vddd} 42.35n {vddd} 42.45n 0 132.35n 0 132.45n {vddd} 172.35n {vddd} 172.45n 0)
RPD   spd   pd 50

* ----------------------------------------------------------------------------
* Input and references
* ----------------------------------------------------------------------------
VSINP sinp  0 PWL(0 0.728125 137.5n 0.728125 137.6n 1.071875)
VSINN sinn  0 PWL(0 1.071875 137.5n 1.071875 137.6n 0.728125)
RINP  sinp  inp 50
RINN  sinn  inn 50
VSRP  srefp 0 1.1
VSRN  srefn 0 0.7
RREFP srefp refp 50
RREFN srefn refn 50

* ----------------------------------------------------------------------------
* Converter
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
.ic v(xadc.xshp.hold)=0.728 v(xadc.xshn.hold)=1.072 v(xadc.xshrp.hold)=1.1 v(xadc.xshrn.hold)=0.7

.control
set num_threads=1
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(valid)
+ v(xadc.vbs) v(xadc.vbpt) v(xadc.vbns) v(xadc.vcn) v(xadc.vcp) v(ibias) v(xadc.vsp) v(xadc.vrp) v(xadc.vrn) v(xadc.t4) v(xadc.t12)
tran 0.1n 262.5n 0 20p
linearize
wrdata wake_codes.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(valid)
wrdata wake_lines.txt v(xadc.vbs) v(xadc.vbpt) v(xadc.vbns) v(xadc.vcn) v(xadc.vcp) v(ibias) v(xadc.vsp) v(xadc.vrp) v(xadc.vrn) v(xadc.t4) v(xadc.t12)
.endc
.end
