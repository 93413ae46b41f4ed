* ============================================================================
* fine_comparator.spice   regulated current input and preamplifier
* ============================================================================

.subckt fine_comparator IINP IINN OUTP OUTN PD PDB VBN VBP VDDA VSSA

* VBN is not used and is kept for a uniform comparator port list.

xbias vb VBP VDDA VSSA fine_comparator_bias
xinp  IINP fep gatep gatep vb PD PDB VBP VDDA VSSA fine_comparator_input
xinn  IINN fen gaten gaten vb PD PDB VBP VDDA VSSA fine_comparator_input
xpre  fep fen OUTP OUTN PDB VBP VDDA VSSA fine_comparator_preamp

cvb   vb   VSSA 4f                                   ; wire estimate, 20 um
cfep  fep  VSSA 2f                                   ; wire estimate to preamp, 10 um
cfen  fen  VSSA 2f                                   ; wire estimate to preamp, 10 um
coutp OUTP VSSA 3f                                   ; wire estimate to latch, 15 um
coutn OUTN VSSA 3f                                   ; wire estimate to latch, 15 um

.ends fine_comparator

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------

* The StrongARM's own offset is about 4.9 mV sigma, mostly its input pair,
* and the front end gives only about 25 mV per LSB, so the latch alone would
* cost 0.2 LSB a transition. A gain of 3.3 to 4.3 ahead of it (ff to ss,
* at the balance of fine comparator 0 in the DC fixture) cuts that share.
* Each pair device drives the opposite output, so OUTP still rises with IINP.
* The pair gates load the 3.0 kohm front-end output, and a 16/0.5 um pair
* made them the slowest pole of a full-scale step at ss. The pair's offset,
* referred to the input through that 3.0 kohm, is the largest share of the
* comparator's part of the DNL spread under mismatch, so the pair is 5 um2;
* a 40/0.25 um pair raised the step bench's worst residual at slow by 40 %
* against this one (lepfold design failures, section 1.46).
.subckt fine_comparator_preamp INP INN OUTP OUTN PDB VBP VDDA VSSA

xtail tail VBP  VDDA VDDA sg13_lv_pmos w=28u l=1u ng=4 as=4.76p ad=4.76p ps=30.4u pd=30.4u ; 70 uA, seven VBP units
xpp   OUTN INP  tail tail sg13_lv_pmos w=20u l=0.25u ng=4 as=3.4p ad=3.4p ps=25.4u pd=25.4u ; WL 5 um2, 1.0 mV Vth sigma
xpn   OUTP INN  tail tail sg13_lv_pmos w=20u l=0.25u ng=4 as=3.4p ad=3.4p ps=25.4u pd=25.4u ; WL 5 um2, 1.0 mV Vth sigma
xldp  OUTP lowp VSSA rppd w=1u l=31.5u                                    ; 8.1 kohm, 8.5 kohm with the switch, 0.27 to 0.30 V common mode for the latch
xldn  OUTN lown VSSA rppd w=1u l=31.5u                                    ; 8.1 kohm, 8.5 kohm with the switch, 0.27 to 0.30 V common mode for the latch

* power-down
* The loads are switched at their low ends and pulled up there, so the
* latch inputs sit at VDDA and the latch input pair stacks on its own tail
* (a latch leaks 0.14 uA at ff, 110 C with its inputs grounded). Nothing is
* added on the outputs.
xlsp  lowp PDB  VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 330 ohm at tt, leaks 9 nA at ff
xlsn  lown PDB  VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 330 ohm at tt, leaks 9 nA at ff
xpup  lowp PDB  VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xpun  lown PDB  VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

.ends fine_comparator_preamp

* ---------------------------------------------------------------------------
* Input bias reference
* ---------------------------------------------------------------------------

* VB sits one replica Vgs above 10 uA times the rppd reference, so the input
* level tracks the sheet resistance of the load resistors.
.subckt fine_comparator_bias VB VBP VDDA VSSA

xsrc  VB    VBP  VDDA VDDA sg13_lv_pmos w=4u  l=1u    as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; 10 uA from VBP
xrep  VB    VB   ref  VSSA sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; replica of the common-gate device
xref  ref   VSSA VSSA rppd w=0.5u l=125u                                                       ; 65 kohm, sets the input level

.ends fine_comparator_bias

* ---------------------------------------------------------------------------
* Regulated input, one side
* ---------------------------------------------------------------------------

* DRIVE and GATE are the two ends of one net, kept apart so that a testbench
* can open the regulation loop there. fine_comparator ties them together.
*
* The shunt is a source follower onto the load, so DRIVE must follow the
* whole output swing plus the shunt's Vgs, and after a full-scale step the
* 10 uA source and the common-gate device move DRIVE across the shunt's gate
* capacitance. The shunt's gate area therefore sets how long the output lags
* the mirror current. At 120 uA the shunt must keep its drain above the
* load, while DRIVE stays under its VBP source, which needs 0.21 V at ss.
* The small shunt needs more Vgs, so the load is 3.0 kohm; even so DRIVE
* comes within 0.1 V of VDDA at 120 uA at ss and 0 C, where the source
* leaves saturation and the loop gain falls to about 18 dB. At 20 uA the
* common-gate device is in triode and the input follows DRIVE, down to
* 0.36 V at ff.
.subckt fine_comparator_input IIN OUT DRIVE GATE VB PD PDB VBP VDDA VSSA

xsrc  DRIVE VBP  VDDA VDDA sg13_lv_pmos w=4u  l=1u    as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; 10 uA from VBP
xcg   DRIVE VB   IIN  VSSA sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; common gate, senses the input, 16/0.5 um for the loop gain at 120 uA, 18 dB at ss and 0 C
xsh   IIN   GATE OUT  VSSA sg13_lv_nmos w=20u l=0.25u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; shunt device, carries the input; a quarter of the 40/0.5 um gate area, so DRIVE swings a smaller load
xload OUT   low  VSSA rppd w=2u l=20.5u                                                        ; 2.67 kohm, 3.0 kohm with the switch, keeps DRIVE 0.1 V under VDDA at 120 uA at ss
xcc   DRIVE IIN  cap_cmim w=4u l=4u                                                            ; 24 fF Miller compensation

* power-down
* The load switch opens the only path from the input to VSSA, so the
* mirror outputs of fi_core stop leaking into it (0.23 uA an input at ff,
* 110 C with the load grounded). DRIVE is tied to OUT rather than to VSSA,
* which keeps the common-gate device off as the input floats up.
xlsw  low   PDB  VSSA VSSA sg13_lv_nmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; 330 ohm at tt, leaks 9 nA at ff
xoff  DRIVE PD   OUT  VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the shunt off in power-down

.ends fine_comparator_input
