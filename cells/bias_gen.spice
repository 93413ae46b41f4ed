* ============================================================================
* bias_gen.spice   bias lines, keep-alive branches and power-down logic
* ============================================================================
* Every line keeps its operating voltage in power-down. The NMOS line VBN
* hangs on IBIAS, which the chip keeps on. Each derived line has a main
* branch that PD opens, source and diode alike, and a keep-alive branch of
* 1/16 its current into a diode of 1/16 its W/L, so the gate voltage stays
* where it was. A main diode left on the line would take the keep-alive
* current and drop the line.

.subckt bias_gen VBN PD VBP VBPT VBNS VCN VCP PDA PDB VDDA VSSA

* ----------------------------------------------------------------------------
* Power-down logic
* ----------------------------------------------------------------------------
XI1P PDI  PD   VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XI1N PDI  PD   VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.35p ad=0.35p ps=2.7u pd=2.7u
XI2P PDA  PDI  VDDA VDDA sg13_lv_pmos w=8u l=0.13u as=2.7p ad=2.7p ps=17u pd=17u      ; drives about 40 switch gates
XI2N PDA  PDI  VSSA VSSA sg13_lv_nmos w=4u l=0.13u as=1.4p ad=1.4p ps=8.7u pd=8.7u
XI3P PDB  PDA  VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=2 as=3p ad=3p ps=20u pd=20u
XI3N PDB  PDA  VSSA VSSA sg13_lv_nmos w=8u l=0.13u as=2.7p ad=2.7p ps=17u pd=17u
CPDA PDA VSSA 200f
CPDB PDB VSSA 200f

* ----------------------------------------------------------------------------
* VBN: IBIAS into two unit diodes
* ----------------------------------------------------------------------------
* The IBIAS pin is this line.
XD1  VBN  VBN  VSSA VSSA sg13_lv_nmos w=2u l=1u as=0.7p ad=0.7p ps=4.7u pd=4.7u    ; unit: 10 uA
XD2  VBN  VBN  VSSA VSSA sg13_lv_nmos w=2u l=1u as=0.7p ad=0.7p ps=4.7u pd=4.7u
CVBN VBN VSSA 300f

* ----------------------------------------------------------------------------
* VBP: unit PMOS diode, 10 uA
* ----------------------------------------------------------------------------
XPN  VBP  VBN  KP1  VSSA sg13_lv_nmos w=2u l=1u as=0.7p ad=0.7p ps=4.7u pd=4.7u      ; 10 uA from VBN
XPNS KP1  PDB  VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XPD  VBP  VBP  KP2  VDDA sg13_lv_pmos w=4u l=1u as=1.4p ad=1.4p ps=8.7u pd=8.7u      ; unit PMOS diode
XPDS KP2  PDA  VDDA VDDA sg13_lv_pmos w=4u l=0.13u as=1.4p ad=1.4p ps=8.7u pd=8.7u
XPKN VBP  VBN  VSSA VSSA sg13_lv_nmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u    ; keep-alive, 1/16
XPKD VBP  VBP  VDDA VDDA sg13_lv_pmos w=1u l=4u as=0.35p ad=0.35p ps=2.7u pd=2.7u    ; keep-alive diode, 1/16
CVBP VBP VSSA 300f

* ----------------------------------------------------------------------------
* VBPT: quad-cell tails, 1/5 of a 50 uA tail
* ----------------------------------------------------------------------------
XTN  VBPT VBN  KT1  VSSA sg13_lv_nmos w=2u l=1u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XTNS KT1  PDB  VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XTD  VBPT VBPT KT2  VDDA sg13_lv_pmos w=16u l=0.5u ng=2 as=3p ad=3p ps=20u pd=20u    ; 10 uA, a fifth of a tail
XTDS KT2  PDA  VDDA VDDA sg13_lv_pmos w=8u l=0.13u as=2.7p ad=2.7p ps=17u pd=17u
XTKN VBPT VBN  VSSA VSSA sg13_lv_nmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XTKD VBPT VBPT VDDA VDDA sg13_lv_pmos w=1u l=0.5u as=0.35p ad=0.35p ps=2.7u pd=2.7u
* tail gate line runs along all 40 tails
CVBPT VBPT VSSA 200f

* ----------------------------------------------------------------------------
* VBNS: degenerated folder sinks, 1/16 scale
* ----------------------------------------------------------------------------
* The mirror input current is the small difference between a sink and five
* tails, so the sink copies five tails through a VBPT replica and adds the
* 70 uA mirror current on top.
XSP  VBNS VBPT KS1  VDDA sg13_lv_pmos w=25u l=0.5u ng=3 as=5p ad=5p ps=32u pd=32u   ; 5/16 of a tail, 15.6 uA
XSPS KS1  PDA  VDDA VDDA sg13_lv_pmos w=8u l=0.13u as=2.7p ad=2.7p ps=17u pd=17u
XSM  VBNS VBP  KS5  VDDA sg13_lv_pmos w=1.75u l=1u as=0.6p ad=0.6p ps=4.2u pd=4.2u ; 70 uA / 16 for the mirror
XSMS KS5  PDA  VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XSDS VBNS PDB  KS6  VSSA sg13_lv_nmos w=1.25u l=0.13u as=0.45p ad=0.45p ps=3.2u pd=3.2u ; copy of the sink's switch, opens the diode in power-down
XSD  KS6  VBNS KS2  VSSA sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=11u pd=11u       ; 1/16 of the sink
XSR  KS2  VSSA VSSA rppd w=2u l=17.6u                                                ; 16 x 155 ohm
XSKP VBNS VBPT VDDA VDDA sg13_lv_pmos w=1.6u l=0.5u as=0.6p ad=0.6p ps=4.2u pd=4.2u ; keep-alive, 1/16
XSKD VBNS VBNS KS4  VSSA sg13_lv_nmos w=0.5u l=0.8u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XSKR KS4  VSSA VSSA rppd w=0.5u l=75u
CVBNS VBNS VSSA 200f

* ----------------------------------------------------------------------------
* VCN: folder cascodes, node held near 0.3 V
* ----------------------------------------------------------------------------
XCP  VCN  VBP  KC1  VDDA sg13_lv_pmos w=4u l=1u as=1.4p ad=1.4p ps=8.7u pd=8.7u      ; 10 uA
XCPS KC1  PDA  VDDA VDDA sg13_lv_pmos w=4u l=0.13u as=1.4p ad=1.4p ps=8.7u pd=8.7u
XCD  VCN  VCN  KC2  VSSA sg13_lv_nmos w=1.5u l=0.25u as=0.5p ad=0.5p ps=3.7u pd=3.7u ; cascode density at 70 uA
XCR  KC2  KC4  VSSA rppd w=0.5u l=55u                                                ; 28 kohm, sets the node
XCDS KC4  PDB  VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.35p ad=0.35p ps=2.7u pd=2.7u   ; opens the diode in power-down
XCKP VCN  VBP  VDDA VDDA sg13_lv_pmos w=1u l=4u as=0.35p ad=0.35p ps=2.7u pd=2.7u
XCKD VCN  VCN  KC3  VSSA sg13_lv_nmos w=0.5u l=1.3u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XCKR KC3  VSSA VSSA rppd w=0.5u l=880u
CVCN VCN VSSA 200f

* ----------------------------------------------------------------------------
* VCP: wide-swing mirror cascodes
* ----------------------------------------------------------------------------
XVN  VCP  VBN  KV1  VSSA sg13_lv_nmos w=2u l=1u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XVNS KV1  PDB  VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XVDS KV4  PDA  VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u   ; opens the diode in power-down
XVR  KV4  KV2  VSSA rppd w=0.5u l=9.6u                                               ; 5 kohm, unit's degeneration drop
XVD  VCP  VCP  KV2  VDDA sg13_lv_pmos w=1u l=0.5u as=0.35p ad=0.35p ps=2.7u pd=2.7u  ; quarter density, leaves 0.15 V on the mains
XVKN VCP  VBN  VSSA VSSA sg13_lv_nmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XVKR VDDA KV3  VSSA rppd w=0.5u l=150u
XVKD VCP  VCP  KV3  VDDA sg13_lv_pmos w=1u l=8u as=0.35p ad=0.35p ps=2.7u pd=2.7u
CVCP VCP VSSA 200f

.ends bias_gen
