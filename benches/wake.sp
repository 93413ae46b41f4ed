lepfold wake: power-down to valid codes from the power-down steady state
* ============================================================================
* wake.sp   one wake-up case, from the operating point with PD high
* ============================================================================
* wake_post.py writes one copy of this deck for each case, with the corner's
* header and netlist, the image path and the case parameters, and runs each
* in its own ngspice process, because a second d_cosim instance in one
* process loads no image. The step is held to 20 ps, because the Icarus shim
* can not go back in time when ngspice rejects a long step.

.include $ROOT/cells/lepfold.spice
.include $ROOT/benches/encoder_cosim.spice
.model encoder_rtl d_cosim(simulation="ivlng" sim_args=["$IMAGE"] delay=10p)

* ----------------------------------------------------------------------------
* Case
* ----------------------------------------------------------------------------
* PD falls at fall1. A case with a second wake raises PD at rise1 and drops
* it again at fall2, a whole number of cycles later.
.param $CASE

* ----------------------------------------------------------------------------
* Supplies, bias, clock, power-down
* ----------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}

* The bias source is a PMOS mirror with its own compliance, so the pin rises
* towards VDDA while the converter holds its input open.
IREF  ibref 0 20u
XMR1  ibref ibref vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
XMR2  ibias ibref vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
CPIN  ibias 0 0.3p

VSCLK sclk  0 PULSE(0 {vddd} 2.5n 100p 100p 2.4n 5n)
RCLK  sclk  clk 50
VSPD  spd   0 PWL(0 {vddd} {fall1-50p} {vddd} {fall1+50p} 0 {rise1-50p} 0 {rise1+50p} {vddd} {fall2-50p} {vddd} {fall2+50p} 0)
RPD   spd   pd 50

* ----------------------------------------------------------------------------
* Input and references
* ----------------------------------------------------------------------------
VSINP sinp  0 {0.9 + vin/2}
VSINN sinn  0 {0.9 - vin/2}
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

* After a power-down a hold node may sit anywhere from ground to its input,
* depending on leakage. The bench starts each discharged, farthest from the
* reference levels, through .ic, because the open switches give the nodes
* no DC path.
.ic v(xadc.xshp.hold)=0 v(xadc.xshn.hold)=0 v(xadc.xshrp.hold)=0 v(xadc.xshrn.hold)=0

.control
set num_threads=1
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(valid)
+ v(xadc.vbs) v(xadc.vbpt) v(xadc.vbns) v(xadc.vcn) v(xadc.vcp) v(xadc.vbnh) v(xadc.vbp) v(ibias)
+ v(xadc.vsp) v(xadc.vsn) v(xadc.vrp) v(xadc.vrn) v(xadc.t4) v(xadc.t12)
tran 0.1n $STOP 0 20p
linearize
wrdata wake_codes.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(valid)
wrdata wake_lines.txt v(xadc.vbs) v(xadc.vbpt) v(xadc.vbns) v(xadc.vcn) v(xadc.vcp) v(xadc.vbnh) v(xadc.vbp) v(ibias)
+ v(xadc.vsp) v(xadc.vsn) v(xadc.vrp) v(xadc.vrn) v(xadc.t4) v(xadc.t12)
.endc
.end
