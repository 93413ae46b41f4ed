* lepfold loop stability bench
* ============================================================================
* loop.sp   phase margin of every feedback loop
* ============================================================================
* Each loop is opened by a Tian probe (a series voltage source and a shunt
* current source at one node), which keeps the operating point. The loops
* are independent circuits, so all probes are driven in the same two AC
* runs.

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

vdda  vdda 0 dc {vdd}
vpd   pd   0 dc 0
vpdb  pdb  0 dc {vdd}
vclk  clk  0 dc 0

ibn   vdda vbn dc 10u
xbn   vbn  vbn  0    0    sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibp   vbp  0   dc 10u
xbp   vbp  vbp  vdda vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------------------
* Mirror output stand-ins, 70 uA each, sized as a four-unit fi_core group
* ---------------------------------------------------------------------------

* cascode gate
xcdio cdio cdio vdda vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcres cdio casc 0 rppd w=0.5u l=52u
icas  casc 0 dc 10u

* main gate, from a cascoded replica so that the outputs copy 70 uA
xgdeg vdda gsrc 0 rppd w=2u l=5.5u
xgmain gmid mgate gsrc vdda sg13_lv_pmos w=16u l=0.25u ng=4 as=5.6p ad=5.6p ps=35u pd=35u
xgcas mgate casc  gmid vdda sg13_lv_pmos w=16u l=0.25u ng=4 as=5.6p ad=5.6p ps=35u pd=35u
imain mgate 0 dc 70u

xpdeg vdda psrc 0 rppd w=2u l=5.5u
xpmain pmid mgate psrc vdda sg13_lv_pmos w=16u l=0.25u ng=4 as=5.6p ad=5.6p ps=35u pd=35u
xpcas iinp  casc  pmid vdda sg13_lv_pmos w=16u l=0.25u ng=4 as=5.6p ad=5.6p ps=35u pd=35u
cpw   iinp 0 60f

xndeg vdda nsrc 0 rppd w=2u l=5.5u
xnmain nmid mgate nsrc vdda sg13_lv_pmos w=16u l=0.25u ng=4 as=5.6p ad=5.6p ps=35u pd=35u
xncas iinn  casc  nmid vdda sg13_lv_pmos w=16u l=0.25u ng=4 as=5.6p ad=5.6p ps=35u pd=35u
cnw   iinn 0 60f

xddeg vdda dsrc 0 rppd w=2u l=5.5u
xdmain dmid mgate dsrc vdda sg13_lv_pmos w=16u l=0.25u ng=4 as=5.6p ad=5.6p ps=35u pd=35u
xdcas iind  casc  dmid vdda sg13_lv_pmos w=16u l=0.25u ng=4 as=5.6p ad=5.6p ps=35u pd=35u
cdw   iind 0 60f

* ---------------------------------------------------------------------------
* Front end, assembled as in fine_comparator with the loop of side P opened
* ---------------------------------------------------------------------------

* Side N is a whole fine_comparator, whose own side P takes a third stand-in
* and drives only its wire. Side P of the loop is built from the cell's two
* parts, opened between DRIVE and GATE.
xbias vb vbp vdda 0 fine_comparator_bias
xinp  iinp outp drivep s_comparator vb pd vbp vdda 0 fine_comparator_input
xfull iind iinn spare outn pd pdb vbn vbp vdda 0 fine_comparator
cvb   vb   0 4f
coutp outp 0 3f

xlatch outp outn clk q qb vdda 0 latch
cq    q  0 5f
cqb   qb 0 5f

* Tian probe, voltage source in series from DRIVE to GATE, current into GATE
vp_comparator s_comparator drivep dc 0 ac 0
ip_comparator 0 s_comparator dc 0 ac 0

* ---------------------------------------------------------------------------
* Bias generator for VBP, IBIAS from a bench PMOS mirror
* ---------------------------------------------------------------------------

iref  ibd  0    dc 20u
xmr1  ibd  ibd  vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
xmr2  ibias ibd vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
xbgen ibias pd  gvbp gvbpt gvbns gvcn gvcp gvbnh gbbp gpda gpdb vdda 0 bias_gen
cgvbp gvbp 0 4p

* boost tail bias as in bias_gen, held on
xbnd  bbn  bbn  0    0    sg13_lv_nmos w=16u l=0.5u ng=8 as=5.4p ad=5.4p ps=36u pd=36u
xbnr  vdda bbn  0    rppd w=2u l=31u
xbpd  bbp  bbp  vdda vdda sg13_lv_pmos w=32u l=0.5u ng=8 as=11p ad=11p ps=70u pd=70u
xbpr  bbp  0    0    rppd w=2u l=31u

* ---------------------------------------------------------------------------
* Ladder current-copy loop, opened at the amplifier input
* ---------------------------------------------------------------------------

* Replica followers and their sinks, one set for each ladder, so that no
* loop sees another's injection. The strings of fi_core load VBS.
xhd   hbn  hbn  0    0    sg13_lv_nmos w=8u l=1u ng=2 as=2.7p ad=2.7p ps=17u pd=17u
ihd   vdda hbn  dc 20u
vrfp  rfp  0    dc 1.1
vrfn  rfn  0    dc 0.7
vstr  strd 0    dc 0.7

* closed reference, normal tail
xfp0  vdda rfp  vrp0 0 sg13_lv_nmos w=18u l=0.3u ng=4 as=3.2p ad=3.2p ps=24u pd=24u
xfn0  vdda rfn  vrn0 0 sg13_lv_nmos w=18u l=0.3u ng=4 as=3.2p ad=3.2p ps=24u pd=24u
xsp0  vrp0 hbn  0    0 sg13_lv_nmos w=300u l=1u ng=75 as=90p ad=90p ps=330u pd=330u
xsn0  vrn0 hbn  0    0 sg13_lv_nmos w=300u l=1u ng=75 as=90p ad=90p ps=330u pd=330u
xlad0 vrp0 vrn0 t40 t80 t120 vbs0 gvbp vdda 0 vdda vdda 0 ref_ladder
xstr0 strd vbs0 vdda 0 ref_source units=16

* opened, normal tail
xfp1  vdda rfp  vrp1 0 sg13_lv_nmos w=18u l=0.3u ng=4 as=3.2p ad=3.2p ps=24u pd=24u
xfn1  vdda rfn  vrn1 0 sg13_lv_nmos w=18u l=0.3u ng=4 as=3.2p ad=3.2p ps=24u pd=24u
xsp1  vrp1 hbn  0    0 sg13_lv_nmos w=300u l=1u ng=75 as=90p ad=90p ps=330u pd=330u
xsn1  vrn1 hbn  0    0 sg13_lv_nmos w=300u l=1u ng=75 as=90p ad=90p ps=330u pd=330u
xlad1 vrp1 vrn1 t41 t81 t121 vbs1 x1 s_ladder gvbp vdda 0 vdda vdda 0 ref_ladder_core
xstr1 strd vbs1 vdda 0 ref_source units=16
vp_ladder s_ladder x1 dc 0 ac 0
ip_ladder 0  s_ladder dc 0 ac 0

* opened, boosted tail
xfp2  vdda rfp  vrp2 0 sg13_lv_nmos w=18u l=0.3u ng=4 as=3.2p ad=3.2p ps=24u pd=24u
xfn2  vdda rfn  vrn2 0 sg13_lv_nmos w=18u l=0.3u ng=4 as=3.2p ad=3.2p ps=24u pd=24u
xsp2  vrp2 hbn  0    0 sg13_lv_nmos w=300u l=1u ng=75 as=90p ad=90p ps=330u pd=330u
xsn2  vrn2 hbn  0    0 sg13_lv_nmos w=300u l=1u ng=75 as=90p ad=90p ps=330u pd=330u
xlad2 vrp2 vrn2 t42 t82 t122 vbs2 x2 s_ladder_boost gvbp bbp 0 vdda vdda 0 ref_ladder_core
xstr2 strd vbs2 vdda 0 ref_source units=16
vp_ladder_boost s_ladder_boost x2 dc 0 ac 0
ip_ladder_boost 0  s_ladder_boost dc 0 ac 0

* ---------------------------------------------------------------------------
* Line buffers during BOOST, opened at the sense input
* ---------------------------------------------------------------------------
* Each line carries its main diode and the gate area of the devices it
* biases (m copies, drains at their usual levels), the replica diode sets
* REF, and the diode currents come from bench sources.

vtd   tdr  0    dc {vdd-0.25}
vnd   ndr  0    dc 0.3

* VBPT: 40 quad-cell tails, folder-sink feeds
xtd   lt   lt   vdda vdda sg13_lv_pmos w=64u l=0.5u ng=8 as=12p ad=12p ps=80u pd=80u
itd   lt   0    dc 40u
xtr   rt   rt   vdda vdda sg13_lv_pmos w=16u l=0.5u ng=2 as=3p ad=3p ps=20u pd=20u
itr   rt   0    dc 10u
xtl   tdr  lt   vdda vdda sg13_lv_pmos w=80u l=0.5u ng=8 m=40 as=16p ad=16p ps=100u pd=100u
xts   ndr  lt   vdda vdda sg13_lv_pmos w=112.5u l=0.5u ng=12 as=22p ad=22p ps=140u pd=140u
ctw   lt   0    200f
xtb   lt   s_vbpt   rt   bbp vdda 0 vdda 0 line_buffer_p units=16 ratio=10
vp_vbpt s_vbpt lt dc 0 ac 0
ip_vbpt 0  s_vbpt dc 0 ac 0

* VBP: fine and coarse comparator sources, ladder amplifier tail
xpd   lp   lp   vdda vdda sg13_lv_pmos w=8u l=1u ng=2 as=2.7p ad=2.7p ps=17u pd=17u
ipd   lp   0    dc 20u
xpr   rp   rp   vdda vdda sg13_lv_pmos w=4u l=1u as=1.4p ad=1.4p ps=8.7u pd=8.7u
ipr   rp   0    dc 10u
xpl   tdr  lp   vdda vdda sg13_lv_pmos w=4u l=1u m=58 as=1.4p ad=1.4p ps=8.7u pd=8.7u
xpa   tdr  lp   vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
cpl   lp   0    300f
xpb   lp   s_vbp   rp   bbp vdda 0 vdda 0 line_buffer_p units=6 ratio=10
vp_vbp s_vbp lp dc 0 ac 0
ip_vbp 0  s_vbp dc 0 ac 0

* VCP: 160 mirror cascode units
xvr   vdda kv   0    rppd w=2u l=9.6u
xvd   lc   lc   kv   vdda sg13_lv_pmos w=4u l=0.5u as=1.4p ad=1.4p ps=8.7u pd=8.7u
ivd   lc   0    dc 40u
xvrr  vdda kvr  0    rppd w=2u l=9.6u
xvrd  rc   rc   kvr  vdda sg13_lv_pmos w=4u l=0.5u as=1.4p ad=1.4p ps=8.7u pd=8.7u
ivr   rc   0    dc 40u
vcs   csrc 0    dc {vdd-0.15}
xvl   ndr  lc   csrc vdda sg13_lv_pmos w=4u l=0.25u m=160 as=1.4p ad=1.4p ps=8.7u pd=8.7u
cvw   lc   0    200f
xvb   lc   s_vcp   rc   bbp vdda 0 vdda 0 line_buffer_p units=4 ratio=10
vp_vcp s_vcp lc dc 0 ac 0
ip_vcp 0  s_vcp dc 0 ac 0

* VBNH: four followers of 75 sink units
xhd2  lh   lh   0    0    sg13_lv_nmos w=16u l=1u ng=4 as=5.4p ad=5.4p ps=34u pd=34u
ihd2  vdda lh   dc 40u
xhr   rh   rh   0    0    sg13_lv_nmos w=4u l=1u as=1.4p ad=1.4p ps=8.7u pd=8.7u
ihr   vdda rh   dc 10u
xhl   ndr  lh   0    0    sg13_lv_nmos w=300u l=1u ng=75 m=4 as=90p ad=90p ps=330u pd=330u
chw   lh   0    200f
xhb   lh   s_vbnh   rh   bbn vdda 0 vdda 0 line_buffer_n units=8 ratio=10
vp_vbnh s_vbnh lh dc 0 ac 0
ip_vbnh 0  s_vbnh dc 0 ac 0

* VBNS: eight degenerated folder sinks
xsd   ls   ls   ks   0    sg13_lv_nmos w=20u l=0.5u ng=2 as=4p ad=4p ps=25u pd=25u
xsr   ks   0    0    rppd w=8u l=17.6u
isd   vdda ls   dc 80u
xsrd  rs   rs   ksr  0    sg13_lv_nmos w=10u l=0.5u as=2p ad=2p ps=12u pd=12u
xsrr  ksr  0    0    rppd w=4u l=17.6u
isr   vdda rs   dc 40u
xsl   ndr  ls   ksl  0    sg13_lv_nmos w=80u l=0.5u ng=8 m=8 as=16p ad=16p ps=100u pd=100u
xslr  ksl  0    0    rppd w=32u l=2.2u
csw   ls   0    200f
xsb   ls   s_vbns   rs   bbn vdda 0 vdda 0 line_buffer_n units=6 ratio=10
vp_vbns s_vbns ls dc 0 ac 0
ip_vbns 0  s_vbns dc 0 ac 0

* VCN: eight folder cascodes
xcd   ln   ln   kn   0    sg13_lv_nmos w=6u l=0.25u as=2p ad=2p ps=13u pd=13u
xcr   kn   0    0    rppd w=2u l=55u
icd   vdda ln   dc 40u
xcrd  rn   rn   knr  0    sg13_lv_nmos w=6u l=0.25u as=2p ad=2p ps=13u pd=13u
xcrr  knr  0    0    rppd w=2u l=55u
icr   vdda rn   dc 40u
vfx   fxn  0    dc 0.28
xcl   tdr  ln   fxn  0    sg13_lv_nmos w=10u l=0.25u ng=2 m=8 as=2p ad=2p ps=12u pd=12u
cnw2  ln   0    200f
xcb   ln   s_vcn   rn   bbn vdda 0 vdda 0 line_buffer_n units=2 ratio=4
vp_vcn s_vcn ln dc 0 ac 0
ip_vcn 0  s_vcn dc 0 ac 0

.option method=gear reltol=1e-4

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point check
* ---------------------------------------------------------------------------

op
let vin  = v(iinp)
let vout = v(outp)
if (vin < 0.35) | (vin > 0.55) | (vout < 0.1)
  echo "error: operating point out of range, input $&vin V, output $&vout V"
  quit 1
end
let vbs_shift = abs(v(vbs1) - v(vbs0))*1e3
if vbs_shift > 2
  echo "error: the opened ladder loop moved VBS by $&vbs_shift mV"
  quit 1
end
echo "vbs_closed_v = $&v(vbs0)"

* ---------------------------------------------------------------------------
* Double injection into every probe at once
* ---------------------------------------------------------------------------

set loops = ( comparator ladder ladder_boost vbpt vbp vcp vbnh vbns vcn )
foreach name $loops
  alter vp_$name acmag=1
end
ac dec 40 100k 100g
foreach name $loops
  alter vp_$name acmag=0
  alter ip_$name acmag=1
end
ac dec 40 100k 100g

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

let worst = 1000
foreach name $loops
  let vv = ac1.v(s_$name)
  let iv = ac1.i(vp_$name)
  let vi = ac2.v(s_$name)
  let ii = ac2.i(vp_$name)
  let loop  = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
  let gain  = db(loop)
  let phase = 180/pi*cph(loop)
* A failed meas keeps its old value, so every result starts from a sentinel.
  let fu = -1
  let pu = -1000
  meas ac fu when gain=0 fall=1
  meas ac pu find phase at=fu
  if (fu < 0) | (pu < -999)
    echo "error: the $name loop gain never crosses 0 dB"
    quit 1
  end
  let pm  = 180 + pu
  let fum = fu/1e6
  let gdc = gain[0]
  echo "margin_deg_$name = $&pm"
  echo "unity_gain_mhz_$name = $&fum"
  echo "dc_loop_gain_db_$name = $&gdc"
  if pm < worst
    let worst = pm
  end
end
echo "phase_margin_deg = $&worst"
.endc

.end
