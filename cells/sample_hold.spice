* ============================================================================
* sample_hold.spice   bootstrapped track-and-hold with follower
* ============================================================================

* The reference replicas are this circuit at scale=0.25, with every width,
* capacitor and current at a quarter, so densities, pedestal and time
* constants match the signal path. Comments give the sizes at scale=1.
.subckt sample_hold VIN VOUT PHIT PHITB PD VBN VDDA VSSA scale=1

* device widths, 0.15 um at the least
.param w05 = {max(0.15u, 0.5u*scale)}
.param w1  = {max(0.15u, 1u*scale)}
.param w2  = {2u*scale}
.param w4  = {4u*scale}
.param w6  = {6u*scale}
.param wsw = {10u*scale}
.param wfol = {22.8u*scale}
.param wsink = {176u*scale}

* ----------------------------------------------------------------------------
* Bootstrap
* ----------------------------------------------------------------------------

* capacitor charge in hold
XMCHG   ctop  gate  VDDA  ctop  sg13_lv_pmos w={w2}  l=0.13u as={0.3u*w2}  ad={0.3u*w2}  ps={2*w2+0.6u}  pd={2*w2+0.6u}   ; 2 um, precharge to VDDA, off once gate rises
* The bottom plate is grounded from PHIT through a local inverter, not from PHITB, so it waits
* for the switch gate to fall. Grounding it earlier shorts VIN through XMLIFT at the sampling edge.
XMBOT   cbot  plate VSSA  VSSA  sg13_lv_nmos w={w2}  l=0.13u as={0.3u*w2}  ad={0.3u*w2}  ps={2*w2+0.6u}  pd={2*w2+0.6u}   ; 2 um, bottom plate to ground in hold
XMPLP   plate PHIT  VDDA  VDDA  sg13_lv_pmos w={w1}  l=0.13u as={0.3u*w1}  ad={0.3u*w1}  ps={2*w1+0.6u}  pd={2*w1+0.6u}   ; 1 um, plate drive
XMPLN   plate PHIT  VSSA  VSSA  sg13_lv_nmos w={w05} l=0.13u as={0.3u*w05} ad={0.3u*w05} ps={2*w05+0.6u} pd={2*w05+0.6u}  ; 0.5 um, plate drive
XCBOOT  ctop  cbot  cap_cmim w={14u*sqrt(scale)} l={14u*sqrt(scale)}                                                    ; 0.3 pF, lifts the gate about 0.8 VDDA

* gate transfer in track
XMTOP   gate  swon  ctop  ctop  sg13_lv_pmos w={w4}  l=0.13u as={0.3u*w4}  ad={0.3u*w4}  ps={2*w4+0.6u}  pd={2*w4+0.6u}   ; 4 um, top plate onto the switch gate
XMLIFT  cbot  gate  VIN   VSSA  sg13_lv_nmos w={w4}  l=0.13u as={0.3u*w4}  ad={0.3u*w4}  ps={2*w4+0.6u}  pd={2*w4+0.6u}   ; 4 um, bottom plate onto the input

* transfer device control
* The hold-off path opens on PHIT, so the start device never fights it
* while the bottom plate is released. Switched by gate alone, it lost that
* race at ss, 1.08 V, 0 C after a few cycles.
XMOFF   offm  gate  ctop  ctop  sg13_lv_pmos w={w2}  l=0.13u as={0.3u*w2}  ad={0.3u*w2}  ps={2*w2+0.6u}  pd={2*w2+0.6u}   ; 2 um, holds XMTOP off in hold
XMOFFT  swon  PHIT  offm  ctop  sg13_lv_pmos w={w2}  l=0.13u as={0.3u*w2}  ad={0.3u*w2}  ps={2*w2+0.6u}  pd={2*w2+0.6u}   ; 2 um, opens at the start of track
XMKEEP  swon  gate  cbot  VSSA  sg13_lv_nmos w={w05} l=0.13u as={0.3u*w05} ad={0.3u*w05} ps={2*w05+0.6u} pd={2*w05+0.6u}  ; 0.5 um, keeps XMTOP on through track
XMSTART swon  PHIT  cbot  VSSA  sg13_lv_nmos w={w2}  l=0.13u as={0.3u*w2}  ad={0.3u*w2}  ps={2*w2+0.6u}  pd={2*w2+0.6u}   ; 2 um, starts track from the grounded plate

* gate discharge
* The series device has its gate on VDDA, so neither pull-down sees the boosted gate across its oxide.
XMPROT  gate  VDDA  gdis  VSSA  sg13_lv_nmos w={w6}  l=0.13u as={0.3u*w6}  ad={0.3u*w6}  ps={2*w6+0.6u}  pd={2*w6+0.6u}   ; 6 um, oxide protection
XMDIS   gdis  PHITB VSSA  VSSA  sg13_lv_nmos w={w6}  l=0.13u as={0.3u*w6}  ad={0.3u*w6}  ps={2*w6+0.6u}  pd={2*w6+0.6u}   ; 6 um, gate to ground in hold

* ----------------------------------------------------------------------------
* Sampling switch and hold capacitor
* ----------------------------------------------------------------------------

XMSW    VIN   gate  hold  VSSA  sg13_lv_nmos w={wsw} l=0.13u ng={max(1, 2*scale)} as={0.15u*wsw} ad={0.3u*wsw} ps={1.3*wsw} pd={1.6*wsw}  ; 10 um, Ron near 100 ohm at one VDDA of drive
XCHOLD  hold  VSSA  cap_cmim w={16u*sqrt(scale)} l={16u*sqrt(scale)}                                                    ; 0.4 pF, kT/C noise 100 uV
CHOLD   hold  VSSA  {5f*scale}                                                                                          ; wire estimate

* In a long power-down the open switch leaks hold towards the input, which
* turns the follower on against its off sink (2.6 uA each at ff, 110 C).
XMHPD   hold  PD    VSSA  VSSA  sg13_lv_nmos w={w05} l=0.13u as={0.3u*w05} ad={0.3u*w05} ps={2*w05+0.6u} pd={2*w05+0.6u}  ; holds hold at VSSA in power-down, 2 nA off

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------

* No power-down switch in the follower's path: VBN is held at VSSA in
* power-down, which turns the sink off, and hold is held at VSSA.
* The follower carries 0.63 mA at the density of the first 18 um at 0.5 mA,
* so its level shift is unchanged and its gm a quarter higher, which settles
* the output within the shortest track pulse.
XMFOL   VDDA  hold  VOUT  VSSA  sg13_lv_nmos w={wfol}  l=0.3u ng={max(1, 4*scale)} as={0.18u*wfol} ad={0.18u*wfol} ps={1.33*wfol} pd={1.33*wfol}   ; 22.8 um, body on substrate, lowest output 0.11 V at slow
XMSINK  VOUT  VBN   VSSA  VSSA  sg13_lv_nmos w={wsink} l=1u   ng={88*scale}       as={0.3u*wsink} ad={0.3u*wsink} ps={1.6*wsink} pd={1.6*wsink}  ; 88 units of the VBN diode, 0.88 mA, of which the folder strings return 0.25 mA
COUT    VOUT  VSSA  {10f*scale}                                                                                         ; wire estimate

.ends sample_hold
