* ============================================================================
* coarse_comparator.spice   resistively referenced quad preamplifier
* ============================================================================

.subckt coarse_comparator VSP VSN VTP VTN OUTP OUTN PD PDB VBN VBP VDDA VSSA

* PD and VBN are not used and are kept for a uniform comparator port list.
* VBP is pulled to VDDA in power-down, which turns the tails off.

* ---------------------------------------------------------------------------
* Tails
* ---------------------------------------------------------------------------

xtla  taila VBP  VDDA VDDA sg13_lv_pmos w=8u l=1u    ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA from VBP
xtlb  tailb VBP  VDDA VDDA sg13_lv_pmos w=8u l=1u    ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA from VBP

* ---------------------------------------------------------------------------
* Pairs
* ---------------------------------------------------------------------------

* Each pair sits in its own n-well tied to its tail, which keeps it out of
* body effect at the top of the 0.10 to 0.45 V input range.
xsp   OUTN  VSP  taila taila sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; signal against tap, WL for offset
xtp   OUTP  VTP  taila taila sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; signal against tap, WL for offset
xsn   OUTP  VSN  tailb tailb sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; signal against tap, WL for offset
xtn   OUTN  VTN  tailb tailb sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; signal against tap, WL for offset

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

xldp  OUTP  lowp VSSA rppd w=1u l=60.2u                                  ; 15.5 kohm, 15.9 kohm with the switch, 0.32 V common mode for the latch
xldn  OUTN  lown VSSA rppd w=1u l=60.2u                                  ; 15.5 kohm, 15.9 kohm with the switch, 0.32 V common mode for the latch
coutp OUTP  VSSA 3f                                                      ; wire estimate to latch, 15 um
coutn OUTN  VSSA 3f                                                      ; wire estimate to latch, 15 um

* power-down
* The loads are switched and pulled up at their low ends, so the latch
* inputs sit at VDDA, as in the fine comparator.
xlsp  lowp  PDB  VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 330 ohm at tt, leaks 9 nA at ff
xlsn  lown  PDB  VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 330 ohm at tt, leaks 9 nA at ff
xpup  lowp  PDB  VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xpun  lown  PDB  VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

.ends coarse_comparator
