* ============================================================================
* bias_gen.spice   bias lines, cold power-down and wake boost
* ============================================================================
* In power-down the IBIAS pin is opened and every line sits at its off rail,
* so no branch conducts. PD falling starts a one-shot (boost), during which
* each heavy line is driven by a buffer that follows a small replica diode
* at the line's own current density. The main diodes stay on their lines
* and hold them once the buffers let go.

.subckt bias_gen IBIAS PD VBP VBPT VBNS VCN VCP VBNH BBP PDA PDB VDDA VSSA

* ----------------------------------------------------------------------------
* Power-down logic
* ----------------------------------------------------------------------------
XI1P pdi  PD   VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XI1N pdi  PD   VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.35p ad=0.35p ps=2.7u pd=2.7u
XI2P PDA  pdi  VDDA VDDA sg13_lv_pmos w=8u l=0.13u as=2.7p ad=2.7p ps=17u pd=17u      ; drives the comparator and pull gates
XI2N PDA  pdi  VSSA VSSA sg13_lv_nmos w=4u l=0.13u as=1.4p ad=1.4p ps=8.7u pd=8.7u
XI3P PDB  PDA  VDDA VDDA sg13_lv_pmos w=16u l=0.18u ng=2 as=3p ad=3p ps=20u pd=20u      ; off in power-down, 0.18 um leaks a third
XI3N PDB  PDA  VSSA VSSA sg13_lv_nmos w=8u l=0.13u as=2.7p ad=2.7p ps=17u pd=17u
CPDA PDA VSSA 200f
CPDB PDB VSSA 200f

* ----------------------------------------------------------------------------
* Wake one-shot
* ----------------------------------------------------------------------------
* The ramp node is held at VSSA in power-down and charges through rppd
* once PD falls. The boost pulse lasts until ramp crosses the inverter
* threshold, about 0.69 RC, 13 ns at tt. Nothing here moves with CLK.
XRP  rtop ramp VSSA rppd w=0.5u l=60u                                                 ; 31 kohm
XRS  rtop PDA  VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XRN  ramp PDA  VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XRC  ramp VSSA cap_cmim w=20u l=20u                                                   ; 0.6 pF
XR1P rampb ramp  VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.35p ad=0.35p ps=2.7u pd=2.7u
XR1N rampb ramp  VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XR2P rampd rampb VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.35p ad=0.35p ps=2.7u pd=2.7u
XR2N rampd rampb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* boost = NOR(PDA, rampd)
XB1P bn1   PDA   VDDA VDDA sg13_lv_pmos w=4u l=0.13u as=1.4p ad=1.4p ps=8.7u pd=8.7u
XB2P boost rampd bn1  VDDA sg13_lv_pmos w=4u l=0.13u as=1.4p ad=1.4p ps=8.7u pd=8.7u
XB1N boost PDA   VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.35p ad=0.35p ps=2.7u pd=2.7u
XB2N boost rampd VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.35p ad=0.35p ps=2.7u pd=2.7u
XB3P boostb boost VDDA VDDA sg13_lv_pmos w=4u l=0.13u as=1.4p ad=1.4p ps=8.7u pd=8.7u
XB3N boostb boost VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u

* bufon = NOR(PDA, ramp above about 0.75 VDDA)
* The buffers fade out with their tail bias after boost ends. Their output
* gates are clamped only after the fade, a few ns later, because a clamp that
* acts while a tail still conducts kicks the line.
XR3P ramph ramp  VDDA VDDA sg13_lv_pmos w=4u l=0.13u as=1.4p ad=1.4p ps=8.7u pd=8.7u     ; high threshold
XR3N ramph ramp  VSSA VSSA sg13_lv_nmos w=0.3u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XR4P rampl ramph VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.35p ad=0.35p ps=2.7u pd=2.7u
XR4N rampl ramph VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XO1P on1   PDA   VDDA VDDA sg13_lv_pmos w=16u l=0.18u ng=2 as=5.4p ad=5.4p ps=36u pd=36u  ; off in power-down, 0.18 um leaks a third
XO2P bufon rampl on1  VDDA sg13_lv_pmos w=16u l=0.13u ng=2 as=5.4p ad=5.4p ps=36u pd=36u
XO1N bufon PDA   VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.35p ad=0.35p ps=2.7u pd=2.7u
XO2N bufon rampl VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.35p ad=0.35p ps=2.7u pd=2.7u
XO3P bufonb bufon VDDA VDDA sg13_lv_pmos w=8u l=0.13u as=2.7p ad=2.7p ps=17u pd=17u
XO3N bufonb bufon VSSA VSSA sg13_lv_nmos w=8u l=0.13u ng=2 as=2.7p ad=2.7p ps=17u pd=17u

* ----------------------------------------------------------------------------
* Buffer tail bias, on during boost only
* ----------------------------------------------------------------------------
* Set by rppd from the supply, so the buffers are biased within a
* nanosecond of PD falling, before any line has recovered. Each diode runs
* at eight tail units, which keeps its slew ahead of the tail gates it
* drives. When boost ends, the diodes discharge their own gates and small
* pulls finish the job, so the buffers fade out over a few ns instead of
* kicking their lines.
XBNS bnt  boostb VDDA VDDA sg13_lv_pmos w=8u l=0.18u as=2.7p ad=2.7p ps=17u pd=17u      ; off in power-down, 0.18 um leaks a third
XBNR bnt  bbn  VSSA rppd w=2u l=31u                                                   ; 4 kohm, 160 uA
XBND bbn  bbn  VSSA VSSA sg13_lv_nmos w=16u l=0.5u ng=8 as=5.4p ad=5.4p ps=36u pd=36u
XBNO bbn  boostb VSSA VSSA sg13_lv_nmos w=1u l=0.5u as=0.35p ad=0.35p ps=2.7u pd=2.7u
XBPD BBP  BBP  VDDA VDDA sg13_lv_pmos w=32u l=0.5u ng=8 as=11p ad=11p ps=70u pd=70u
XBPR BBP  bpt  VSSA rppd w=2u l=31u                                                   ; 4 kohm, as XBNR
XBPS bpt  boost VSSA VSSA sg13_lv_nmos w=4u l=0.13u as=1.4p ad=1.4p ps=8.7u pd=8.7u
XBPO BBP  boost VDDA VDDA sg13_lv_pmos w=1u l=0.5u as=0.35p ad=0.35p ps=2.7u pd=2.7u

* ----------------------------------------------------------------------------
* IBIAS input: two unit diodes
* ----------------------------------------------------------------------------
* The pin is the diode drain, and the gate line vbi reaches it through a
* transmission gate, so the pin sits exactly at vbi while awake. In
* power-down the gate opens and vbi is pulled down, which turns the diode
* off and leaves the pin drawing leakage only.
*
* The diodes and every NMOS on vbi share the source vbis, which one switch
* returns to VSSA. The mirror ratios do not see the switch, and in
* power-down vbis floats up above the grounded vbi, which cuts the 64 um of
* long NMOS from 1.7 uA of leakage at ff, 110 C to about 0.1 uA.
XD1  IBIAS vbi  vbis VSSA sg13_lv_nmos w=2u l=1u as=0.7p ad=0.7p ps=4.7u pd=4.7u      ; unit: 10 uA
XD2  IBIAS vbi  vbis VSSA sg13_lv_nmos w=2u l=1u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XDGN IBIAS PDB  vbi  VSSA sg13_lv_nmos w=4u l=0.13u as=1.4p ad=1.4p ps=8.7u pd=8.7u      ; 0.13 um leaks 4 nA/um at ff, 110 C, 0.25 um 19
XDGP IBIAS PDA  vbi  VDDA sg13_lv_pmos w=8u l=0.25u as=2.7p ad=2.7p ps=17u pd=17u
XDPD vbi   PDA  VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.35p ad=0.35p ps=2.7u pd=2.7u
XBIS vbis  PDB  VSSA VSSA sg13_lv_nmos w=20u l=0.13u ng=2 as=7p ad=7p ps=44u pd=44u      ; 340 uA, 15 mV at ss

* ----------------------------------------------------------------------------
* Feed line vbf: private PMOS line for the NMOS diodes, 10 uA a unit
* ----------------------------------------------------------------------------
XFN  vbf  vbi  vbis VSSA sg13_lv_nmos w=32u l=1u ng=16 as=11p ad=11p ps=75u pd=75u    ; 160 uA
XFD  vbf  vbf  VDDA VDDA sg13_lv_pmos w=32u l=0.5u ng=16 as=11p ad=11p ps=75u pd=75u    ; 160 uA, 2 um fingers like every copy of it
XFPU vbf  PDB  VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.35p ad=0.35p ps=2.7u pd=2.7u

* ============================================================================
* NMOS lines
* ============================================================================

* ----------------------------------------------------------------------------
* VBNH: sample-and-hold sinks, 220 units of 2/1 um at 10 uA
* ----------------------------------------------------------------------------
XHF  VBNH vbf  VDDA VDDA sg13_lv_pmos w=32u l=0.5u ng=16 as=11p ad=11p ps=68u pd=68u ; 160 uA
XHD  VBNH VBNH VSSA VSSA sg13_lv_nmos w=32u l=1u ng=16 as=11p ad=11p ps=68u pd=68u   ; 16 sink units, line settles by 40 ns at ss after the boost
XHPD VBNH PDA  VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XHRF rh   vbf  VDDA VDDA sg13_lv_pmos w=2u l=0.5u as=0.7p ad=0.7p ps=4.7u pd=4.7u     ; 10 uA
XHR  rh   rh   VSSA VSSA sg13_lv_nmos w=2u l=1u as=0.7p ad=0.7p ps=4.7u pd=4.7u       ; replica, one sink unit
XHRP rh   PDA  VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XHB  VBNH VBNH rh bbn bufon bufonb VDDA VSSA line_buffer_n units=8 ratio=10
* line runs to the four followers
CVBNH VBNH VSSA 200f

* ----------------------------------------------------------------------------
* VBNS: degenerated folder sinks, 5/4 scale
* ----------------------------------------------------------------------------
* The mirror input current is the small difference between a sink and five
* tails, so the sink copies five tails through a VBPT replica and adds a
* mirror share on top. The folders carry no signal until the sinks lead the
* tails, so the diode's gm must bring VBNS back with VBPT after the boost.
* The eight 160/1 um sinks put about 16 pF of gate on the line: its buffer
* slews 3.2 mA, and the diode runs at 5/4 of a sink, twice the gm of a 5/8
* diode, which left a second wake after a short power-down at code 59
* waiting for VBNS until 47.3 ns at ss, 1.08 V, 0 C. A sink runs at about
* 0.2 V of Vds against the diode's Vgs and carries about 0.79 times the
* diode's current, not 0.8, so the 49 uA share gives each mirror input
* about 60 uA at tt.
XSP  VBNS VBPT VDDA VDDA sg13_lv_pmos w=500u l=0.5u ng=50 as=100p ad=100p ps=600u pd=600u ; 25/4 of a tail, 312 uA
XSM  VBNS vbf  VDDA VDDA sg13_lv_pmos w=12.25u l=0.5u ng=7 as=4.2p ad=4.2p ps=28u pd=28u ; 49 uA x 5/4 for the mirror
XSD  VBNS VBNS ks2  VSSA sg13_lv_nmos w=200u l=1u ng=20 as=40p ad=40p ps=248u pd=248u   ; 5/4 of the sink
XSR  ks2  VSSA VSSA rppd w=10u l=4.4u                                                 ; 4/5 x 155 ohm, the sink resistor's length
XSPD VBNS PDA  VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u
* replica at 1/8
XSRP rs   VBPT VDDA VDDA sg13_lv_pmos w=50u l=0.5u ng=5 as=10p ad=10p ps=62u pd=62u
XSRM rs   vbf  VDDA VDDA sg13_lv_pmos w=1.4u l=0.5u as=0.5p ad=0.5p ps=3.5u pd=3.5u     ; 7 uA, a seventh of the 49 uA share rather than an eighth; the wake at slow (42.6 ns) was measured with it
XSRD rs   rs   ks3  VSSA sg13_lv_nmos w=20u l=1u ng=2 as=4p ad=4p ps=24u pd=24u
XSRR ks3  VSSA VSSA rppd w=4u l=17.6u                                                ; 8 x 155 ohm
XSRO rs   PDA  VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XSB  VBNS VBNS rs bbn bufon bufonb VDDA VSSA line_buffer_n units=16 ratio=10
CVBNS VBNS VSSA 200f

* ----------------------------------------------------------------------------
* VCN: folder cascodes, node held near 0.3 V
* ----------------------------------------------------------------------------
* The resistor under the diode sets the line's conductance to about 1/R.
* With 40 uA on 7 kohm and a buffer during the boost, VCN was still 31 mV
* low 35 ns after PD fell at ss, 1.08 V, 110 C, and the low end codes moved
* by 2 LSB. At 160 uA on a quarter of the resistance, the same density and
* drop, the diode alone brings the line up and holds it against the
* cascodes' gate charge, so the line has no buffer.
XCF  VCN  vbf  VDDA VDDA sg13_lv_pmos w=32u l=0.5u ng=16 as=11p ad=11p ps=68u pd=68u ; 160 uA
XCD  VCN  VCN  kc2  VSSA sg13_lv_nmos w=24u l=0.25u ng=4 as=8.2p ad=8.2p ps=51u pd=51u ; cascode density at 70 uA
XCR  kc2  VSSA VSSA rppd w=8u l=55u                                                  ; 1.75 kohm, sets the node
XCPD VCN  PDA  VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.35p ad=0.35p ps=2.7u pd=2.7u
CVCN VCN VSSA 200f

* ============================================================================
* PMOS lines
* ============================================================================

* ----------------------------------------------------------------------------
* VBP: comparator and ladder amplifier sources, unit 4/1 um at 10 uA
* ----------------------------------------------------------------------------
XPN  VBP  vbi  vbis VSSA sg13_lv_nmos w=8u l=1u ng=4 as=2.7p ad=2.7p ps=17u pd=17u   ; 40 uA
XPD  VBP  VBP  VDDA VDDA sg13_lv_pmos w=16u l=1u ng=4 as=5.4p ad=5.4p ps=34u pd=34u   ; four units, 40 uA, for the 4.5 pF of comparator and ladder sources
XPPU VBP  PDB  VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XPRN rp   vbi  vbis VSSA sg13_lv_nmos w=2u l=1u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XPR  rp   rp   VDDA VDDA sg13_lv_pmos w=4u l=1u as=1.4p ad=1.4p ps=8.7u pd=8.7u
XPRO rp   PDB  VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPB  VBP  VBP  rp BBP bufon bufonb VDDA VSSA line_buffer_p units=6 ratio=10
CVBP VBP VSSA 300f

* ----------------------------------------------------------------------------
* VBPT: quad-cell tails, diode at 3.2 tails of 50 uA
* ----------------------------------------------------------------------------
* The diode alone holds about 20 pF of tail gates once the boost ends, so
* it carries 3.2 tails: at 0.8 of a tail VBPT was still 10 mV off 20 ns after
* the boost at ss and moved the codes near the ends by 2 LSB.
XTN  VBPT vbi  vbis VSSA sg13_lv_nmos w=32u l=1u ng=16 as=10.8p ad=10.8p ps=68u pd=68u ; 160 uA
XTD  VBPT VBPT VDDA VDDA sg13_lv_pmos w=256u l=0.5u ng=32 as=48p ad=48p ps=320u pd=320u ; 3.2 tails
XTPU VBPT PDB  VDDA VDDA sg13_lv_pmos w=4u l=0.13u as=1.4p ad=1.4p ps=8.7u pd=8.7u
XTRN rt   vbi  vbis VSSA sg13_lv_nmos w=2u l=1u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XTR  rt   rt   VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=2 as=3p ad=3p ps=20u pd=20u
XTRO rt   PDB  VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XTB  VBPT VBPT rt BBP bufon bufonb VDDA VSSA line_buffer_p units=16 ratio=10
* tail gate line runs along all 40 tails
CVBPT VBPT VSSA 200f

* ----------------------------------------------------------------------------
* VCP: wide-swing mirror cascodes
* ----------------------------------------------------------------------------
* The cascode gates of 160 units follow the mirror drains as the currents
* come up, and at 40 uA the diode left VCP 50 mV high at the end of the
* boost at ss, relaxing with 13 ns, which moved the codes near the ends by
* 2 LSB. At 160 uA it relaxes four times faster.
XVN  VCP  vbi  vbis VSSA sg13_lv_nmos w=32u l=1u ng=16 as=10.8p ad=10.8p ps=68u pd=68u ; 160 uA
XVR  VDDA kv2  VSSA rppd w=8u l=9.6u                                                 ; 312 ohm, unit's degeneration drop
XVD  VCP  VCP  kv2  VDDA sg13_lv_pmos w=16u l=0.5u ng=4 as=5.6p ad=5.6p ps=34.8u pd=34.8u ; quarter density, leaves 0.15 V on the mains
XVPU VCP  PDB  VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XVRN rv   vbi  vbis VSSA sg13_lv_nmos w=8u l=1u ng=4 as=2.7p ad=2.7p ps=17u pd=17u
XVRR VDDA kv3  VSSA rppd w=2u l=9.6u
XVRD rv   rv   kv3  VDDA sg13_lv_pmos w=4u l=0.5u as=1.4p ad=1.4p ps=8.7u pd=8.7u
XVRO rv   PDB  VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XVB  VCP  VCP  rv BBP bufon bufonb VDDA VSSA line_buffer_p units=4 ratio=10
CVCP VCP VSSA 200f

.ends bias_gen

* ============================================================================
* Line buffers
* ============================================================================
* One-stage OTAs whose output is the line itself, so the line is the
* dominant pole. The output stage copies each pair current by ratio, so a
* buffer slews ratio x 20 uA x units either way and sinks nothing at
* balance. SENSE and OUT are kept apart so that a testbench can open the
* loop, and bias_gen ties them together. Once ON falls, the output gates
* are clamped to their rails, and the output device that sees the whole
* supply across it while its line sits at the off rail gets a series switch,
* which stacks two off devices against leakage in power-down.

* ----------------------------------------------------------------------------
* NMOS pair, for NMOS lines (0.4 to 0.8 V)
* ----------------------------------------------------------------------------
.subckt line_buffer_n OUT SENSE REF BIAS ON ONB VDDA VSSA units=1 ratio=10
XT   tail BIAS  VSSA VSSA sg13_lv_nmos w={2u*units} l=0.5u ng={units} as={0.7p*units} ad={0.7p*units} ps={4.7u*units} pd={4.7u*units}   ; 20 uA a unit
XA   da   REF   tail VSSA sg13_lv_nmos w={2u*units} l=0.25u ng={units} as={0.7p*units} ad={0.7p*units} ps={4.7u*units} pd={4.7u*units}
XB   db   SENSE tail VSSA sg13_lv_nmos w={2u*units} l=0.25u ng={units} as={0.7p*units} ad={0.7p*units} ps={4.7u*units} pd={4.7u*units}
XLA  da   da    VDDA VDDA sg13_lv_pmos w={2.0u*units} l=0.25u ng={units} as={0.7p*units} ad={0.7p*units} ps={5.4u*units} pd={5.4u*units}
XLB  db   db    VDDA VDDA sg13_lv_pmos w={2.0u*units} l=0.25u ng={units} as={0.7p*units} ad={0.7p*units} ps={5.4u*units} pd={5.4u*units}
XUP  OUT  da    head VDDA sg13_lv_pmos w={2.0u*units*ratio} l=0.25u ng={2*units} as={0.7p*units*ratio} ad={0.7p*units*ratio} ps={5.4u*units*ratio} pd={5.4u*units*ratio}
XMP  dm   db    VDDA VDDA sg13_lv_pmos w={2.0u*units} l=0.25u ng={units} as={0.7p*units} ad={0.7p*units} ps={5.4u*units} pd={5.4u*units}
XMN  dm   dm    VSSA VSSA sg13_lv_nmos w={1.0u*units} l=0.25u ng={units} as={0.4p*units} ad={0.4p*units} ps={3.6u*units} pd={3.6u*units}
XDN  OUT  dm    VSSA VSSA sg13_lv_nmos w={1.0u*units*ratio} l=0.25u ng={2*units} as={0.4p*units*ratio} ad={0.4p*units*ratio} ps={3.6u*units*ratio} pd={3.6u*units*ratio}
XCA  da   ON    VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XCB  db   ON    VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XCM  dm   ONB   VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XHD  head ONB   VDDA VDDA sg13_lv_pmos w={2u*units*ratio} l=0.13u ng={2*units} as={0.7p*units*ratio} ad={0.7p*units*ratio} ps={5.4u*units*ratio} pd={5.4u*units*ratio}
.ends line_buffer_n

* ----------------------------------------------------------------------------
* PMOS pair in its own well, for PMOS lines (0.35 to 0.9 V)
* ----------------------------------------------------------------------------
.subckt line_buffer_p OUT SENSE REF BIAS ON ONB VDDA VSSA units=1 ratio=10
XT   tail BIAS  VDDA VDDA sg13_lv_pmos w={4u*units} l=0.5u ng={units} as={1.4p*units} ad={1.4p*units} ps={8.7u*units} pd={8.7u*units}   ; 20 uA a unit
XA   da   REF   tail tail sg13_lv_pmos w={4u*units} l=0.25u ng={units} as={1.4p*units} ad={1.4p*units} ps={8.7u*units} pd={8.7u*units}
XB   db   SENSE tail tail sg13_lv_pmos w={4u*units} l=0.25u ng={units} as={1.4p*units} ad={1.4p*units} ps={8.7u*units} pd={8.7u*units}
XLA  da   da    VSSA VSSA sg13_lv_nmos w={1.0u*units} l=0.25u ng={units} as={0.4p*units} ad={0.4p*units} ps={3.6u*units} pd={3.6u*units}
XLB  db   db    VSSA VSSA sg13_lv_nmos w={1.0u*units} l=0.25u ng={units} as={0.4p*units} ad={0.4p*units} ps={3.6u*units} pd={3.6u*units}
XDN  OUT  da    foot VSSA sg13_lv_nmos w={1.0u*units*ratio} l=0.25u ng={2*units} as={0.4p*units*ratio} ad={0.4p*units*ratio} ps={3.6u*units*ratio} pd={3.6u*units*ratio}
XMN  dm   db    foot VSSA sg13_lv_nmos w={1.0u*units} l=0.25u ng={units} as={0.4p*units} ad={0.4p*units} ps={3.6u*units} pd={3.6u*units}   ; shares the foot, so the dm clamp leaks through a stack (0.3 uA at ff, 110 C in XTB)
XMP  dm   dm    VDDA VDDA sg13_lv_pmos w={2.0u*units} l=0.25u ng={units} as={0.7p*units} ad={0.7p*units} ps={5.4u*units} pd={5.4u*units}
XUP  OUT  dm    VDDA VDDA sg13_lv_pmos w={2.0u*units*ratio} l=0.25u ng={2*units} as={0.7p*units*ratio} ad={0.7p*units*ratio} ps={5.4u*units*ratio} pd={5.4u*units*ratio}
XCA  da   ONB   VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XCB  db   ONB   VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XCM  dm   ON    VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XFT  foot ON    VSSA VSSA sg13_lv_nmos w={1u*units*ratio} l=0.13u ng={2*units} as={0.4p*units*ratio} ad={0.4p*units*ratio} ps={3.6u*units*ratio} pd={3.6u*units*ratio}
.ends line_buffer_p
