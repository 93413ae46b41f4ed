* ============================================================================
* sample_hold.spice   bootstrapped track-and-hold with follower
* ============================================================================

.subckt sample_hold VIN VOUT PHIT PHITB PD VBN VDDA VSSA

* ----------------------------------------------------------------------------
* Bootstrap
* ----------------------------------------------------------------------------

* capacitor charge in hold
XMCHG   ctop  gate  VDDA  ctop  sg13_lv_pmos w=2u  l=0.13u as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   ; precharge to VDDA, off once gate rises
* The bottom plate is grounded from PHIT through a local inverter, not from PHITB, so it waits
* for the switch gate to fall. Grounding it earlier shorts VIN through XMLIFT at the sampling edge.
XMBOT   cbot  plate VSSA  VSSA  sg13_lv_nmos w=2u  l=0.13u as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   ; bottom plate to ground in hold
XMPLP   plate PHIT  VDDA  VDDA  sg13_lv_pmos w=1u  l=0.13u as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u   ; plate drive
XMPLN   plate PHIT  VSSA  VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; plate drive
XCBOOT  ctop  cbot  cap_cmim w=14u l=14u                                                          ; 0.3 pF, lifts the gate about 0.8 VDDA

* gate transfer in track
XMTOP   gate  swon  ctop  ctop  sg13_lv_pmos w=4u  l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; top plate onto the switch gate
XMLIFT  cbot  gate  VIN   VSSA  sg13_lv_nmos w=4u  l=0.13u as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   ; bottom plate onto the input

* transfer device control
* The hold-off path opens on PHIT, so the start device never fights it
* while the bottom plate is released. Switched by gate alone, it lost that
* race at ss, 1.08 V, 0 C after a few cycles.
XMOFF   offm  gate  ctop  ctop  sg13_lv_pmos w=2u  l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; holds XMTOP off in hold
XMOFFT  swon  PHIT  offm  ctop  sg13_lv_pmos w=2u  l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; opens at the start of track
XMKEEP  swon  gate  cbot  VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; keeps XMTOP on through track
XMSTART swon  PHIT  cbot  VSSA  sg13_lv_nmos w=2u  l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; starts track from the grounded plate

* gate discharge
* The series device has its gate on VDDA, so neither pull-down sees the boosted gate across its oxide.
XMPROT  gate  VDDA  gdis  VSSA  sg13_lv_nmos w=6u  l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u   ; oxide protection
XMDIS   gdis  PHITB VSSA  VSSA  sg13_lv_nmos w=6u  l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u   ; gate to ground in hold

* ----------------------------------------------------------------------------
* Sampling switch and hold capacitor
* ----------------------------------------------------------------------------

XMSW    VIN   gate  hold  VSSA  sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=3p ps=13u pd=16u     ; Ron near 100 ohm at one VDDA of drive
XCHOLD  hold  VSSA  cap_cmim w=16u l=16u                                                          ; 0.4 pF, kT/C noise 100 uV
CHOLD   hold  VSSA  5f                                                                            ; wire estimate

* In a long power-down the open switch leaks hold towards the input, which
* turns the follower on against its off sink (2.6 uA each at ff, 110 C).
XMHPD   hold  PD    VSSA  VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; holds hold at VSSA in power-down, 2 nA off

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------

* No power-down switch in the follower's path: VBN is held at VSSA in
* power-down, which turns the sink off, and hold is held at VSSA.
XMFOL   VDDA  hold  VOUT  VSSA  sg13_lv_nmos w=18u l=0.3u ng=4 as=3.2p ad=3.2p ps=24u pd=24u     ; body on substrate, lowest output 0.11 V at slow
XMSINK  VOUT  VBN   VSSA  VSSA  sg13_lv_nmos w=150u l=1u ng=75 as=45p ad=45p ps=240u pd=240u  ; 75 units of the VBN diode, 0.75 mA, of which the folder strings return 0.25 mA
COUT    VOUT  VSSA  10f                                                                           ; wire estimate

.ends sample_hold
