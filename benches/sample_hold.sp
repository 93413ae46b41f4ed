lepfold sample_hold: switch boost and acquisition over full-scale steps
* ============================================================================
* sample_hold.sp   switch boost and acquisition over full-scale steps
* ============================================================================

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies, bias, clock
* ----------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vddd}
VPD    pd   0 0
IBIAS  vdda ibias 20u
XD1    ibias ibias 0 0 sg13_lv_nmos w=2u l=1u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XD2    ibias ibias 0 0 sg13_lv_nmos w=2u l=1u as=0.7p ad=0.7p ps=4.7u pd=4.7u
CIBIAS ibias 0 300f

VSCLK  sclk 0 pulse(0 {vddd} 2.5n 100p 100p 2.4n 5n)
RCLK   sclk clk 50
XCLK   clk pd phil phit phitb encclk vddd 0 clock_gen

* 21 latch clock inputs and the wires of the top level
CPHIL  phil  0 350f
CENC   encclk 0 50f
CPHIT  phit  0 60f
CPHITB phitb 0 60f

* ----------------------------------------------------------------------------
* Inputs, 50 ohm and 100 ps edges
* ----------------------------------------------------------------------------
* Every level changes 1.2 ns before the track pulse that must acquire it,
* after the longest track pulse (slow corner) has ended: ten full-scale
* steps, six rail to rail, eight full-scale again.
VSRCP  srcp 0 pwl(0.00n 0.9 16.30n 0.9 16.40n 0.7 21.30n 0.7 21.40n 1.1 26.30n 1.1 26.40n 0.7 31.30n 0.7 31.40n 1.1 36.30n 1.1 36.40n 0.7 41.30n 0.7 41.40n 1.1 46.30n 1.1 46.40n 0.7 51.30n 0.7 51.40n 1.1 56.30n 1.1 56.40n 0.7 61.30n 0.7 61.40n 1.1 66.30n 1.1 66.40n 0 71.30n 0 71.40n {vdd} 76.30n {vdd} 76.40n 0 81.30n 0 81.40n {vdd} 86.30n {vdd} 86.40n 0 91.30n 0 91.40n {vdd} 96.30n {vdd} 96.40n 1.1 101.30n 1.1 101.40n 0.7 106.30n 0.7 106.40n 1.1 111.30n 1.1 111.40n 0.7 116.30n 0.7 116.40n 1.1 121.30n 1.1 121.40n 0.7 126.30n 0.7 126.40n 1.1 131.30n 1.1 131.40n 0.7)
VSRCN  srcn 0 pwl(0.00n 0.9 16.30n 0.9 16.40n 1.1 21.30n 1.1 21.40n 0.7 26.30n 0.7 26.40n 1.1 31.30n 1.1 31.40n 0.7 36.30n 0.7 36.40n 1.1 41.30n 1.1 41.40n 0.7 46.30n 0.7 46.40n 1.1 51.30n 1.1 51.40n 0.7 56.30n 0.7 56.40n 1.1 61.30n 1.1 61.40n 0.7 66.30n 0.7 66.40n {vdd} 71.30n {vdd} 71.40n 0 76.30n 0 76.40n {vdd} 81.30n {vdd} 81.40n 0 86.30n 0 86.40n {vdd} 91.30n {vdd} 91.40n 0 96.30n 0 96.40n 0.7 101.30n 0.7 101.40n 1.1 106.30n 1.1 106.40n 0.7 111.30n 0.7 111.40n 1.1 116.30n 1.1 116.40n 0.7 121.30n 0.7 121.40n 1.1 126.30n 1.1 126.40n 0.7 131.30n 0.7 131.40n 1.1)
RSRCP  srcp vinp 50
RSRCN  srcn vinn 50
VSRCRP srcrp 0 1.1
VSRCRN srcrn 0 0.7
RSRCRP srcrp vrefp 50
RSRCRN srcrn vrefn 50

* ----------------------------------------------------------------------------
* Signal pair and reference replicas
* ----------------------------------------------------------------------------
XSHP   vinp  voutp  phit phitb 0 ibias vdda 0 sample_hold
XSHN   vinn  voutn  phit phitb 0 ibias vdda 0 sample_hold
XSHRP  vrefp voutrp phit phitb 0 ibias vdda 0 sample_hold scale=0.25
XSHRN  vrefn voutrn phit phitb 0 ibias vdda 0 sample_hold scale=0.25

* folder and comparator gates, level-shift string current (about 0.25 mA)
CLOADP  voutp  0 0.4p
RLOADP  vdda voutp  3.2k
CLOADN  voutn  0 0.4p
RLOADN  vdda voutn  3.2k
CLOADRP voutrp 0 0.1p
RLOADRP vdda voutrp 12.8k
CLOADRN voutrn 0 0.1p
RLOADRN vdda voutrn 12.8k

.ic v(xshp.hold)=0.9 v(xshn.hold)=0.9 v(xshrp.hold)=1.1 v(xshrn.hold)=0.7

.control
set num_threads=1
save v(vddd) v(vinp) v(vinn) v(vrefp) v(vrefn) v(phit) v(xshp.gate) v(xshn.gate) v(xshrp.gate) v(xshrn.gate)
+ v(xshp.hold) v(xshn.hold) v(xshrp.hold) v(xshrn.hold)
tran 5p 140n

* ----------------------------------------------------------------------------
* Gate boost at the end of every track pulse
* ----------------------------------------------------------------------------
let level = 0.9 * v(vddd)[0]
let boost_min = 10
let pulse = 1
while pulse <= 27
  meas tran track_end when v(phit)=$&level fall=$&pulse
  let sample = track_end - 20e-12
  meas tran gate_p find v(xshp.gate) at=$&sample
  meas tran in_p find v(vinp) at=$&sample
  meas tran gate_n find v(xshn.gate) at=$&sample
  meas tran in_n find v(vinn) at=$&sample
  meas tran gate_rp find v(xshrp.gate) at=$&sample
  meas tran in_rp find v(vrefp) at=$&sample
  meas tran gate_rn find v(xshrn.gate) at=$&sample
  meas tran in_rn find v(vrefn) at=$&sample
  let boost = min(min(gate_p - in_p, gate_n - in_n), min(gate_rp - in_rp, gate_rn - in_rn))
  echo "boost_v_$&pulse = $&boost"
  if boost < boost_min
    let boost_min = boost
  end
  let pulse = pulse + 1
end
echo "boost_min_v = $&boost_min"

* ----------------------------------------------------------------------------
* Acquisition after full-scale steps
* ----------------------------------------------------------------------------
* Each held level is compared with the replica that holds the same level
* without a step, so pedestal and droop cancel.
let error_max = 0
let pulse = 5
while pulse <= 27
  if pulse < 14 or pulse > 19
    let sample = 2.5e-9 + 5e-9 * pulse - 0.1e-9
    meas tran hold_p find v(xshp.hold) at=$&sample
    meas tran hold_n find v(xshn.hold) at=$&sample
    meas tran hold_rp find v(xshrp.hold) at=$&sample
    meas tran hold_rn find v(xshrn.hold) at=$&sample
    if hold_p > hold_n
      let error = 1e3 * max(abs(hold_p - hold_rp), abs(hold_n - hold_rn))
    else
      let error = 1e3 * max(abs(hold_p - hold_rn), abs(hold_n - hold_rp))
    end
    echo "step_error_mv_$&pulse = $&error"
    if error > error_max
      let error_max = error
    end
  end
  let pulse = pulse + 1
end
echo "step_error_max_mv = $&error_max"
.endc

.end
