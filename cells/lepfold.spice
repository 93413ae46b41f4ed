* ============================================================================
* lepfold.spice   6-bit 200 MS/s folding and interpolating ADC, top
* ============================================================================
* The encoder subcircuit lepfold_encoder is not defined here. A bench
* includes either its d_cosim wrapper or the kit-cell netlist built by
* make encoder-netlist, both with the port order used below.

.subckt lepfold VDDA VSSA VDDD VSSD VINP VINN VREFP VREFN IBIAS CLK PD
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 VALID

* ----------------------------------------------------------------------------
* Bias and clocks
* ----------------------------------------------------------------------------
XBIAS IBIAS PD VBP VBPT VBNS VCN VCP VBNH BBP PDA PDB VDDA VSSA bias_gen
XCLK  CLK PD PHIL PHIT PHITB ENCCLK VDDD VSSD clock_gen

* ----------------------------------------------------------------------------
* Sample-and-hold, signal and reference replicas
* ----------------------------------------------------------------------------
XSHP  VINP  VSP  PHIT PHITB PDA VBNH VDDA VSSA sample_hold
XSHN  VINN  VSN  PHIT PHITB PDA VBNH VDDA VSSA sample_hold
XSHRP VREFP VRP  PHIT PHITB PDA VBNH VDDA VSSA sample_hold scale=0.25
XSHRN VREFN VRN  PHIT PHITB PDA VBNH VDDA VSSA sample_hold scale=0.25

* ----------------------------------------------------------------------------
* Ladder and core
* ----------------------------------------------------------------------------
XLAD  VRP VRN T4 T8 T12 VBS VBP BBP PDA PDB VDDA VSSA ref_ladder
XCORE VSP VSN VRN VRP
+ FP0 FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15
+ FN0 FN1 FN2 FN3 FN4 FN5 FN6 FN7 FN8 FN9 FN10 FN11 FN12 FN13 FN14 FN15
+ VBS VBPT VBNS VCN VCP VDDA VSSA fi_core

* ----------------------------------------------------------------------------
* Fine comparators
* ----------------------------------------------------------------------------
XF0   FP0  FN0  AP0  AN0  PDA PDB VBNH VBP VDDA VSSA fine_comparator
XF1   FP1  FN1  AP1  AN1  PDA PDB VBNH VBP VDDA VSSA fine_comparator
XF2   FP2  FN2  AP2  AN2  PDA PDB VBNH VBP VDDA VSSA fine_comparator
XF3   FP3  FN3  AP3  AN3  PDA PDB VBNH VBP VDDA VSSA fine_comparator
XF4   FP4  FN4  AP4  AN4  PDA PDB VBNH VBP VDDA VSSA fine_comparator
XF5   FP5  FN5  AP5  AN5  PDA PDB VBNH VBP VDDA VSSA fine_comparator
XF6   FP6  FN6  AP6  AN6  PDA PDB VBNH VBP VDDA VSSA fine_comparator
XF7   FP7  FN7  AP7  AN7  PDA PDB VBNH VBP VDDA VSSA fine_comparator
XF8   FP8  FN8  AP8  AN8  PDA PDB VBNH VBP VDDA VSSA fine_comparator
XF9   FP9  FN9  AP9  AN9  PDA PDB VBNH VBP VDDA VSSA fine_comparator
XF10  FP10 FN10 AP10 AN10 PDA PDB VBNH VBP VDDA VSSA fine_comparator
XF11  FP11 FN11 AP11 AN11 PDA PDB VBNH VBP VDDA VSSA fine_comparator
XF12  FP12 FN12 AP12 AN12 PDA PDB VBNH VBP VDDA VSSA fine_comparator
XF13  FP13 FN13 AP13 AN13 PDA PDB VBNH VBP VDDA VSSA fine_comparator
XF14  FP14 FN14 AP14 AN14 PDA PDB VBNH VBP VDDA VSSA fine_comparator
XF15  FP15 FN15 AP15 AN15 PDA PDB VBNH VBP VDDA VSSA fine_comparator

* ----------------------------------------------------------------------------
* Coarse and range comparators
* ----------------------------------------------------------------------------
* Range low trips below VRN - VRP, so its bit is the latch's inverted output.
XC0   VSP VSN T4  T12 AP16 AN16 PDA PDB VBNH VBP VDDA VSSA coarse_comparator
XC1   VSP VSN T8  T8  AP17 AN17 PDA PDB VBNH VBP VDDA VSSA coarse_comparator
XC2   VSP VSN T12 T4  AP18 AN18 PDA PDB VBNH VBP VDDA VSSA coarse_comparator
XRL   VSP VSN VRN VRP AP19 AN19 PDA PDB VBNH VBP VDDA VSSA coarse_comparator
XRH   VSP VSN VRP VRN AP20 AN20 PDA PDB VBNH VBP VDDA VSSA coarse_comparator

* ----------------------------------------------------------------------------
* Latches
* ----------------------------------------------------------------------------
XL0   AP0  AN0  PHIL B0   NB0  VDDA VSSA latch
XL1   AP1  AN1  PHIL B1   NB1  VDDA VSSA latch
XL2   AP2  AN2  PHIL B2   NB2  VDDA VSSA latch
XL3   AP3  AN3  PHIL B3   NB3  VDDA VSSA latch
XL4   AP4  AN4  PHIL B4   NB4  VDDA VSSA latch
XL5   AP5  AN5  PHIL B5   NB5  VDDA VSSA latch
XL6   AP6  AN6  PHIL B6   NB6  VDDA VSSA latch
XL7   AP7  AN7  PHIL B7   NB7  VDDA VSSA latch
XL8   AP8  AN8  PHIL B8   NB8  VDDA VSSA latch
XL9   AP9  AN9  PHIL B9   NB9  VDDA VSSA latch
XL10  AP10 AN10 PHIL B10  NB10 VDDA VSSA latch
XL11  AP11 AN11 PHIL B11  NB11 VDDA VSSA latch
XL12  AP12 AN12 PHIL B12  NB12 VDDA VSSA latch
XL13  AP13 AN13 PHIL B13  NB13 VDDA VSSA latch
XL14  AP14 AN14 PHIL B14  NB14 VDDA VSSA latch
XL15  AP15 AN15 PHIL B15  NB15 VDDA VSSA latch
XL16  AP16 AN16 PHIL C0   NC0  VDDA VSSA latch
XL17  AP17 AN17 PHIL C1   NC1  VDDA VSSA latch
XL18  AP18 AN18 PHIL C2   NC2  VDDA VSSA latch
XL19  AP19 AN19 PHIL NRL  RL   VDDA VSSA latch
XL20  AP20 AN20 PHIL RH   NRH  VDDA VSSA latch

* ----------------------------------------------------------------------------
* Encoder
* ----------------------------------------------------------------------------
XENC  ENCCLK PD
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15
+ C0 C1 C2 RL RH
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 VALID VDDD VSSD lepfold_encoder

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* Follower outputs run along the core and the five coarse inputs, latch
* outputs cross to the encoder.
CVSP  VSP  VSSA 80f
CVSN  VSN  VSSA 80f
CVRP  VRP  VSSA 40f
CVRN  VRN  VSSA 40f
CPHIL PHIL VSSD 100f
CPHIT PHIT VSSD 60f
CPHITB PHITB VSSD 60f
CB0   B0   VSSA 20f
CB1   B1   VSSA 20f
CB2   B2   VSSA 20f
CB3   B3   VSSA 20f
CB4   B4   VSSA 20f
CB5   B5   VSSA 20f
CB6   B6   VSSA 20f
CB7   B7   VSSA 20f
CB8   B8   VSSA 20f
CB9   B9   VSSA 20f
CB10  B10  VSSA 20f
CB11  B11  VSSA 20f
CB12  B12  VSSA 20f
CB13  B13  VSSA 20f
CB14  B14  VSSA 20f
CB15  B15  VSSA 20f
CC0   C0   VSSA 20f
CC1   C1   VSSA 20f
CC2   C2   VSSA 20f
CRL   RL   VSSA 20f
CRH   RH   VSSA 20f
.ends lepfold
