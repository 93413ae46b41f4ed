* ============================================================================
* ref_ladder.spice   reference ladder, ladder current copy and add-back
* ============================================================================

.subckt ref_ladder VRP VRN T4 T8 T12 VBS VBP BBP PDA PDB VDDA VSSA
XCORE VRP VRN T4 T8 T12 VBS x x VBP BBP PDA PDB VDDA VSSA ref_ladder_core
.ends ref_ladder

* ----------------------------------------------------------------------------
* Ladder, copy, amplifier and add-back
* ----------------------------------------------------------------------------
* SENSE is the amplifier input, kept apart from the copy's end X so that a
* testbench can open the loop there. ref_ladder ties them together.
.subckt ref_ladder_core VRP VRN T4 T8 T12 VBS X SENSE VBP BBP PDA PDB VDDA VSSA

* ----------------------------------------------------------------------------
* Ladder: 16 segments of four 186 ohm units, 11.9 kohm
* ----------------------------------------------------------------------------
* The ends (VRN, VRP) and taps 4, 8 and 12 feed the coarse, range and held
* cells. The other taps are drawn but unused.
XL1  VRN  l1   VSSA ref_segment
XL2  l1   l2   VSSA ref_segment
XL3  l2   l3   VSSA ref_segment
XL4  l3   T4   VSSA ref_segment
XL5  T4   l5   VSSA ref_segment
XL6  l5   l6   VSSA ref_segment
XL7  l6   l7   VSSA ref_segment
XL8  l7   T8   VSSA ref_segment
XL9  T8   l9   VSSA ref_segment
XL10 l9   l10  VSSA ref_segment
XL11 l10  l11  VSSA ref_segment
XL12 l11  T12  VSSA ref_segment
XL13 T12  l13  VSSA ref_segment
XL14 l13  l14  VSSA ref_segment
XL15 l14  l15  VSSA ref_segment
XL16 l15  VRP  VSSA ref_segment
* tap wires run to the coarse and range comparators
CT0  VRN VSSA 40f
CT4  T4  VSSA 40f
CT8  T8  VSSA 40f
CT12 T12 VSSA 40f
CT16 VRP VSSA 40f

* ----------------------------------------------------------------------------
* Ladder current copy
* ----------------------------------------------------------------------------
* A matched copy of the ladder runs from X to VRN, and the amplifier holds X
* at VRP, so the pass unit carries exactly one ladder current. Its gate VBS
* sets the level-shift strings in fi_core to eight ladder currents, which
* keeps every fold threshold a fixed fraction of the reference span.
XK1  VRN  k1   VSSA ref_segment
XK2  k1   k2   VSSA ref_segment
XK3  k2   k3   VSSA ref_segment
XK4  k3   k4   VSSA ref_segment
XK5  k4   k5   VSSA ref_segment
XK6  k5   k6   VSSA ref_segment
XK7  k6   k7   VSSA ref_segment
XK8  k7   k8   VSSA ref_segment
XK9  k8   k9   VSSA ref_segment
XK10 k9   k10  VSSA ref_segment
XK11 k10  k11  VSSA ref_segment
XK12 k11  k12  VSSA ref_segment
XK13 k12  k13  VSSA ref_segment
XK14 k13  k14  VSSA ref_segment
XK15 k14  k15  VSSA ref_segment
XK16 k15  X    VSSA ref_segment
XPASS X   VBS  VDDA VSSA ref_source

* amplifier: PMOS pair, NMOS mirror, output on VBS
* In power-down VBP and BBP sit at VDDA, so both tails are off, and VBS is
* pulled to VDDA. During BOOST a second tail of four times the first
* slews the 3 pF of string and add-back gates. The mirror diode's Vgs sits
* below VBS at fast with this tail, which holds X about 3.8 mV above VRP
* and widens the codes there by about 1.2 %; a 160 uA tail brought VBS back
* sooner after the boost but took that away, and the end codes at fast read
* 2 LSB off.
XAT  at   VBP   VDDA VDDA sg13_lv_pmos w=32u l=1u ng=4 as=11p ad=11p ps=70u pd=70u   ; 80 uA tail from VBP
XATB at   BBP   VDDA VDDA sg13_lv_pmos w=64u l=0.5u ng=8 as=22p ad=22p ps=140u pd=140u ; 320 uA during BOOST
XA1  ad   SENSE at   at   sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=21u pd=21u       ; 1 mV offset sigma, light on X
XA2  ao   VRP   at   at   sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=21u pd=21u
XA3  ad   ad    VSSA VSSA sg13_lv_nmos w=4u l=2u as=1.4p ad=1.4p ps=8.7u pd=8.7u
XA4  VBS  ad    VSSA VSSA sg13_lv_nmos w=4u l=2u as=1.4p ad=1.4p ps=8.7u pd=8.7u

* power-down
* VRP and the copy end fall to VSSA in power-down, which turns the pair on,
* so the pull-up on VBS would drain through it into the diode. The switch
* opens that path and the clamp holds the mirror off.
XAS  ao   PDB   VBS  VSSA sg13_lv_nmos w=4u l=0.13u as=1.4p ad=1.4p ps=8.7u pd=8.7u
XACL ad   PDA   VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.35p ad=0.35p ps=2.7u pd=2.7u
XAPU VBS  PDB   VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u

* VBS line runs to the strings of fi_core
CVBS VBS  VSSA 100f

* ----------------------------------------------------------------------------
* Add-back
* ----------------------------------------------------------------------------
* The signal followers each take eight ladder currents from their string,
* so the quarter-scale replicas must take two. VRP gets three (it also feeds
* the ladder) and VRN none (it also sinks the ladder and its copy), so all
* four followers run at the same density.
XBP  VRP  VBS  VDDA VSSA ref_source units=3
.ends ref_ladder_core

* ----------------------------------------------------------------------------
* Ladder segment: four string units in series
* ----------------------------------------------------------------------------
.subckt ref_segment A B VSSA
XR1  A    m1   VSSA rppd w=4u l=2.6u                                                ; same unit as the fi_core strings
XR2  m1   m2   VSSA rppd w=4u l=2.6u
XR3  m2   m3   VSSA rppd w=4u l=2.6u
XR4  m3   B    VSSA rppd w=4u l=2.6u
.ends ref_segment

* ----------------------------------------------------------------------------
* Current units, the same as the fi_core string source
* ----------------------------------------------------------------------------
.subckt ref_source OUT VBS VDDA VSSA units=1
XR   VDDA s    VSSA rppd w={0.5u*units} l=6u                                            ; 3.2 kohm a unit, 0.1 V at 31 uA
XM   OUT  VBS  s    VDDA sg13_lv_pmos w={8u*units} l=1u ng={units} as={2.7p*units} ad={2.7p*units} ps={17u*units} pd={17u*units} ; one ladder current a unit
.ends ref_source

