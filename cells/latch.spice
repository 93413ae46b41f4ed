* ============================================================================
* latch.spice   StrongARM comparator latch with NAND hold latch
* ============================================================================

.subckt latch INP INN CLK OUTP OUTN VDD VSS

* ---------------------------------------------------------------------------
* Clock inverter
* ---------------------------------------------------------------------------

xinvp clkb CLK VDD VDD sg13_lv_pmos w=4u    l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives tail and reset gates
xinvn clkb CLK VSS VSS sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives tail and reset gates

* ---------------------------------------------------------------------------
* StrongARM core
* ---------------------------------------------------------------------------

* PMOS inputs because the front ends deliver about 0.3 V common mode
xtail tail  clkb VDD  VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; evaluate switch
xinp  drp   INP  tail VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; input pair, 3.6 um2, most of the 4.85 mV offset sigma
xinn  drn   INN  tail VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; input pair, 3.6 um2, most of the 4.85 mV offset sigma

xcpp  regp  regn drp  VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration, 7.6 mV Vth sigma each, kept short for a 1 ns decision at ss
xcpn  regn  regp drn  VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration, 7.6 mV Vth sigma each, kept short for a 1 ns decision at ss
xcnp  regp  regn VSS  VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration, minimum length for a 1 ns decision at ss
xcnn  regn  regp VSS  VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration, minimum length for a 1 ns decision at ss

* reset to ground
xrsp  regp  clkb VSS  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset
xrsn  regn  clkb VSS  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset
xrdp  drp   clkb VSS  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset
xrdn  drn   clkb VSS  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset

* ---------------------------------------------------------------------------
* Buffers
* ---------------------------------------------------------------------------

* Buffer both regeneration nodes so that they see the same load in either
* state of the hold latch, because a state-dependent load gives a memory offset.
xbpp  setb  regn VDD  VDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; buffer, set side
xbpn  setb  regn VSS  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; buffer, set side
xbnp  rstb  regp VDD  VDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; buffer, reset side
xbnn  rstb  regp VSS  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; buffer, reset side

* ---------------------------------------------------------------------------
* NAND hold latch
* ---------------------------------------------------------------------------

* regn rises when INP is above INN, so setb falls and sets OUTP
xsp1  OUTP  setb VDD  VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND, OUTP side
xsp2  OUTP  OUTN VDD  VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND, OUTP side
xsn1  OUTP  setb sn1  VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND, OUTP side
xsn2  sn1   OUTN VSS  VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND, OUTP side

xrp1  OUTN  rstb VDD  VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND, OUTN side
xrp2  OUTN  OUTP VDD  VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND, OUTN side
xrn1  OUTN  rstb rn1  VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND, OUTN side
xrn2  rn1   OUTP VSS  VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND, OUTN side

.ends latch
