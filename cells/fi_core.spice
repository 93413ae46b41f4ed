* ============================================================================
* fi_core.spice   folders, level-shift strings and interpolating mirrors
* ============================================================================

* ----------------------------------------------------------------------------
* Quad cell: two PMOS pairs with own tails, gates shared
* ----------------------------------------------------------------------------
* Both pairs compare the same two gates and sum their drains, so the cell is
* one 100 uA pair drawn as a common-centroid quad. Each well is tied to its
* own tail to keep the body effect out of the crossing.
.subckt fi_quad GA GB DA DB VBPT VDDA
XT1  TAIL1 VBPT VDDA  VDDA  sg13_lv_pmos w=80u l=0.5u ng=8 as=16p ad=16p ps=100u pd=100u   ; 50 uA, Vdsat near 0.12 V for 0.14 V spare at ss
XA1  DA    GA   TAIL1 TAIL1 sg13_lv_pmos w=40u l=0.13u ng=4 as=8p ad=8p ps=50u pd=50u      ; gm/Id 22 at 25 uA keeps the fold sharp
XB1  DB    GB   TAIL1 TAIL1 sg13_lv_pmos w=40u l=0.13u ng=4 as=8p ad=8p ps=50u pd=50u      ; WL 5.2 um2, 1 mV offset sigma
XT2  TAIL2 VBPT VDDA  VDDA  sg13_lv_pmos w=80u l=0.5u ng=8 as=16p ad=16p ps=100u pd=100u
XA2  DA    GA   TAIL2 TAIL2 sg13_lv_pmos w=40u l=0.13u ng=4 as=8p ad=8p ps=50u pd=50u
XB2  DB    GB   TAIL2 TAIL2 sg13_lv_pmos w=40u l=0.13u ng=4 as=8p ad=8p ps=50u pd=50u
.ends fi_quad

* ----------------------------------------------------------------------------
* Mirror group: k degenerated PMOS units with their cascodes
* ----------------------------------------------------------------------------
* A group is written as one device of k unit fingers. It has the mismatch of
* k independent units (area k) at a fraction of the simulation time, and it
* is drawn as k interdigitated units.
.subckt fi_unit OUT G VCP VDDA VSSA units=1
XR   VDDA S    VSSA rppd w={0.5u*units} l=5.5u                                          ; 2.9 kohm a unit, 50 mV at 17.5 uA
XM   D    G    S    VDDA sg13_lv_pmos w={8u*units} l=0.13u ng={units} as={2.8p*units} ad={2.8p*units} ps={16.7u*units} pd={16.7u*units} ; 1 um2 a unit, short and wide for gm and 0.1 V less Vsg at 100 uA
XC   OUT  VCP  D    VDDA sg13_lv_pmos w={8u*units} l=0.13u ng={units} as={2.8p*units} ad={2.8p*units} ps={16.7u*units} pd={16.7u*units} ; wide-swing cascode, low Vsg leaves Vds on XM
.ends fi_unit

* ----------------------------------------------------------------------------
* Interpolating mirror: input of 4 units, outputs 4 3 2 1 and 1 2 3
* ----------------------------------------------------------------------------
.subckt fi_mirror IN O4 O3 O2 O1 Q1 Q2 Q3 VCP VDDA VSSA
* input cascode closes the loop onto the common gate
XIN  IN IN VCP VDDA VSSA fi_unit units=4

* own group
XO4  O4 IN VCP VDDA VSSA fi_unit units=4
XO3  O3 IN VCP VDDA VSSA fi_unit units=3
XO2  O2 IN VCP VDDA VSSA fi_unit units=2
XO1  O1 IN VCP VDDA VSSA fi_unit units=1

* group before
XQ1  Q1 IN VCP VDDA VSSA fi_unit units=1
XQ2  Q2 IN VCP VDDA VSSA fi_unit units=2
XQ3  Q3 IN VCP VDDA VSSA fi_unit units=3
.ends fi_mirror

* ----------------------------------------------------------------------------
* Folded-cascode node: degenerated sink, NMOS cascode
* ----------------------------------------------------------------------------
* No power-down switch: VBNS is held at VSSA in power-down, which turns the
* sink off. The sink carries a whole folder side, so its error moves all
* four crossings of its folder; at 80/0.5 um it was the largest single share
* of the transition shifts under mismatch at tt, and four times the area at
* the same W/L halves its sigma. It leaves 78 mV of Vds above Vdsat at ss,
* 1.08 V, 0 C with the input at +-0.4 V (op_slow bench).
.subckt fi_fold X MI VBNS VCN VSSA
XS   X    VBNS K    VSSA sg13_lv_nmos w=160u l=1u ng=16 as=32p ad=32p ps=200u pd=200u   ; 320 uA sink, 160 um2 for a quarter of the 80/0.5 um sink's Vth variance
XR   K    VSSA VSSA rppd w=8u l=4.4u                                                    ; 155 ohm, 50 mV degeneration, four times the area of 4/2.2 um
XC   MI   VCN  X    VSSA sg13_lv_nmos w=20u l=0.18u ng=2 as=4p ad=4p ps=24u pd=24u     ; cascode, 20 to 120 uA
.ends fi_fold

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
.subckt fi_core VSP VSN T0 T16
+ FP0 FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15
+ FN0 FN1 FN2 FN3 FN4 FN5 FN6 FN7 FN8 FN9 FN10 FN11 FN12 FN13 FN14 FN15
+ VBS VBPT VBNS VCN VCP VDDA VSSA

* level-shift strings
* Each string carries 8 ladder currents from VBS, so one 186 ohm unit drops
* one eighth of the reference span: tap m sits m cells above its input.
* The fifth unit of each string is 0.23 unit longer, which moves the cells
* within 16 LSB of either end outwards by 1 LSB, and the last unit 0.08
* unit shorter, which moves the outermost cell back by 0.3 LSB. An end cell
* has a neighbour on one side only, which pulls its crossing inwards by about
* 1.0 LSB at tt, 1.2 to 1.5 LSB at slow and fast and 2.4 LSB with slow
* devices at 1.08 V and 110 C, so the fixed correction leaves up to 0.8 LSB
* at the locked corners and 1.7 LSB there.
XSP1 VSP SP1 VSSA rppd w=4u l=2.6u
XSP2 SP1 SP2 VSSA rppd w=4u l=2.6u
XSP3 SP2 SP3 VSSA rppd w=4u l=2.6u
XSP4 SP3 SP4 VSSA rppd w=4u l=2.6u
XSP5 SP4 SP5 VSSA rppd w=4u l=3.25u
XSP6 SP5 SP6 VSSA rppd w=4u l=2.6u
XSP7 SP6 SP7 VSSA rppd w=4u l=2.6u
XSP8 SP7 SP8 VSSA rppd w=4u l=2.4u
XSN1 VSN SN1 VSSA rppd w=4u l=2.6u
XSN2 SN1 SN2 VSSA rppd w=4u l=2.6u
XSN3 SN2 SN3 VSSA rppd w=4u l=2.6u
XSN4 SN3 SN4 VSSA rppd w=4u l=2.6u
XSN5 SN4 SN5 VSSA rppd w=4u l=3.25u
XSN6 SN5 SN6 VSSA rppd w=4u l=2.6u
XSN7 SN6 SN7 VSSA rppd w=4u l=2.6u
XSN8 SN7 SN8 VSSA rppd w=4u l=2.4u
XIP  SP8 VBS VDDA VSSA fi_source units=8
XIN  SN8 VBS VDDA VSSA fi_source units=8

* folder 0: cells 0 16 32 48 64
XC00 SP8 VSN  FXP0 FXN0 VBPT VDDA fi_quad
XC16 SP4 VSN  FXN0 FXP0 VBPT VDDA fi_quad
XC32 VSP VSN  FXP0 FXN0 VBPT VDDA fi_quad
XC48 VSP SN4  FXN0 FXP0 VBPT VDDA fi_quad
XC64 VSP SN8  FXP0 FXN0 VBPT VDDA fi_quad

* folder 1: cells 4 20 36 52, one held
XC04 SP7 VSN  FXP1 FXN1 VBPT VDDA fi_quad
XC20 SP3 VSN  FXN1 FXP1 VBPT VDDA fi_quad
XC36 VSP SN1  FXP1 FXN1 VBPT VDDA fi_quad
XC52 VSP SN5  FXN1 FXP1 VBPT VDDA fi_quad
XH1  T0  T16  FXP1 FXN1 VBPT VDDA fi_quad

* folder 2: cells 8 24 40 56, one held
XC08 SP6 VSN  FXP2 FXN2 VBPT VDDA fi_quad
XC24 SP2 VSN  FXN2 FXP2 VBPT VDDA fi_quad
XC40 VSP SN2  FXP2 FXN2 VBPT VDDA fi_quad
XC56 VSP SN6  FXN2 FXP2 VBPT VDDA fi_quad
XH2  T0  T16  FXP2 FXN2 VBPT VDDA fi_quad

* folder 3: cells 12 28 44 60, one held
XC12 SP5 VSN  FXP3 FXN3 VBPT VDDA fi_quad
XC28 SP1 VSN  FXN3 FXP3 VBPT VDDA fi_quad
XC44 VSP SN3  FXP3 FXN3 VBPT VDDA fi_quad
XC60 VSP SN7  FXN3 FXP3 VBPT VDDA fi_quad
XH3  T0  T16  FXP3 FXN3 VBPT VDDA fi_quad

* folded-cascode nodes
XFP0 FXP0 MIP0 VBNS VCN VSSA fi_fold
XFN0 FXN0 MIN0 VBNS VCN VSSA fi_fold
XFP1 FXP1 MIP1 VBNS VCN VSSA fi_fold
XFN1 FXN1 MIN1 VBNS VCN VSSA fi_fold
XFP2 FXP2 MIP2 VBNS VCN VSSA fi_fold
XFN2 FXN2 MIN2 VBNS VCN VSSA fi_fold
XFP3 FXP3 MIP3 VBNS VCN VSSA fi_fold
XFN3 FXN3 MIN3 VBNS VCN VSSA fi_fold

* interpolating mirrors
* Folder 0 also stands for folder 4 with its sides swapped, so its second
* group crosses over into fine outputs 13 to 15.
XMP0 MIP0 FP0  FP1  FP2  FP3  FN13 FN14 FN15 VCP VDDA VSSA fi_mirror
XMN0 MIN0 FN0  FN1  FN2  FN3  FP13 FP14 FP15 VCP VDDA VSSA fi_mirror
XMP1 MIP1 FP4  FP5  FP6  FP7  FP1  FP2  FP3  VCP VDDA VSSA fi_mirror
XMN1 MIN1 FN4  FN5  FN6  FN7  FN1  FN2  FN3  VCP VDDA VSSA fi_mirror
XMP2 MIP2 FP8  FP9  FP10 FP11 FP5  FP6  FP7  VCP VDDA VSSA fi_mirror
XMN2 MIN2 FN8  FN9  FN10 FN11 FN5  FN6  FN7  VCP VDDA VSSA fi_mirror
XMP3 MIP3 FP12 FP13 FP14 FP15 FP9  FP10 FP11 VCP VDDA VSSA fi_mirror
XMN3 MIN3 FN12 FN13 FN14 FN15 FN9  FN10 FN11 VCP VDDA VSSA fi_mirror
.ends fi_core

* ----------------------------------------------------------------------------
* String source, units of one ladder current matched to ref_ladder's
* ----------------------------------------------------------------------------
.subckt fi_source OUT VBS VDDA VSSA units=1
XR   VDDA S    VSSA rppd w={0.5u*units} l=6u                                            ; 3.2 kohm a unit, 0.1 V at 31 uA
XM   OUT  VBS  S    VDDA sg13_lv_pmos w={8u*units} l=1u ng={units} as={2.7p*units} ad={2.7p*units} ps={17u*units} pd={17u*units} ; one ladder current a unit
.ends fi_source
