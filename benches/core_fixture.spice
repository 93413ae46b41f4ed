* ============================================================================
* core_fixture.spice   fi_core with bias, ladder and fine comparators
* ============================================================================
* DC fixture of the dnl, folders and op_slow benches. The deck supplies
* vdda, pd and the differential input din. The sample-and-hold is
* clocked, so each of its followers is stood in by a follower of the same
* size and current, and the references enter through 50 ohm.

* The operating point of the bias generator with its wake one-shot and line
* buffers fails gmin stepping on the off tails' floating nodes, so every node
* gets 1 Tohm to ground, a leak of 1 pA/V. A larger leak (1 and 10 Gohm)
* lost the operating points of other runs (lepfold design failures,
* section 2.35).
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Input and references through 50 ohm
* ----------------------------------------------------------------------------
BINP  sinp 0 V = 0.9 + v(din)/2
BINN  sinn 0 V = 0.9 - v(din)/2
RINP  sinp inp 50
RINN  sinn inn 50
VRFP  srfp 0 1.1
VRFN  srfn 0 0.7
RRFP  srfp rfp 50
RRFN  srfn rfn 50

* follower stand-ins, sized as in sample_hold (replicas at a quarter)
XFP   vdda inp vsp 0 sg13_lv_nmos w=22.8u l=0.3u ng=4 as=4.1p ad=4.1p ps=30.3u pd=30.3u
XFN   vdda inn vsn 0 sg13_lv_nmos w=22.8u l=0.3u ng=4 as=4.1p ad=4.1p ps=30.3u pd=30.3u
XFRP  vdda rfp vrp 0 sg13_lv_nmos w=5.7u l=0.3u as=1.03p ad=1.03p ps=7.6u pd=7.6u
XFRN  vdda rfn vrn 0 sg13_lv_nmos w=5.7u l=0.3u as=1.03p ad=1.03p ps=7.6u pd=7.6u
XSP   vsp vbnh 0 0 sg13_lv_nmos w=176u l=1u ng=88 as=52.8p ad=52.8p ps=281.6u pd=281.6u
XSN   vsn vbnh 0 0 sg13_lv_nmos w=176u l=1u ng=88 as=52.8p ad=52.8p ps=281.6u pd=281.6u
XRP   vrp vbnh 0 0 sg13_lv_nmos w=44u l=1u ng=22 as=13.2p ad=13.2p ps=70.4u pd=70.4u
XRN   vrn vbnh 0 0 sg13_lv_nmos w=44u l=1u ng=22 as=13.2p ad=13.2p ps=70.4u pd=70.4u

* ----------------------------------------------------------------------------
* Bias, ladder, core
* ----------------------------------------------------------------------------
* IBIAS from a PMOS mirror on the bench's supply, as the chip's reference
IREF  ibref 0 20u
XIBR  ibref ibref vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
XIBO  ibias ibref vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u

XBIAS ibias pd vbp vbpt vbns vcn vcp vbnh bbp pda pdb vdda 0 bias_gen
XLAD  vrp vrn t4 t8 t12 vbs vbp bbp pda pdb vdda 0 ref_ladder
XCORE vsp vsn vrn vrp
+ fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 fp8 fp9 fp10 fp11 fp12 fp13 fp14 fp15
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ vbs vbpt vbns vcn vcp vdda 0 fi_core

* ----------------------------------------------------------------------------
* Current meters and fine comparators
* ----------------------------------------------------------------------------
VMP0   fp0 cp0 0
VMN0   fn0 cn0 0
VMP1   fp1 cp1 0
VMN1   fn1 cn1 0
VMP2   fp2 cp2 0
VMN2   fn2 cn2 0
VMP3   fp3 cp3 0
VMN3   fn3 cn3 0
VMP4   fp4 cp4 0
VMN4   fn4 cn4 0
VMP5   fp5 cp5 0
VMN5   fn5 cn5 0
VMP6   fp6 cp6 0
VMN6   fn6 cn6 0
VMP7   fp7 cp7 0
VMN7   fn7 cn7 0
VMP8   fp8 cp8 0
VMN8   fn8 cn8 0
VMP9   fp9 cp9 0
VMN9   fn9 cn9 0
VMP10  fp10 cp10 0
VMN10  fn10 cn10 0
VMP11  fp11 cp11 0
VMN11  fn11 cn11 0
VMP12  fp12 cp12 0
VMN12  fn12 cn12 0
VMP13  fp13 cp13 0
VMN13  fn13 cn13 0
VMP14  fp14 cp14 0
VMN14  fn14 cn14 0
VMP15  fp15 cp15 0
VMN15  fn15 cn15 0

XF0   cp0 cn0 ap0 an0 pda pdb ibias vbp vdda 0 fine_comparator
XF1   cp1 cn1 ap1 an1 pda pdb ibias vbp vdda 0 fine_comparator
XF2   cp2 cn2 ap2 an2 pda pdb ibias vbp vdda 0 fine_comparator
XF3   cp3 cn3 ap3 an3 pda pdb ibias vbp vdda 0 fine_comparator
XF4   cp4 cn4 ap4 an4 pda pdb ibias vbp vdda 0 fine_comparator
XF5   cp5 cn5 ap5 an5 pda pdb ibias vbp vdda 0 fine_comparator
XF6   cp6 cn6 ap6 an6 pda pdb ibias vbp vdda 0 fine_comparator
XF7   cp7 cn7 ap7 an7 pda pdb ibias vbp vdda 0 fine_comparator
XF8   cp8 cn8 ap8 an8 pda pdb ibias vbp vdda 0 fine_comparator
XF9   cp9 cn9 ap9 an9 pda pdb ibias vbp vdda 0 fine_comparator
XF10  cp10 cn10 ap10 an10 pda pdb ibias vbp vdda 0 fine_comparator
XF11  cp11 cn11 ap11 an11 pda pdb ibias vbp vdda 0 fine_comparator
XF12  cp12 cn12 ap12 an12 pda pdb ibias vbp vdda 0 fine_comparator
XF13  cp13 cn13 ap13 an13 pda pdb ibias vbp vdda 0 fine_comparator
XF14  cp14 cn14 ap14 an14 pda pdb ibias vbp vdda 0 fine_comparator
XF15  cp15 cn15 ap15 an15 pda pdb ibias vbp vdda 0 fine_comparator
