* ============================================================================
* sample_hold.spice   bootstrapped track-and-hold with follower
* ============================================================================

.subckt sample_hold VIN VOUT PHIT PHITB VBN VDDA VSSA

* ----------------------------------------------------------------------------
* Bootstrap
* ----------------------------------------------------------------------------

* capacitor charge in hold
XMCHG   CTOP  GATE  VDDA  CTOP  sg13_lv_pmos w=2u  l=0.13u as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   ; precharge to VDDA, off once GATE rises
* The bottom plate is grounded from PHIT through a local inverter, not from PHITB, so it waits
* for the switch gate to fall. Grounding it earlier shorts VIN through XMLIFT at the sampling edge.
XMBOT   CBOT  PLATE VSSA  VSSA  sg13_lv_nmos w=2u  l=0.13u as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   ; bottom plate to ground in hold
XMPLP   PLATE PHIT  VDDA  VDDA  sg13_lv_pmos w=1u  l=0.13u as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u   ; plate drive
XMPLN   PLATE PHIT  VSSA  VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; plate drive
XCBOOT  CTOP  CBOT  cap_cmim w=14u l=14u                                                          ; 0.3 pF, lifts the gate about 0.8 VDDA

* gate transfer in track
XMTOP   GATE  SWON  CTOP  CTOP  sg13_lv_pmos w=4u  l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; top plate onto the switch gate
XMLIFT  CBOT  GATE  VIN   VSSA  sg13_lv_nmos w=4u  l=0.13u as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   ; bottom plate onto the input

* transfer device control
* The hold-off path opens on PHIT, so the start device never fights it
* while the bottom plate is released. Switched by GATE alone, it lost that
* race at ss, 1.08 V, 0 C after a few cycles.
XMOFF   OFFM  GATE  CTOP  CTOP  sg13_lv_pmos w=2u  l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; holds XMTOP off in hold
XMOFFT  SWON  PHIT  OFFM  CTOP  sg13_lv_pmos w=2u  l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; opens at the start of track
XMKEEP  SWON  GATE  CBOT  VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; keeps XMTOP on through track
XMSTART SWON  PHIT  CBOT  VSSA  sg13_lv_nmos w=2u  l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; starts track from the grounded plate

* gate discharge
* The series device has its gate on VDDA, so neither pull-down sees the boosted gate across its oxide.
XMPROT  GATE  VDDA  GDIS  VSSA  sg13_lv_nmos w=6u  l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u   ; oxide protection
XMDIS   GDIS  PHITB VSSA  VSSA  sg13_lv_nmos w=6u  l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u   ; gate to ground in hold

* ----------------------------------------------------------------------------
* Sampling switch and hold capacitor
* ----------------------------------------------------------------------------

XMSW    VIN   GATE  HOLD  VSSA  sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=3p ps=13u pd=16u     ; Ron near 100 ohm at one VDDA of drive
XCHOLD  HOLD  VSSA  cap_cmim w=16u l=16u                                                          ; 0.4 pF, kT/C noise 100 uV
CHOLD   HOLD  VSSA  5f                                                                            ; wire estimate

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------

* No power-down switches: VBN is held at VSSA in power-down, which turns the
* sink off, and the follower then carries no current.
XMFOL   VDDA  HOLD  VOUT  VSSA  sg13_lv_nmos w=18u l=0.3u ng=4 as=3.2p ad=3.2p ps=24u pd=24u     ; body on substrate, lowest output 0.11 V at slow
XMSINK  VOUT  VBN   VSSA  VSSA  sg13_lv_nmos w=300u l=1u ng=75 as=90p ad=90p ps=330u pd=330u   ; 75 units of the VBN diode at half density, 25 mV nearer saturation at ss; the strings return 0.25 mA
COUT    VOUT  VSSA  10f                                                                           ; wire estimate

.ends sample_hold
