* ============================================================================
* clock_gen.spice   strobe, track pulse and encoder clock from CLK
* ============================================================================

.subckt clock_gen_inv A Y VDD VSS wn=0.5u wp=1u ng=1 l=0.13u
* Fingers stay at 10 um or less, the widest that the kit's models cover.
XMP  Y A VDD VDD sg13_lv_pmos w={wp} l={l} ng={ng} as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XMN  Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng={ng} as={wn*0.29u} ad={wn*0.29u} ps={2*wn+0.58u} pd={2*wn+0.58u}
.ends clock_gen_inv

.subckt clock_gen CLK PD PHIL PHIT PHITB ENCCLK VDDD VSSD

* ----------------------------------------------------------------------------
* Power-down gate
* ----------------------------------------------------------------------------

XIPD    PD    run   VDDD VSSD clock_gen_inv wn=0.5u wp=1u

* CLK sits next to the output in the stack, so in power-down it only toggles its own gate
XMGP1   gclkb CLK   VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; gate pull-up
XMGP2   gclkb run   VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; gate pull-up
XMGN1   gclkb CLK   gmid VSSD sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; gate pull-down
XMGN2   gmid  run   VSSD VSSD sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; gate pull-down
XIGC    gclkb gclk  VDDD VSSD clock_gen_inv wn=1u wp=2u

* ----------------------------------------------------------------------------
* Latch strobe
* ----------------------------------------------------------------------------

XIL1    gclk  philb VDDD VSSD clock_gen_inv wn=3u  wp=6u
* The strobe driver is off in power-down and is the widest leaker there, so
* it has a 0.18 um channel. The whole clock generator leaks 0.34 uA at ff,
* 110 C.
XIL2    philb PHIL  VDDD VSSD clock_gen_inv wn=20u wp=40u ng=4 l=0.18u
CPHIL   PHIL  VSSD  20f                                                                         ; wire estimate

* ----------------------------------------------------------------------------
* Encoder clock
* ----------------------------------------------------------------------------

XIE1    gclk  encb   VDDD VSSD clock_gen_inv wn=1u wp=2u
XIE2    encb  ENCCLK VDDD VSSD clock_gen_inv wn=4u wp=8u l=0.18u
CENC    ENCCLK VSSD  10f                                                                        ; wire estimate

* ----------------------------------------------------------------------------
* Track pulse
* ----------------------------------------------------------------------------

* ramp arming
XIT1    gclk  armb  VDDD VSSD clock_gen_inv wn=0.5u wp=1u

* pulse length
* Only the rising edge of ramp passes the resistor, so the length is set by rppd and MIM
* values rather than by gate delays. The fall resets it at once. A pulse of
* 0.6 ns at ff left 5.6 mV of a full-scale step on the hold node, because
* the follower output was still settling into the level-shift strings.
XMRP    rtop  armb  VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u      ; ramp charge, small beside the resistor
XRRAMP  rtop  ramp  VSSD rppd w=0.5u l=10u                                                        ; ramp resistor, with XCRAMP sets the track pulse, 1.5 ns at ss and 0.77 ns at ff
XMRN    ramp  armb  VSSD VSSD sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u      ; ramp reset
XCRAMP  ramp  VSSD  cap_cmim w=10u l=10u                                                     ; ramp capacitor, 0.15 pF
XID1    ramp  endb  VDDD VSSD clock_gen_inv wn=0.5u wp=1u
XID2    endb  endd  VDDD VSSD clock_gen_inv wn=0.5u wp=1u
XID3    endd  stopb VDDD VSSD clock_gen_inv wn=1u   wp=2u

* track while gclk is high and stopb has not yet fallen
* The pulse starts from gclk with no delay behind the strobe, because at ss
* every ns of settling counts. PHIT rises about 0.1 ns after PHIL, and the
* new sample reaches a latch input only after the latches have decided.
XMTP1   trkb  gclk  VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u      ; pulse gate pull-up
XMTP2   trkb  stopb VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u      ; pulse gate pull-up
XMTN1   trkb  stopb tmid VSSD sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u      ; pulse gate pull-down
XMTN2   tmid  gclk  VSSD VSSD sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u      ; pulse gate pull-down

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------

XIB1    trkb  trk   VDDD VSSD clock_gen_inv wn=1u wp=2u
XIB2    trk   PHITB VDDD VSSD clock_gen_inv wn=4u wp=8u
XIB3    PHITB PHIT  VDDD VSSD clock_gen_inv wn=4u wp=8u l=0.18u
CPHITB  PHITB VSSD  20f                                                                         ; wire estimate
CPHIT   PHIT  VSSD  20f                                                                         ; wire estimate

.ends clock_gen
