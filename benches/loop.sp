* lepfold loop stability bench
* ============================================================================
* loop.sp   phase margin of the fine comparator input loop
* ============================================================================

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
xinp  iinp outp drivep gatep vb pd vbp vdda 0 fine_comparator_input
xfull iind iinn spare outn pd pdb vbn vbp vdda 0 fine_comparator
cvb   vb   0 4f
coutp outp 0 3f

xlatch outp outn clk q qb vdda 0 latch
cq    q  0 5f
cqb   qb 0 5f

* Tian probe, voltage source in series from DRIVE to GATE, current into GATE
vprobe gatep drivep dc 0 ac 0
iprobe 0 gatep dc 0 ac 0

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

* ---------------------------------------------------------------------------
* Double injection
* ---------------------------------------------------------------------------

alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 100k 100g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100k 100g

let vv = ac1.v(gatep)
let iv = ac1.i(vprobe)
let vi = ac2.v(gatep)
let ii = ac2.i(vprobe)
let loop  = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
let gain  = db(loop)
let phase = 180/pi*cph(loop)

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

* A failed meas keeps its old value, so every result starts from a sentinel.
let fu = -1
let pu = -1000
meas ac fu when gain=0 fall=1
meas ac pu find phase at=fu
let gdc = gain[0]
if (fu < 0) | (pu < -999)
  echo "error: loop gain never crossed 0 dB"
  quit 1
end
let pm  = 180 + pu
let fum = fu/1e6
echo "phase_margin_deg = $&pm"
echo "unity_gain_mhz = $&fum"
echo "dc_loop_gain_db = $&gdc"
.endc

.end
