* ============================================================================
* sample_hold.spice   bootstrapped track-and-hold with follower
* ============================================================================

* Every device is drawn as slices of one size, four (m=4) in the signal path
* and one in a reference replica (scale=0.25), so a replica is a quarter of
* the signal path finger for finger. A replica with each device at a quarter
* of the signal path's width held up to 2.7 mV below it, because narrow
* fingers have their own threshold and junctions. Comments give the sizes
* of the signal path.
*
* As the switch opens, the bootstrap and the switch channel push charge
* into the input, so a replica must also see four times the source
* resistance of the signal path. Its input passes 158 ohm of rppd, which
* with the 50 ohm of a reference makes four times the 50 ohm and 2 ohm that
* drive the signal path. The signal path's 2 ohm is a wide strap of the
* same resistor, because one netlist serves both and no element can be left
* out by a parameter.
.subckt sample_hold VIN VOUT PHIT PHITB PD VBN VDDA VSSA scale=1
.param slices  = {4*scale}
.param wseries = {scale < 1 ? 4u : 100u}
.param lseries = {scale < 1 ? 2.17u : 0.5u}

XRIN    VIN   sin   VSSA rppd w={wseries} l={lseries}

* ----------------------------------------------------------------------------
* Bootstrap
* ----------------------------------------------------------------------------

* capacitor charge in hold
XMCHG   ctop  gate  VDDA  ctop  sg13_lv_pmos w=0.5u  l=0.13u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u  m={slices} ; 2 um, precharge to VDDA, off once gate rises
* The bottom plate is grounded from PHIT through a local inverter, not from PHITB, so it waits
* for the switch gate to fall. Grounding it earlier shorts VIN through XMLIFT at the sampling edge.
XMBOT   cbot  plate VSSA  VSSA  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u  m={slices} ; 2 um, bottom plate to ground in hold
XMPLP   plate PHIT  VDDA  VDDA  sg13_lv_pmos w=0.25u l=0.13u as=0.075p ad=0.075p ps=1.1u  pd=1.1u  m={slices} ; 1 um, plate drive
XMPLN   plate PHIT  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  m={slices} ; 0.6 um, plate drive, least width
XCBOOT  ctop  cbot  cap_cmim w=7u l=7u m={slices}                                                             ; 0.3 pF, lifts the gate about 0.8 VDDA

* gate transfer in track
XMTOP   gate  swon  ctop  ctop  sg13_lv_pmos w=1u    l=0.13u as=0.3p   ad=0.3p   ps=2.6u  pd=2.6u  m={slices} ; 4 um, top plate onto the switch gate
XMLIFT  cbot  gate  sin   VSSA  sg13_lv_nmos w=1u    l=0.13u as=0.3p   ad=0.3p   ps=2.6u  pd=2.6u  m={slices} ; 4 um, bottom plate onto the input

* transfer device control
* The hold-off path opens on PHIT, so the start device never fights it
* while the bottom plate is released. Switched by gate alone, it lost that
* race at ss, 1.08 V, 0 C after a few cycles.
XMOFF   offm  gate  ctop  ctop  sg13_lv_pmos w=0.5u  l=0.13u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u  m={slices} ; 2 um, holds XMTOP off in hold
XMOFFT  swon  PHIT  offm  ctop  sg13_lv_pmos w=0.5u  l=0.13u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u  m={slices} ; 2 um, opens at the start of track
XMKEEP  swon  gate  cbot  VSSA  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  m={slices} ; 0.6 um, keeps XMTOP on through track, least width
XMSTART swon  PHIT  cbot  VSSA  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u  m={slices} ; 2 um, starts track from the grounded plate

* gate discharge
* The series device has its gate on VDDA, so neither pull-down sees the boosted gate across its oxide.
XMPROT  gate  VDDA  gdis  VSSA  sg13_lv_nmos w=1.5u  l=0.13u as=0.45p  ad=0.45p  ps=3.6u  pd=3.6u  m={slices} ; 6 um, oxide protection
XMDIS   gdis  PHITB VSSA  VSSA  sg13_lv_nmos w=1.5u  l=0.13u as=0.45p  ad=0.45p  ps=3.6u  pd=3.6u  m={slices} ; 6 um, gate to ground in hold

* ----------------------------------------------------------------------------
* Sampling switch and hold capacitor
* ----------------------------------------------------------------------------

XMSW    sin   gate  hold  VSSA  sg13_lv_nmos w=3.5u  l=0.13u as=0.525p ad=1.05p  ps=4.55u pd=5.6u  m={slices} ; 14 um, in slices as fast as 10 um in two fingers
XCHOLD  hold  VSSA  cap_cmim w=8u l=8u m={slices}                                                             ; 0.4 pF, kT/C noise 100 uV
CHOLD   hold  VSSA  {1.25f*slices}                                                                            ; wire estimate

* In a long power-down the open switch leaks hold towards the input, which
* turns the follower on against its off sink (2.6 uA each at ff, 110 C).
XMHPD   hold  PD    VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  m={slices} ; 0.6 um, holds hold at VSSA in power-down, least width

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------

* No power-down switch in the follower's path: VBN is held at VSSA in
* power-down, which turns the sink off, and hold is held at VSSA.
* The follower carries 0.63 mA at the density of the first 18 um at 0.5 mA,
* so its level shift is unchanged and its gm a quarter higher, which settles
* the output within the shortest track pulse.
XMFOL   VDDA  hold  VOUT  VSSA  sg13_lv_nmos w=5.7u  l=0.3u  as=1.03p  ad=1.03p  ps=7.58u pd=7.58u m={slices}       ; 22.8 um, body on substrate, lowest output 0.11 V at slow
XMSINK  VOUT  VBN   VSSA  VSSA  sg13_lv_nmos w=44u   l=1u    ng=22 as=13.2p ad=13.2p ps=70.4u pd=70.4u m={slices} ; 88 units of the VBN diode, 0.88 mA, of which the folder strings return 0.25 mA
COUT    VOUT  VSSA  {2.5f*slices}                                                                             ; wire estimate

.ends sample_hold
