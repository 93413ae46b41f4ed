lepfold wake: power-down to valid codes at both ends of the range
* ============================================================================
* wake.sp   power-down release with a DC input near each end
* ============================================================================
* Two converters share the supplies and the clock, one held at -0.38 V and
* one at +0.38 V. PD falls 100 ps before a rising clock edge, the latest
* phase for the wake counter. wake_post.py reads codes, VALID, bias lines
* and ladder taps.

.include $ROOT/cells/lepfold.spice
.include $ROOT/benches/encoder_cosim.spice
.model encoder_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/encoder/encoder_cosim.vvp"] delay=10p)

* ----------------------------------------------------------------------------
* Supplies, bias, clock, power-down
* ----------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
IBLO  vdda  iblo 20u
IBHI  vdda  ibhi 20u
VSCLK sclk  0 PULSE(0 {vddd} 2.5n 100p 100p 2.4n 5n)
RCLK  sclk  clk 50
VSPD  spd   0 PWL(0 {vddd} 12.35n {vddd} 12.45n 0)
RPD   spd   pd 50

* ----------------------------------------------------------------------------
* Inputs and references
* ----------------------------------------------------------------------------
VLOP  slop  0 0.71
VLON  slon  0 1.09
VHIP  ship  0 1.09
VHIN  shin  0 0.71
RLOP  slop  lop 50
RLON  slon  lon 50
RHIP  ship  hip 50
RHIN  shin  hin 50
VSRP  srefp 0 1.1
VSRN  srefn 0 0.7
RREFP srefp refp 50
RREFN srefn refn 50

* ----------------------------------------------------------------------------
* Converters
* ----------------------------------------------------------------------------
XLO   vdda 0 vddd 0 lop lon refp refn iblo clk pd
+ lo0 lo1 lo2 lo3 lo4 lo5 lovalid lepfold
XHI   vdda 0 vddd 0 hip hin refp refn ibhi clk pd
+ hi0 hi1 hi2 hi3 hi4 hi5 hivalid lepfold
CLO0  lo0 0 20f
CLO1  lo1 0 20f
CLO2  lo2 0 20f
CLO3  lo3 0 20f
CLO4  lo4 0 20f
CLO5  lo5 0 20f
CLOV  lovalid 0 20f
CHI0  hi0 0 20f
CHI1  hi1 0 20f
CHI2  hi2 0 20f
CHI3  hi3 0 20f
CHI4  hi4 0 20f
CHI5  hi5 0 20f
CHIV  hivalid 0 20f

.control
set num_threads=1
save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lovalid)
+ v(hi0) v(hi1) v(hi2) v(hi3) v(hi4) v(hi5) v(hivalid)
+ v(xlo.vbs) v(xlo.vbpt) v(xlo.vbns) v(xlo.vcn) v(xlo.vcp) v(xlo.vsp) v(xlo.vrp) v(xlo.vrn) v(xlo.t4) v(xlo.t12)
tran 0.1n 102.5n
linearize
wrdata wake_lo.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lovalid)
wrdata wake_hi.txt v(hi0) v(hi1) v(hi2) v(hi3) v(hi4) v(hi5) v(hivalid)
wrdata wake_lines.txt v(xlo.vbs) v(xlo.vbpt) v(xlo.vbns) v(xlo.vcn) v(xlo.vcp) v(xlo.vsp) v(xlo.vrp) v(xlo.vrn) v(xlo.t4) v(xlo.t12)
.endc
.end
