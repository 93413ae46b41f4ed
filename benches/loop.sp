* lepfold loop stability bench
* ============================================================================
* loop.sp   phase margin of every feedback loop
* ============================================================================
* Each loop is opened by a Tian probe (a series voltage source and a shunt
* current source at one node), which keeps the operating point.

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

vdda  vdda 0 dc {vdd}
vpd   pd   0 dc 0
vpdb  pdb  0 dc {vdd}
vclk  clk  0 dc 0

* ---------------------------------------------------------------------------
* Bias generator, IBIAS from a bench PMOS mirror
* ---------------------------------------------------------------------------

iref  ibd  0    dc 20u
xmr1  ibd  ibd  vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
xmr2  ibias ibd vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
cpin  ibias 0   0.3p
xbgen ibias pd  gvbp gvbpt gvbns gvcn gvcp gvbnh gbbp gpda gpdb vdda 0 bias_gen

* Line loads that the bench does not hold as devices: the comparator,
* ladder and coarse sources on VBP, the other 120 mirror cascodes and
* their wire on VCP.
cgvbp gvbp 0 6p
cgvcp gvcp 0 2.1p

* boost tail bias as in bias_gen, held on
xbnd  bbn  bbn  0    0    sg13_lv_nmos w=16u l=0.5u ng=8 as=5.4p ad=5.4p ps=36u pd=36u
xbnr  vdda bbn  0    rppd w=2u l=31u
xbpd  bbp  bbp  vdda vdda sg13_lv_pmos w=32u l=0.5u ng=8 as=11p ad=11p ps=70u pd=70u
xbpr  bbp  0    0    rppd w=2u l=31u

* ---------------------------------------------------------------------------
* Fine outputs at both ends of the mirror current
* ---------------------------------------------------------------------------
* Each set is one interpolating mirror of fi_core at 20 or 120 uA a side:
* the folder cascode into the input units, and 16 output units on the same
* gate. Side P of a fine comparator is opened between DRIVE and GATE, side
* N is closed, and the other eight units feed a whole fine_comparator. The
* mirror input loop is opened between the input node and the gate line.

.subckt fine_output_set IN GATE IINP IINN VCN VCP PD PDB VBN VBP VDDA VSSA current=70u

* folder node from a bench sink, 300 fF for the quad-cell and sink drains
iref   VDDA   ref  dc {current}
xref   ref    ref  VSSA VSSA sg13_lv_nmos w=40u l=1u ng=4 as=8p ad=8p ps=50u pd=50u
xsink  fold   ref  VSSA VSSA sg13_lv_nmos w=40u l=1u ng=4 as=8p ad=8p ps=50u pd=50u
cfold  fold   VSSA 300f
xfc    IN     VCN  fold VSSA sg13_lv_nmos w=20u l=0.18u ng=2 as=4p ad=4p ps=24u pd=24u

* mirror units as in fi_core, the gate line with its extracted wire
xin    IN     GATE VCP VDDA VSSA mirror_units units=4
xop    IINP   GATE VCP VDDA VSSA mirror_units units=4
xon    IINN   GATE VCP VDDA VSSA mirror_units units=4
xsp    sparep GATE VCP VDDA VSSA mirror_units units=4
xsn    sparen GATE VCP VDDA VSSA mirror_units units=4
cgate  GATE   VSSA 130f
cop    IINP   VSSA 60f
con    IINN   VSSA 60f
csp    sparep VSSA 60f
csn    sparen VSSA 60f
xspare sparep sparen spareop spareon PD PDB VBN VBP VDDA VSSA fine_comparator
cspp   spareop VSSA 3f
cspn   spareon VSSA 3f
.ends fine_output_set

* fi_unit of fi_core, which the extracted core does not hold as a subcircuit
.subckt mirror_units OUT G VCP VDDA VSSA units=1
xr    VDDA s    VSSA rppd w={0.5u*units} l=5.5u
xm    d    G    s    VDDA sg13_lv_pmos w={8u*units} l=0.13u ng={units} as={2.8p*units} ad={2.8p*units} ps={16.7u*units} pd={16.7u*units}
xc    OUT  VCP  d    VDDA sg13_lv_pmos w={8u*units} l=0.13u ng={units} as={2.8p*units} ad={2.8p*units} ps={16.7u*units} pd={16.7u*units}
.ends mirror_units

* Side P of each comparator is assembled from the cell's parts as in
* fine_comparator, with a Tian probe (a series voltage source and a shunt
* current source) between DRIVE and GATE.
.subckt opened_comparator IINP IINN DRIVE GATE CLK PD PDB VBP VDDA VSSA
xbias vb   VBP  VDDA VSSA fine_comparator_bias
xinp  IINP fep  DRIVE GATE vb PD PDB VBP VDDA VSSA fine_comparator_input
xinn  IINN fen  gaten gaten vb PD PDB VBP VDDA VSSA fine_comparator_input
xpre  fep  fen  outp outn PDB VBP VDDA VSSA fine_comparator_preamp
cvb   vb   VSSA 4f
cfep  fep  VSSA 2f
cfen  fen  VSSA 2f
coutp outp VSSA 3f
coutn outn VSSA 3f
xlatch outp outn CLK q qb VDDA VSSA latch
cq    q    VSSA 5f
cqb   qb   VSSA 5f
.ends opened_comparator

* 20 uA a side
xset20  in20  s_mirror20  iinp20  iinn20  gvcn gvcp pd pdb gvbnh gvbp vdda 0 fine_output_set current=20u
xcmp20  iinp20  iinn20  drive20  s_comparator20  clk pd pdb gvbp vdda 0 opened_comparator
vp_comparator20 s_comparator20 drive20 dc 0 ac 0
ip_comparator20 0 s_comparator20 dc 0 ac 0
vp_mirror20 s_mirror20 in20 dc 0 ac 0
ip_mirror20 0 s_mirror20 dc 0 ac 0

* 120 uA a side
xset120 in120 s_mirror120 iinp120 iinn120 gvcn gvcp pd pdb gvbnh gvbp vdda 0 fine_output_set current=120u
xcmp120 iinp120 iinn120 drive120 s_comparator120 clk pd pdb gvbp vdda 0 opened_comparator
vp_comparator120 s_comparator120 drive120 dc 0 ac 0
ip_comparator120 0 s_comparator120 dc 0 ac 0
vp_mirror120 s_mirror120 in120 dc 0 ac 0
ip_mirror120 0 s_mirror120 dc 0 ac 0

* ---------------------------------------------------------------------------
* IBIAS input, opened between the transmission gate and the diode gates
* ---------------------------------------------------------------------------
* The input of bias_gen with its own pin from the same bench mirror. The
* gate line carries the 64 um of NMOS that copy IBIAS, drains at their lines.

xmr3  pin  ibd  vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
cpin2 pin  0    0.3p
xid1  pin  s_ibias dsrc 0 sg13_lv_nmos w=2u l=1u as=0.7p ad=0.7p ps=4.7u pd=4.7u
xid2  pin  s_ibias dsrc 0 sg13_lv_nmos w=2u l=1u as=0.7p ad=0.7p ps=4.7u pd=4.7u
xign  pin  pdb  tgate 0    sg13_lv_nmos w=4u l=0.13u as=1.4p ad=1.4p ps=8.7u pd=8.7u
xigp  pin  pd   tgate vdda sg13_lv_pmos w=8u l=0.25u as=2.7p ad=2.7p ps=17u pd=17u
xipd  s_ibias pd 0  0    sg13_lv_nmos w=1u l=0.13u as=0.35p ad=0.35p ps=2.7u pd=2.7u
xiss  dsrc pdb  0    0    sg13_lv_nmos w=20u l=0.13u ng=2 as=7p ad=7p ps=44u pd=44u
xicp  ibdr s_ibias dsrc 0 sg13_lv_nmos w=4u l=1u m=16 as=1.4p ad=1.4p ps=8.7u pd=8.7u
vibd  ibdr 0    dc 0.7
vp_ibias s_ibias tgate dc 0 ac 0
ip_ibias 0 s_ibias dc 0 ac 0

* ---------------------------------------------------------------------------
* Ladder current-copy loop, opened at the amplifier input
* ---------------------------------------------------------------------------

* Replica followers and their sinks, one set for each ladder, so that no
* loop sees another's injection. The strings of fi_core load VBS.
xhd   hbn  hbn  0    0    sg13_lv_nmos w=4u l=1u ng=2 as=1.4p ad=1.4p ps=8.7u pd=8.7u
ihd   vdda hbn  dc 20u
vrfp  rfp  0    dc 1.1
vrfn  rfn  0    dc 0.7
vstr  strd 0    dc 0.7

* closed reference, normal tail
xfp0  vdda rfp  vrp0 0 sg13_lv_nmos w=5.7u l=0.3u as=1.03p ad=1.03p ps=7.6u pd=7.6u
xfn0  vdda rfn  vrn0 0 sg13_lv_nmos w=5.7u l=0.3u as=1.03p ad=1.03p ps=7.6u pd=7.6u
xsp0  vrp0 hbn  0    0 sg13_lv_nmos w=44u l=1u ng=22 as=13.2p ad=13.2p ps=70.4u pd=70.4u
xsn0  vrn0 hbn  0    0 sg13_lv_nmos w=44u l=1u ng=22 as=13.2p ad=13.2p ps=70.4u pd=70.4u
xlad0 vrp0 vrn0 t40 t80 t120 vbs0 gvbp vdda 0 vdda vdda 0 ref_ladder
xstr0 strd vbs0 vdda 0 ref_source units=16

* opened, normal tail
xfp1  vdda rfp  vrp1 0 sg13_lv_nmos w=5.7u l=0.3u as=1.03p ad=1.03p ps=7.6u pd=7.6u
xfn1  vdda rfn  vrn1 0 sg13_lv_nmos w=5.7u l=0.3u as=1.03p ad=1.03p ps=7.6u pd=7.6u
xsp1  vrp1 hbn  0    0 sg13_lv_nmos w=44u l=1u ng=22 as=13.2p ad=13.2p ps=70.4u pd=70.4u
xsn1  vrn1 hbn  0    0 sg13_lv_nmos w=44u l=1u ng=22 as=13.2p ad=13.2p ps=70.4u pd=70.4u
xlad1 vrp1 vrn1 t41 t81 t121 vbs1 x1 s_ladder gvbp vdda 0 vdda vdda 0 ref_ladder_core
xstr1 strd vbs1 vdda 0 ref_source units=16
vp_ladder s_ladder x1 dc 0 ac 0
ip_ladder 0  s_ladder dc 0 ac 0

* opened, boosted tail
xfp2  vdda rfp  vrp2 0 sg13_lv_nmos w=5.7u l=0.3u as=1.03p ad=1.03p ps=7.6u pd=7.6u
xfn2  vdda rfn  vrn2 0 sg13_lv_nmos w=5.7u l=0.3u as=1.03p ad=1.03p ps=7.6u pd=7.6u
xsp2  vrp2 hbn  0    0 sg13_lv_nmos w=44u l=1u ng=22 as=13.2p ad=13.2p ps=70.4u pd=70.4u
xsn2  vrn2 hbn  0    0 sg13_lv_nmos w=44u l=1u ng=22 as=13.2p ad=13.2p ps=70.4u pd=70.4u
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
xtd   lt   lt   vdda vdda sg13_lv_pmos w=256u l=0.5u ng=32 as=48p ad=48p ps=320u pd=320u
itd   lt   0    dc 160u
xtr   rt   rt   vdda vdda sg13_lv_pmos w=16u l=0.5u ng=2 as=3p ad=3p ps=20u pd=20u
itr   rt   0    dc 10u
xtl   tdr  lt   vdda vdda sg13_lv_pmos w=80u l=0.5u ng=8 m=40 as=16p ad=16p ps=100u pd=100u
xts   ndr  lt   vdda vdda sg13_lv_pmos w=300u l=0.5u ng=30 as=60p ad=60p ps=360u pd=360u
ctw   lt   0    200f
xtb   lt   s_vbpt   rt   bbp vdda 0 vdda 0 line_buffer_p units=16 ratio=10
vp_vbpt s_vbpt lt dc 0 ac 0
ip_vbpt 0  s_vbpt dc 0 ac 0

* VBP: fine and coarse comparator sources, ladder amplifier tail, 188 units
xpd   lp   lp   vdda vdda sg13_lv_pmos w=16u l=1u ng=4 as=5.4p ad=5.4p ps=34u pd=34u
ipd   lp   0    dc 40u
xpr   rp   rp   vdda vdda sg13_lv_pmos w=4u l=1u as=1.4p ad=1.4p ps=8.7u pd=8.7u
ipr   rp   0    dc 10u
xpl   tdr  lp   vdda vdda sg13_lv_pmos w=4u l=1u m=180 as=1.4p ad=1.4p ps=8.7u pd=8.7u
xpa   tdr  lp   vdda vdda sg13_lv_pmos w=32u l=1u ng=4 as=11p ad=11p ps=70u pd=70u
cpl   lp   0    300f
xpb   lp   s_vbp   rp   bbp vdda 0 vdda 0 line_buffer_p units=6 ratio=10
vp_vbp s_vbp lp dc 0 ac 0
ip_vbp 0  s_vbp dc 0 ac 0

* VCP: 160 mirror cascode units
xvr   vdda kv   0    rppd w=8u l=9.6u
xvd   lc   lc   kv   vdda sg13_lv_pmos w=16u l=0.5u ng=4 as=5.6p ad=5.6p ps=34.8u pd=34.8u
ivd   lc   0    dc 160u
xvrr  vdda kvr  0    rppd w=2u l=9.6u
xvrd  rc   rc   kvr  vdda sg13_lv_pmos w=4u l=0.5u as=1.4p ad=1.4p ps=8.7u pd=8.7u
ivr   rc   0    dc 40u
vcs   csrc 0    dc {vdd-0.15}
xvl   ndr  lc   csrc vdda sg13_lv_pmos w=8u l=0.13u m=160 as=2.8p ad=2.8p ps=16.7u pd=16.7u
cvw   lc   0    200f
xvb   lc   s_vcp   rc   bbp vdda 0 vdda 0 line_buffer_p units=4 ratio=10
vp_vcp s_vcp lc dc 0 ac 0
ip_vcp 0  s_vcp dc 0 ac 0

* VBNH: two followers of 88 sink units, two replicas of 22
xhd2  lh   lh   0    0    sg13_lv_nmos w=32u l=1u ng=16 as=11p ad=11p ps=68u pd=68u
ihd2  vdda lh   dc 160u
xhr   rh   rh   0    0    sg13_lv_nmos w=2u l=1u as=0.7p ad=0.7p ps=4.7u pd=4.7u
ihr   vdda rh   dc 10u
xhl   ndr  lh   0    0    sg13_lv_nmos w=176u l=1u ng=88 m=2 as=52.8p ad=52.8p ps=281.6u pd=281.6u
xhlr  ndr  lh   0    0    sg13_lv_nmos w=44u l=1u ng=22 m=2 as=13.2p ad=13.2p ps=70.4u pd=70.4u
chw   lh   0    200f
xhb   lh   s_vbnh   rh   bbn vdda 0 vdda 0 line_buffer_n units=8 ratio=10
vp_vbnh s_vbnh lh dc 0 ac 0
ip_vbnh 0  s_vbnh dc 0 ac 0

* VBNS: eight degenerated folder sinks
xsd   ls   ls   ks   0    sg13_lv_nmos w=50u l=0.5u ng=5 as=10p ad=10p ps=62u pd=62u
xsr   ks   0    0    rppd w=20u l=17.6u
isd   vdda ls   dc 200u
xsrd  rs   rs   ksr  0    sg13_lv_nmos w=10u l=0.5u as=2p ad=2p ps=12u pd=12u
xsrr  ksr  0    0    rppd w=4u l=17.6u
isr   vdda rs   dc 40u
xsl   ndr  ls   ksl  0    sg13_lv_nmos w=80u l=0.5u ng=8 m=8 as=16p ad=16p ps=100u pd=100u
xslr  ksl  0    0    rppd w=32u l=2.2u
csw   ls   0    200f
xsb   ls   s_vbns   rs   bbn vdda 0 vdda 0 line_buffer_n units=12 ratio=10
vp_vbns s_vbns ls dc 0 ac 0
ip_vbns 0  s_vbns dc 0 ac 0

* Every analysis solves its own operating point. Gmin stepping took about
* 10 s for each of them and source stepping under 2 s, so gmin stepping is
* skipped.
.option method=gear reltol=1e-4 gminsteps=0

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point check
* ---------------------------------------------------------------------------

* The input is bounded from above by the mirror cascode, which needs at
* least 0.15 V of Vsd, and from below by the shunt device, which needs 0.1 V
* between its drain and the load. At 20 uA the input sits lower than at
* 120 uA, because the common-gate device is then in triode and the input
* follows DRIVE.
op
foreach side 20 120
  let vin  = v(iinp{$side})
  let vout = v(xcmp{$side}.fep)
  let cascode_vsd = v(xset{$side}.xop.d) - vin
  let shunt_vds = vin - vout
  echo "comparator_input_v_{$side}ua = $&vin"
  echo "comparator_output_v_{$side}ua = $&vout"
  echo "mirror_cascode_vsd_v_{$side}ua = $&cascode_vsd"
  echo "shunt_vds_v_{$side}ua = $&shunt_vds"
  if (cascode_vsd < 0.15) | (shunt_vds < 0.1)
    echo "error: operating point out of range at $side uA, input $&vin V, cascode Vsd $&cascode_vsd V, shunt Vds $&shunt_vds V"
    quit 1
  end
end
let vbs_shift = abs(v(vbs1) - v(vbs0))*1e3
if vbs_shift > 2
  echo "error: the opened ladder loop moved VBS by $&vbs_shift mV"
  quit 1
end
echo "vbs_closed_v = $&v(vbs0)"

* ---------------------------------------------------------------------------
* Loop gain of each probe, double injection
* ---------------------------------------------------------------------------
* Each probe is driven on its own, in a voltage run and a current run. The
* loops share bias lines and mirror sets, and with every probe driven at
* once the mirror and VCP margins moved by up to 1 degree.

set loops = ( comparator20 comparator120 mirror20 mirror120 ibias ladder ladder_boost vbpt vbp vcp vbnh vbns )
set worst = 1000
foreach name $loops
  alter vp_$name acmag=1
  ac dec 20 100k 10g
  alter vp_$name acmag=0
  set voltage_run = $curplot
  alter ip_$name acmag=1
  ac dec 20 100k 10g
  alter ip_$name acmag=0

  let vv = {$voltage_run}.v(s_$name)
  let iv = {$voltage_run}.i(vp_$name)
  let vi = v(s_$name)
  let ii = i(vp_$name)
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
  if pm < $worst
    set worst = "$&pm"
  end
end
echo "phase_margin_deg = $worst"
.endc

.end
