* lepfold comparator development bench
* ============================================================================
* comparator_dev.sp   comparator offset and decision delay
* ============================================================================

* ---------------------------------------------------------------------------
* Supplies, bias and clock
* ---------------------------------------------------------------------------

.param tstart=5n tramp=400n ispan=16u vspan=60m vthr=0.166 vcm=0.27

vdda  vdda 0 dc {vdd}
vpd   pd   0 dc 0
vpdb  pdb  0 dc {vdd}

ibn   vdda vbn dc 10u
xbn   vbn  vbn  0    0    sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibp   vbp  0   dc 10u
xbp   vbp  vbp  vdda vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* strobe rises at 5 ns and every 5 ns after
vclk  clks 0 pulse(0 {vdd} 4.975n 50p 50p 2.45n 5n)
rclk  clks clk 100

* ---------------------------------------------------------------------------
* Fine comparator, mirror stand-ins with a slow differential ramp
* ---------------------------------------------------------------------------

* The mirror outputs are ideal current sources, each 70 uA with the ramp
* split between the sides, so the deck measures the comparator alone.
ipside vdda mirp pwl(0 {70u-ispan/4} {tstart} {70u-ispan/4} {tstart+tramp} {70u+ispan/4})
vmeasp mirp iinp dc 0
cpw   iinp 0 60f

inside vdda mirn pwl(0 {70u+ispan/4} {tstart} {70u+ispan/4} {tstart+tramp} {70u-ispan/4})
vmeasn mirn iinn dc 0
cnw   iinn 0 60f

xfine  iinp iinn finep finen pd pdb vbn vbp vdda 0 fine_comparator
xlfine finep finen clk fineq fineqb vdda 0 latch
cfq    fineq  0 5f
cfqb   fineqb 0 5f

* ---------------------------------------------------------------------------
* Coarse comparator at the +0.166 V threshold
* ---------------------------------------------------------------------------

vsp   vsps 0 pwl(0 {vcm+vthr/2-vspan/4} {tstart} {vcm+vthr/2-vspan/4} {tstart+tramp} {vcm+vthr/2+vspan/4})
vsn   vsns 0 pwl(0 {vcm-vthr/2+vspan/4} {tstart} {vcm-vthr/2+vspan/4} {tstart+tramp} {vcm-vthr/2-vspan/4})
rsp   vsps vsp 200
rsn   vsns vsn 200
vtp   vtps 0 dc {vcm+vthr/2}
vtn   vtns 0 dc {vcm-vthr/2}
rtp   vtps vtp 3k
rtn   vtns vtn 3k

xcoarse  vsp vsn vtp vtn coarsep coarsen pd pdb vbn vbp vdda 0 coarse_comparator
xlcoarse coarsep coarsen clk coarseq coarseqb vdda 0 latch
ccq    coarseq  0 5f
ccqb   coarseqb 0 5f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(clk) v(fineq) v(coarseq) i(vmeasp) i(vmeasn) v(vsp) v(vsn) v(vtp) v(vtn) v(vdda)
tran 10p 410n

* ---------------------------------------------------------------------------
* Flip cycle of each comparator
* ---------------------------------------------------------------------------

* A failed meas keeps its old value, so every result starts from a sentinel.
let half  = v(vdda)[0]/2
let tfine = -1
let tcrs  = -1
meas tran tfine when v(fineq)=half rise=1 from=6n
meas tran tcrs  when v(coarseq)=half rise=1 from=6n
if (tfine < 0) | (tcrs < 0)
  echo "error: a comparator never flipped during the ramp"
  quit 1
end

* the deciding strobe edge is the last one before each flip
let efine = 5n*floor(tfine/5n)
let ecrs  = 5n*floor(tcrs/5n)
let idiff = i(vmeasp) - i(vmeasn)
let vdiff = v(vsp) - v(vsn) - v(vtp) + v(vtn)
let ofine = -1
let ocrs  = -1
let dfine = -1
let dcrs  = -1
meas tran ofine find idiff at=efine
meas tran ocrs  find vdiff at=ecrs
meas tran dfine when v(clk)=half rise=1 from=efine-0.5n
meas tran dcrs  when v(clk)=half rise=1 from=ecrs-0.5n
if (ofine = -1) | (ocrs = -1) | (dfine < 0) | (dcrs < 0)
  echo "error: offset or delay measure failed"
  quit 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

let fine_offset_ua    = ofine*1e6
let fine_delay_ns     = (tfine - dfine)*1e9
let coarse_offset_mv  = ocrs*1e3
let coarse_delay_ns   = (tcrs - dcrs)*1e9
echo "fine_offset_ua = $&fine_offset_ua"
echo "fine_delay_ns = $&fine_delay_ns"
echo "coarse_offset_mv = $&coarse_offset_mv"
echo "coarse_delay_ns = $&coarse_delay_ns"
.endc

.end
