* ============================================================================
* fine_comparator.spice   regulated current input and preamplifier
* ============================================================================

.subckt fine_comparator IINP IINN OUTP OUTN PD PDB VBN VBP VDDA VSSA

* VBN and PDB are not used and are kept for a uniform comparator port list.

xbias vb VBP VDDA VSSA fine_comparator_bias
xinp  IINP fep gatep gatep vb PD VBP VDDA VSSA fine_comparator_input
xinn  IINN fen gaten gaten vb PD VBP VDDA VSSA fine_comparator_input
xpre  fep fen OUTP OUTN VBP VDDA VSSA fine_comparator_preamp

cvb   vb   VSSA 4f                                   $ wire estimate, 20 um
cfep  fep  VSSA 2f                                   $ wire estimate to preamp, 10 um
cfen  fen  VSSA 2f                                   $ wire estimate to preamp, 10 um
coutp OUTP VSSA 3f                                   $ wire estimate to latch, 15 um
coutn OUTN VSSA 3f                                   $ wire estimate to latch, 15 um

.ends fine_comparator

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------

* The StrongARM's own offset is about 4.9 mV sigma, mostly its input pair,
* and the front end gives only 33 mV per LSB, so the latch alone cost
* 0.15 LSB a transition. A gain of about 2.4 ahead of it cuts that share.
* Each pair device drives the opposite output, so OUTP still rises with IINP.
* The pair gates load the front-end output, and at 16/0.5 um they set the
* slowest pole of a step at ss. The small pair at 70 uA settles a full-scale
* step at the latch input about 1.5 LSB closer at the strobe there.
.subckt fine_comparator_preamp INP INN OUTP OUTN VBP VDDA VSSA

xtail tail VBP  VDDA VDDA sg13_lv_pmos w=28u l=1u ng=4 as=4.76p ad=4.76p ps=30.4u pd=30.4u $ 70 uA, seven VBP units
xpp   OUTN INP  tail tail sg13_lv_pmos w=10u l=0.25u ng=2 as=1.7p ad=1.7p ps=12.7u pd=12.7u $ WL 2.5 um2, 1.4 mV sigma
xpn   OUTP INN  tail tail sg13_lv_pmos w=10u l=0.25u ng=2 as=1.7p ad=1.7p ps=12.7u pd=12.7u $ WL 2.5 um2, 1.4 mV sigma
xldp  OUTP VSSA VSSA rppd w=1u l=24u                                      $ 6.4 kohm, 0.22 V common mode for the latch
xldn  OUTN VSSA VSSA rppd w=1u l=24u                                      $ 6.4 kohm, 0.22 V common mode for the latch

.ends fine_comparator_preamp

* ---------------------------------------------------------------------------
* Input bias reference
* ---------------------------------------------------------------------------

* VB sits one replica Vgs above 10 uA times the rppd reference, so the input
* nodes settle near 0.46 V and track the sheet resistance of the load resistors.
.subckt fine_comparator_bias VB VBP VDDA VSSA

xsrc  VB    VBP  VDDA VDDA sg13_lv_pmos w=4u  l=1u    as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA from VBP
xrep  VB    VB   ref  VSSA sg13_lv_nmos w=4u  l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica of the common-gate device
xref  ref   VSSA VSSA rppd w=0.5u l=104u                                                    $ 54 kohm, sets the input level

.ends fine_comparator_bias

* ---------------------------------------------------------------------------
* Regulated input, one side
* ---------------------------------------------------------------------------

* DRIVE and GATE are the two ends of one net, kept apart so that a testbench
* can open the regulation loop there. fine_comparator ties them together.
.subckt fine_comparator_input IIN OUT DRIVE GATE VB PD VBP VDDA VSSA

xsrc  DRIVE VBP  VDDA VDDA sg13_lv_pmos w=4u  l=1u    as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ 10 uA from VBP
xcg   DRIVE VB   IIN  VSSA sg13_lv_nmos w=4u  l=0.5u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ common gate, senses the input
xsh   IIN   GATE OUT  VSSA sg13_lv_nmos w=16u l=0.3u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ shunt device, carries the input
xoff  DRIVE PD   VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the shunt off in power-down
xload OUT   VSSA VSSA rppd w=2u l=31u                                                          $ 4 kohm transresistance
xcc   DRIVE IIN  cap_cmim w=5u l=5u                                                            $ 37 fF Miller compensation

.ends fine_comparator_input
