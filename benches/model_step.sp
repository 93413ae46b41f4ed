lepfold model_step: latch inputs at the strobe after full-scale steps
* ============================================================================
* model_step.sp   latch inputs after full-scale steps, for the model
* ============================================================================
* The whole analog converter runs from CLK through clock_gen, as in the step
* bench, with a stub in place of the encoder. model_post.py writes the input:
* each target follows a settled end of the range, changes just after a
* strobe and is held for three cycles. The DC sweep gives the slopes.
.include $ROOT/cells/lepfold.spice

.subckt lepfold_encoder clk pd
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 range_lo range_hi
+ dout0 dout1 dout2 dout3 dout4 dout5 valid vddd vssd
* flop inputs of the encoder
C0  fine0  vssd 2f
C1  fine1  vssd 2f
C2  fine2  vssd 2f
C3  fine3  vssd 2f
C4  fine4  vssd 2f
C5  fine5  vssd 2f
C6  fine6  vssd 2f
C7  fine7  vssd 2f
C8  fine8  vssd 2f
C9  fine9  vssd 2f
C10 fine10 vssd 2f
C11 fine11 vssd 2f
C12 fine12 vssd 2f
C13 fine13 vssd 2f
C14 fine14 vssd 2f
C15 fine15 vssd 2f
C16 coarse0 vssd 2f
C17 coarse1 vssd 2f
C18 coarse2 vssd 2f
C19 range_lo vssd 2f
C20 range_hi vssd 2f
C21 clk vssd 10f
.ends lepfold_encoder

* ----------------------------------------------------------------------------
* Supplies, bias, clock
* ----------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
IBIAS vdda  ibias 20u
VPD   pd    0 0
VSCLK sclk  0 PULSE(0 {vddd} 2.5n 100p 100p 2.4n 5n)
RCLK  sclk  clk 50

* ----------------------------------------------------------------------------
* Input and references
* ----------------------------------------------------------------------------
$INPUT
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

* The operating point of the bias generator with its wake one-shot and line
* buffers fails gmin stepping on the off tails' floating nodes, as in the DC
* fixture, so every node gets 1 Tohm to ground.
.option rshunt=1e12

.ic v(xadc.xshp.hold)=0.7 v(xadc.xshn.hold)=1.1 v(xadc.xshrp.hold)=1.1 v(xadc.xshrn.hold)=0.7

.control
set num_threads=1
save v(sinp) v(sinn) v(xadc.phil)
+ v(xadc.ap0)  v(xadc.an0)  v(xadc.ap1)  v(xadc.an1)  v(xadc.ap2)  v(xadc.an2)  v(xadc.ap3)  v(xadc.an3)
+ v(xadc.ap4)  v(xadc.an4)  v(xadc.ap5)  v(xadc.an5)  v(xadc.ap6)  v(xadc.an6)  v(xadc.ap7)  v(xadc.an7)
+ v(xadc.ap8)  v(xadc.an8)  v(xadc.ap9)  v(xadc.an9)  v(xadc.ap10) v(xadc.an10) v(xadc.ap11) v(xadc.an11)
+ v(xadc.ap12) v(xadc.an12) v(xadc.ap13) v(xadc.an13) v(xadc.ap14) v(xadc.an14) v(xadc.ap15) v(xadc.an15)
tran 0.1n $STOP 0 25p
wrdata step_wave.txt v(sinp,sinn) v(xadc.phil)
+ v(xadc.ap0,xadc.an0)   v(xadc.ap1,xadc.an1)   v(xadc.ap2,xadc.an2)   v(xadc.ap3,xadc.an3)
+ v(xadc.ap4,xadc.an4)   v(xadc.ap5,xadc.an5)   v(xadc.ap6,xadc.an6)   v(xadc.ap7,xadc.an7)
+ v(xadc.ap8,xadc.an8)   v(xadc.ap9,xadc.an9)   v(xadc.ap10,xadc.an10) v(xadc.ap11,xadc.an11)
+ v(xadc.ap12,xadc.an12) v(xadc.ap13,xadc.an13) v(xadc.ap14,xadc.an14) v(xadc.ap15,xadc.an15)
.endc
.end
