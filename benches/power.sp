lepfold power: whole converter with the encoder as kit cells at 200 MS/s
* ============================================================================
* power.sp   average power at 200 MS/s, encoder as kit-cell transistors
* ============================================================================
* A full-scale 9.4 MHz sine (three codes a cycle at the steepest point)
* keeps the comparators and the encoder toggling. The average is taken over
* ten cycles after twenty of warm-up.

.include $ROOT/cells/lepfold.spice
.include $ROOT/build/encoder/lepfold_encoder.spice

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
IBIAS vdda  ibias 20u
VPD   pd    0 0
VSCLK sclk  0 PULSE(0 {vddd} 2.5n 100p 100p 2.4n 5n)
RCLK  sclk  clk 50

VSINP sinp  0 SIN(0.9 0.195 9.375e6)
VSINN sinn  0 SIN(0.9 -0.195 9.375e6)
RINP  sinp  inp 50
RINN  sinn  inn 50
VSRP  srefp 0 1.1
VSRN  srefn 0 0.7
RREFP srefp refp 50
RREFN srefn refn 50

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
save i(vdda) i(vddd) i(vsrp) i(vsrn) v(vdda) v(vddd) v(dout0) v(valid)
tran 0.1n 152.5n 0 20p
meas tran analog_ma avg i(vdda) from=102.5n to=152.5n
meas tran digital_ma avg i(vddd) from=102.5n to=152.5n
meas tran refp_ma avg i(vsrp) from=102.5n to=152.5n
meas tran refn_ma avg i(vsrn) from=102.5n to=152.5n
let watts = -(analog_ma*v(vdda)[0] + digital_ma*v(vddd)[0] + refp_ma*1.1 + refn_ma*0.7)
let analog_out = -analog_ma*1e3
let digital_out = -digital_ma*1e3
let power_out = watts*1e3
echo "analog_current_ma = $&analog_out"
echo "digital_current_ma = $&digital_out"
echo "power_mw = $&power_out"
.endc
.end
