* ============================================================================
* fine_comparator.spice   regulated current-input front end of a fine comparator
* ============================================================================

.subckt fine_comparator IINP IINN OUTP OUTN PD PDB VBN VBP VDDA VSSA

* VBN and PDB are not used and are kept for a uniform comparator port list.

xbias vb PD VBP VDDA VSSA fine_comparator_bias
xinp  IINP OUTP gatep gatep vb PD VBP VDDA VSSA fine_comparator_input
xinn  IINN OUTN gaten gaten vb PD VBP VDDA VSSA fine_comparator_input

cvb   vb   VSSA 4f                                   $ wire estimate, 20 um
coutp OUTP VSSA 3f                                   $ wire estimate to latch, 15 um
coutn OUTN VSSA 3f                                   $ wire estimate to latch, 15 um

.ends fine_comparator

* ---------------------------------------------------------------------------
* Input bias reference
* ---------------------------------------------------------------------------

* VB sits one replica Vgs above 10 uA times the rppd reference, so the input
* nodes settle near 0.46 V and track the sheet resistance of the load resistors.
.subckt fine_comparator_bias VB PD VBP VDDA VSSA

xsw   top   PD   VDDA VDDA sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ power-down switch
xsrc  VB    VBP  top  VDDA sg13_lv_pmos w=4u  l=1u    as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA from VBP
xrep  VB    VB   ref  VSSA sg13_lv_nmos w=4u  l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica of the common-gate device
xref  ref   VSSA VSSA rppd w=0.5u l=104u                                                    $ 54 kohm, sets the input level

.ends fine_comparator_bias

* ---------------------------------------------------------------------------
* Regulated input, one side
* ---------------------------------------------------------------------------

* DRIVE and GATE are the two ends of one net, kept apart so that a testbench
* can open the regulation loop there. fine_comparator ties them together.
.subckt fine_comparator_input IIN OUT DRIVE GATE VB PD VBP VDDA VSSA

xsw   top   PD   VDDA VDDA sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ power-down switch
xsrc  DRIVE VBP  top  VDDA sg13_lv_pmos w=4u  l=1u    as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ 10 uA from VBP
xcg   DRIVE VB   IIN  VSSA sg13_lv_nmos w=4u  l=0.5u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ common gate, senses the input
xsh   IIN   GATE OUT  VSSA sg13_lv_nmos w=16u l=0.3u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ shunt device, carries the input
xoff  DRIVE PD   VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the shunt off in power-down
xload OUT   VSSA VSSA rppd w=2u l=31u                                                          $ 4 kohm transresistance
xcc   DRIVE IIN  cap_cmim w=5u l=5u                                                            $ 37 fF Miller compensation

.ends fine_comparator_input
