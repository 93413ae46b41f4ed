* ============================================================================
* coarse_comparator.spice   resistively referenced quad preamplifier
* ============================================================================

.subckt coarse_comparator VSP VSN VTP VTN OUTP OUTN PD PDB VBN VBP VDDA VSSA

* PD, PDB and VBN are not used and are kept for a uniform comparator port
* list. VBP is pulled to VDDA in power-down, which turns the tails off.

* ---------------------------------------------------------------------------
* Tails
* ---------------------------------------------------------------------------

xtla  taila VBP  VDDA VDDA sg13_lv_pmos w=8u l=1u    ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 20 uA from VBP
xtlb  tailb VBP  VDDA VDDA sg13_lv_pmos w=8u l=1u    ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 20 uA from VBP

* ---------------------------------------------------------------------------
* Pairs
* ---------------------------------------------------------------------------

* Each pair sits in its own n-well tied to its tail, which keeps it out of
* body effect at the top of the 0.10 to 0.45 V input range.
xsp   OUTN  VSP  taila taila sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ signal against tap, WL for offset
xtp   OUTP  VTP  taila taila sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ signal against tap, WL for offset
xsn   OUTP  VSN  tailb tailb sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ signal against tap, WL for offset
xtn   OUTN  VTN  tailb tailb sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ signal against tap, WL for offset

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

xldp  OUTP  VSSA VSSA rppd w=1u l=61.5u                                  $ 16 kohm, 0.32 V common mode for the latch
xldn  OUTN  VSSA VSSA rppd w=1u l=61.5u                                  $ 16 kohm, 0.32 V common mode for the latch
coutp OUTP  VSSA 3f                                                      $ wire estimate to latch, 15 um
coutn OUTN  VSSA 3f                                                      $ wire estimate to latch, 15 um

.ends coarse_comparator
