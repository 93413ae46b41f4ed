lepfold pd: power-down current with the clock running
* ============================================================================
* pd.sp   power-down current, encoder as kit-cell transistors
* ============================================================================
* The converter starts in its power-down steady state and CLK keeps running.
* IBIAS comes from a PMOS mirror on the bench's own supply, which rises to
* its compliance once the converter opens the input. Each pin's current is
* taken through its own meter.

.include $ROOT/cells/lepfold.spice
.include $ROOT/build/encoder/lepfold_encoder.spice

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
VSUP  vsup  0 {vdd}
IREF  ibref 0 20u
XMR1  ibref ibref vsup vsup sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
XMR2  ibsrc ibref vsup vsup sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
VIB   ibsrc ibias 0
VPD   pd    0 {vddd}
VSCLK sclk  0 PULSE(0 {vddd} 2.5n 100p 100p 2.4n 5n)
RCLK  sclk  clk 50

* full scale, where the followers of the held levels leak most
VSINP sinp  0 1.1
VSINN sinn  0 0.7
RINP  sinp  inp 50
RINN  sinn  inn 50
VSRP  srefp 0 1.1
VSRN  srefn 0 0.7
RREFP srefp refp 50
RREFN srefn refn 50

XADC  vdda 0 vddd 0 inp inn refp refn ibias clk pd
+ dout0 dout1 dout2 dout3 dout4 dout5 valid lepfold

* After a long power-down at 110 C the open switches leak every hold node
* towards its input, which turns its follower on against the off sink. The
* bench starts each at its input, the worst case, through .ic, because the
* switches give the nodes no DC path.
.ic v(xadc.xshp.hold)=1.1 v(xadc.xshn.hold)=0.7 v(xadc.xshrp.hold)=1.1 v(xadc.xshrn.hold)=0.7

.control
set num_threads=1
save i(vdda) i(vddd) i(vsrp) i(vsrn) i(vib)
tran 0.1n 102.5n 0 50p
meas tran analog avg i(vdda) from=52.5n to=102.5n
meas tran digital avg i(vddd) from=52.5n to=102.5n
meas tran refp avg i(vsrp) from=52.5n to=102.5n
meas tran refn avg i(vsrn) from=52.5n to=102.5n
meas tran bias avg i(vib) from=52.5n to=102.5n
let vdda_ua = -analog*1e6
let vddd_ua = -digital*1e6
let ref_ua = -(refp + refn)*1e6
let ibias_ua = bias*1e6
let total_ua = vdda_ua + vddd_ua + ref_ua + ibias_ua
echo "vdda_ua = $&vdda_ua"
echo "vddd_ua = $&vddd_ua"
echo "reference_ua = $&ref_ua"
echo "ibias_ua = $&ibias_ua"
echo "idd_pd_ua = $&total_ua"
.endc
.end
