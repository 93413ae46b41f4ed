lepfold model_dc: fine outputs and front ends against the input, and noise
* ============================================================================
* model_dc.sp   fine transfer curves and front-end noise for the model
* ============================================================================

* .noise fails under KLU, which the configuration selects for every deck.
.option sparse

* ----------------------------------------------------------------------------
* Supplies, strobe held low
* ----------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VPD   pd    0 0
VPHIL sphil 0 0
RPHIL sphil phil 50

VDIN  din   0 0 AC 1
.include $ROOT/benches/core_fixture.spice

* ----------------------------------------------------------------------------
* Latches as the front ends' loads
* ----------------------------------------------------------------------------
XL0   ap0 an0 phil b0 nb0 vdda 0 latch
XL1   ap1 an1 phil b1 nb1 vdda 0 latch
XL2   ap2 an2 phil b2 nb2 vdda 0 latch
XL3   ap3 an3 phil b3 nb3 vdda 0 latch
XL4   ap4 an4 phil b4 nb4 vdda 0 latch
XL5   ap5 an5 phil b5 nb5 vdda 0 latch
XL6   ap6 an6 phil b6 nb6 vdda 0 latch
XL7   ap7 an7 phil b7 nb7 vdda 0 latch
XL8   ap8 an8 phil b8 nb8 vdda 0 latch
XL9   ap9 an9 phil b9 nb9 vdda 0 latch
XL10  ap10 an10 phil b10 nb10 vdda 0 latch
XL11  ap11 an11 phil b11 nb11 vdda 0 latch
XL12  ap12 an12 phil b12 nb12 vdda 0 latch
XL13  ap13 an13 phil b13 nb13 vdda 0 latch
XL14  ap14 an14 phil b14 nb14 vdda 0 latch
XL15  ap15 an15 phil b15 nb15 vdda 0 latch

.nodeset v(b0)=0 v(nb0)=1 v(b1)=0 v(nb1)=1 v(b2)=0 v(nb2)=1 v(b3)=0 v(nb3)=1 v(b4)=0
+ v(nb4)=1 v(b5)=0 v(nb5)=1 v(b6)=0 v(nb6)=1 v(b7)=0 v(nb7)=1 v(b8)=0 v(nb8)=1
+ v(b9)=0 v(nb9)=1 v(b10)=0 v(nb10)=1 v(b11)=0 v(nb11)=1 v(b12)=0 v(nb12)=1
+ v(b13)=0 v(nb13)=1 v(b14)=0 v(nb14)=1 v(b15)=0 v(nb15)=1

* ----------------------------------------------------------------------------
* Bench devices for gm/Id
* ----------------------------------------------------------------------------
* One device of each size whose mismatch the model turns into current, at
* its own current, apart from the converter.
IPAIR 0    spair 25u
VPGAT gpair 0    0.35
XPAIR dpair gpair spair spair sg13_lv_pmos w=40u l=0.13u ng=4 as=8p ad=8p ps=50u pd=50u
VPAIR dpair 0    0.3
ITAIL gtail 0    50u
XTAIL gtail gtail vdda vdda sg13_lv_pmos w=80u l=0.5u ng=8 as=16p ad=16p ps=100u pd=100u
ISINK vdda  gsink 320u
XSINK gsink gsink ksink 0 sg13_lv_nmos w=160u l=1u ng=16 as=32p ad=32p ps=200u pd=200u
XRSINK ksink 0  0 rppd w=8u l=4.4u
IUNIT gunit 0    15u
XUNIT gunit gunit sunit vdda sg13_lv_pmos w=8u l=0.13u as=2.8p ad=2.8p ps=16.7u pd=16.7u
XRUNIT vdda  sunit 0 rppd w=0.5u l=5.5u
ISRC  gsrc  0    31u
XSRC  gsrc  gsrc ssrc vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
XRSRC  vdda  ssrc 0 rppd w=0.5u l=6u

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Input sweep
* ----------------------------------------------------------------------------
* The operating point at the input's midpoint can fail on the merged
* extraction, so the sweep starts at the bottom of the range.
optran 1 1 1 100n 10u 0
dc VDIN -0.46 0.46 0.002
let points = length(v(vdda))
if points < 461
  echo "error: the input sweep stopped after $&points points"
  quit 1
end
wrdata model_sweep.txt v(vsp,vsn) v(ap0,an0) v(ap1,an1) v(ap2,an2) v(ap3,an3) v(ap4,an4) v(ap5,an5) v(ap6,an6) v(ap7,an7) v(ap8,an8) v(ap9,an9) v(ap10,an10) v(ap11,an11) v(ap12,an12) v(ap13,an13) v(ap14,an14) v(ap15,an15)
+ i(vmp0) i(vmp1) i(vmp2) i(vmp3) i(vmp4) i(vmp5) i(vmp6) i(vmp7) i(vmp8) i(vmp9) i(vmp10) i(vmp11) i(vmp12) i(vmp13) i(vmp14) i(vmp15)
+ i(vmn0) i(vmn1) i(vmn2) i(vmn3) i(vmn4) i(vmn5) i(vmn6) i(vmn7) i(vmn8) i(vmn9) i(vmn10) i(vmn11) i(vmn12) i(vmn13) i(vmn14) i(vmn15)
+ v(xf0.fep,xf0.fen) v(xf1.fep,xf1.fen) v(xf2.fep,xf2.fen) v(xf3.fep,xf3.fen) v(xf4.fep,xf4.fen) v(xf5.fep,xf5.fen) v(xf6.fep,xf6.fen) v(xf7.fep,xf7.fen) v(xf8.fep,xf8.fen) v(xf9.fep,xf9.fen) v(xf10.fep,xf10.fen) v(xf11.fep,xf11.fen) v(xf12.fep,xf12.fen) v(xf13.fep,xf13.fen) v(xf14.fep,xf14.fen) v(xf15.fep,xf15.fen)

* ----------------------------------------------------------------------------
* Bench devices, at the last point of the sweep
* ----------------------------------------------------------------------------
let last = points - 1
let gmid = @n.xpair.nsg13_lv_pmos[gm]/@n.xpair.nsg13_lv_pmos[ids]
echo "pair_gm_id = $&gmid"
let gmid = @n.xtail.nsg13_lv_pmos[gm]/@n.xtail.nsg13_lv_pmos[ids]
echo "tail_gm_id = $&gmid"
let gmid = @n.xsink.nsg13_lv_nmos[gm]/@n.xsink.nsg13_lv_nmos[ids]
let gmr = @n.xsink.nsg13_lv_nmos[gm]*v(ksink)[last]/320e-6
echo "sink_gm_id = $&gmid"
echo "sink_gm_r = $&gmr"
let gmid = @n.xunit.nsg13_lv_pmos[gm]/@n.xunit.nsg13_lv_pmos[ids]
let gmr = @n.xunit.nsg13_lv_pmos[gm]*(v(vdda)[last] - v(sunit)[last])/15e-6
echo "unit_gm_id = $&gmid"
echo "unit_gm_r = $&gmr"
let gmid = @n.xsrc.nsg13_lv_pmos[gm]/@n.xsrc.nsg13_lv_pmos[ids]
let gmr = @n.xsrc.nsg13_lv_pmos[gm]*(v(vdda)[last] - v(ssrc)[last])/31e-6
echo "source_gm_id = $&gmid"
echo "source_gm_r = $&gmr"

* ----------------------------------------------------------------------------
* Noise of one fine path at its balance point
* ----------------------------------------------------------------------------
* Fine output 4 is a folder output with no interpolation, so its noise is
* the largest of the sixteen. The input sits at transition 4. Its operating
* point fails every stepping method, so it is taken from a 2 us transient
* from zero with the sources held, as in the dnl bench.
alter VDIN dc = $NOISE_LEVEL
optran 0 0 0 1n 2u 0
noise v(ap4,an4) VDIN dec 20 1e5 2e10
setplot noise2
let total = onoise_total
echo "noise_total_v = $&total"
.endc
.end
