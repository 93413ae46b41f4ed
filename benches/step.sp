lepfold step: latch inputs at the strobe after full-scale steps
* ============================================================================
* step.sp   latch inputs at the strobe after full-scale steps
* ============================================================================
* The whole analog converter runs from CLK through clock_gen, with a stub
* that loads the latch outputs in place of the encoder. Each target level
* follows a settled level a full range away, changes at a strobe, and is held
* for four cycles and then raised by half an LSB for two, so step_post.py
* finds the step response, the settled value and the slope of every latch
* input.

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
VPD   pd    0 0

* IBIAS from a PMOS mirror on the bench's supply, as the chip's reference
IREF  ibref 0 20u
XMR1  ibref ibref vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
XMR2  ibias ibref vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u

VSCLK sclk  0 PULSE(0 {vddd} 2.5n 100p 100p 2.4n 5n)
RCLK  sclk  clk 50

* ----------------------------------------------------------------------------
* Input and references
* ----------------------------------------------------------------------------
* Targets at codes 50.3, 2.6, 55.8, 7.4, 60.6 and 12.7 put every fine
* output within 2.5 LSB of one of its crossings in each direction. Each is
* reached by a step of the full range, 0.8 V, from a level held for two
* cycles up to 0.17 V beyond the far end of the range.
VSINP sinp 0 PWL(0.00n 0.614375 52.55n 0.614375 52.65n 1.014375 72.55n 1.014375 72.65n 1.017500 82.55n 1.017500 82.65n 1.116250 92.55n 1.116250 92.65n 0.716250 112.55n 0.716250 112.65n 0.719375 122.55n 0.719375 122.65n 0.648750 132.55n 0.648750 132.65n 1.048750 152.55n 1.048750 152.65n 1.051875 162.55n 1.051875 162.65n 1.146250 172.55n 1.146250 172.65n 0.746250 192.55n 0.746250 192.65n 0.749375 202.55n 0.749375 202.65n 0.678750 212.55n 0.678750 212.65n 1.078750 232.55n 1.078750 232.65n 1.081875 242.55n 1.081875 242.65n 1.179375 252.55n 1.179375 252.65n 0.779375 272.55n 0.779375 272.65n 0.782500 282.55n 0.782500 282.65n 0.700000)
VSINN sinn 0 PWL(0.00n 1.185625 52.55n 1.185625 52.65n 0.785625 72.55n 0.785625 72.65n 0.782500 82.55n 0.782500 82.65n 0.683750 92.55n 0.683750 92.65n 1.083750 112.55n 1.083750 112.65n 1.080625 122.55n 1.080625 122.65n 1.151250 132.55n 1.151250 132.65n 0.751250 152.55n 0.751250 152.65n 0.748125 162.55n 0.748125 162.65n 0.653750 172.55n 0.653750 172.65n 1.053750 192.55n 1.053750 192.65n 1.050625 202.55n 1.050625 202.65n 1.121250 212.55n 1.121250 212.65n 0.721250 232.55n 0.721250 232.65n 0.718125 242.55n 0.718125 242.65n 0.620625 252.55n 0.620625 252.65n 1.020625 272.55n 1.020625 272.65n 1.017500 282.55n 1.017500 282.65n 1.100000)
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
* fixture, so every node gets 1 Tohm to ground. With the track pulse from
* the gated clock and the small preamplifier pair, gmin stepping at slow ran
* into NaN when gmin fell tenfold a step, so it falls twofold.
.option rshunt=1e12 gminfactor=2

.ic v(xadc.xshp.hold)=0.614 v(xadc.xshn.hold)=1.186 v(xadc.xshrp.hold)=1.1 v(xadc.xshrn.hold)=0.7

.control
set num_threads=1
save v(sinp) v(sinn) v(xadc.phil)
+ v(xadc.ap0)  v(xadc.an0)  v(xadc.ap1)  v(xadc.an1)  v(xadc.ap2)  v(xadc.an2)  v(xadc.ap3)  v(xadc.an3)
+ v(xadc.ap4)  v(xadc.an4)  v(xadc.ap5)  v(xadc.an5)  v(xadc.ap6)  v(xadc.an6)  v(xadc.ap7)  v(xadc.an7)
+ v(xadc.ap8)  v(xadc.an8)  v(xadc.ap9)  v(xadc.an9)  v(xadc.ap10) v(xadc.an10) v(xadc.ap11) v(xadc.an11)
+ v(xadc.ap12) v(xadc.an12) v(xadc.ap13) v(xadc.an13) v(xadc.ap14) v(xadc.an14) v(xadc.ap15) v(xadc.an15)
* gmin and source stepping fail on this deck at slow, and the transient
* fallback that follows them starts from their failed state, where it ran
* into NaN with other comparator load lengths; the operating point is
* therefore a transient from zero, as in the dnl and power benches.
optran 0 0 0 1n 2u 0
tran 0.1n 293n 0 25p
wrdata step_wave.txt v(sinp,sinn) v(xadc.phil)
+ v(xadc.ap0,xadc.an0)   v(xadc.ap1,xadc.an1)   v(xadc.ap2,xadc.an2)   v(xadc.ap3,xadc.an3)
+ v(xadc.ap4,xadc.an4)   v(xadc.ap5,xadc.an5)   v(xadc.ap6,xadc.an6)   v(xadc.ap7,xadc.an7)
+ v(xadc.ap8,xadc.an8)   v(xadc.ap9,xadc.an9)   v(xadc.ap10,xadc.an10) v(xadc.ap11,xadc.an11)
+ v(xadc.ap12,xadc.an12) v(xadc.ap13,xadc.an13) v(xadc.ap14,xadc.an14) v(xadc.ap15,xadc.an15)
.endc
.end
