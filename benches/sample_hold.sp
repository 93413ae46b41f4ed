lepfold sample_hold: held levels, replica match, acquisition and ladder taps
* ============================================================================
* sample_hold.sp   held levels, replica match, acquisition and ladder taps
* ============================================================================

* The off tails of bias_gen leave floating nodes that stall gmin stepping.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vddd}
VPD    pd   0 0

* IBIAS from a PMOS mirror on the bench's supply, as the chip's reference
IREF   ibref 0 20u
XIBR   ibref ibref vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u
XIBO   ibias ibref vdda vdda sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u

XBIAS  ibias pd vbp vbpt vbns vcn vcp vbnh bbp pda pdb vdda 0 bias_gen

* ----------------------------------------------------------------------------
* Clock, 50 ohm and 100 ps edges
* ----------------------------------------------------------------------------
* Three bursts of 6, 6 and 17 cycles. Each of the two gaps leaves 11 ns
* without a strobe, a reset or a track pulse, after which the taps are read
* as their settled values.
VCLKA  clka 0    pulse(0 {vddd} 2.5n 100p 100p 2.4n 5n 6)
VCLKB  clkb clka pulse(0 {vddd} 42.5n 100p 100p 2.4n 5n 6)
VCLKS  sclk clkb pulse(0 {vddd} 82.5n 100p 100p 2.4n 5n 17)
RCLK   sclk clk 50
XCLK   clk pd phil phit phitb encclk vddd 0 clock_gen

* clock inputs of the 16 fine latches and the wires of the top level
CPHIL  phil   0 290f
CENC   encclk 0 50f
CPHIT  phit   0 60f
CPHITB phitb  0 60f

* ----------------------------------------------------------------------------
* Inputs and references, 50 ohm and 100 ps edges
* ----------------------------------------------------------------------------
* The input holds each end of the range for the first and the second burst
* (VINP at 1.1 V, then at 0.7 V), then steps every cycle: six full-scale
* steps, four from rail to rail, six full-scale again. Every level changes
* 1.2 ns before the edge of the track pulse that acquires it.
VSRCP  srcp 0 pwl(0.00n 1.1 41.25n 1.1 41.35n 0.7 81.25n 0.7 81.35n 1.1 86.25n 1.1 86.35n 0.7 91.25n 0.7 91.35n 1.1 96.25n 1.1 96.35n 0.7 101.25n 0.7 101.35n 1.1 106.25n 1.1 106.35n 0.7 111.25n 0.7 111.35n 0 116.25n 0 116.35n {vdd} 121.25n {vdd} 121.35n 0 126.25n 0 126.35n {vdd} 131.25n {vdd} 131.35n 0.7 136.25n 0.7 136.35n 1.1 141.25n 1.1 141.35n 0.7 146.25n 0.7 146.35n 1.1 151.25n 1.1 151.35n 0.7 156.25n 0.7 156.35n 1.1 161.25n 1.1 161.35n 0.7)
VSRCN  srcn 0 pwl(0.00n 0.7 41.25n 0.7 41.35n 1.1 81.25n 1.1 81.35n 0.7 86.25n 0.7 86.35n 1.1 91.25n 1.1 91.35n 0.7 96.25n 0.7 96.35n 1.1 101.25n 1.1 101.35n 0.7 106.25n 0.7 106.35n 1.1 111.25n 1.1 111.35n {vdd} 116.25n {vdd} 116.35n 0 121.25n 0 121.35n {vdd} 126.25n {vdd} 126.35n 0 131.25n 0 131.35n 1.1 136.25n 1.1 136.35n 0.7 141.25n 0.7 141.35n 1.1 146.25n 1.1 146.35n 0.7 151.25n 0.7 151.35n 1.1 156.25n 1.1 156.35n 0.7 161.25n 0.7 161.35n 1.1)
RSRCP  srcp vinp 50
RSRCN  srcn vinn 50
VSRCRP srcrp 0 1.1
VSRCRN srcrn 0 0.7
RSRCRP srcrp vrefp 50
RSRCRN srcrn vrefn 50

* ----------------------------------------------------------------------------
* Signal pair and reference replicas, each on its own supply meter
* ----------------------------------------------------------------------------
VMSP   vdda vddsp 0
VMSN   vdda vddsn 0
VMRP   vdda vddrp 0
VMRN   vdda vddrn 0
XSHP   vinp  vsp phit phitb pda vbnh vddsp 0 sample_hold
XSHN   vinn  vsn phit phitb pda vbnh vddsn 0 sample_hold
XSHRP  vrefp vrp phit phitb pda vbnh vddrp 0 sample_hold scale=0.25
XSHRN  vrefn vrn phit phitb pda vbnh vddrn 0 sample_hold scale=0.25

* wires of the top level
CVSP   vsp 0 80f
CVSN   vsn 0 80f
CVRP   vrp 0 40f
CVRN   vrn 0 40f

* ----------------------------------------------------------------------------
* Ladder, coarse and range comparators, latches, as in the top
* ----------------------------------------------------------------------------
XLAD   vrp vrn t4 t8 t12 vbs vbp bbp pda pdb vdda 0 ref_ladder

XC0    vsp vsn t4  t12 ap16 an16 pda pdb vbnh vbp vdda 0 coarse_comparator
XC1    vsp vsn t8  t8  ap17 an17 pda pdb vbnh vbp vdda 0 coarse_comparator
XC2    vsp vsn t12 t4  ap18 an18 pda pdb vbnh vbp vdda 0 coarse_comparator
XRL    vsp vsn vrn vrp ap19 an19 pda pdb vbnh vbp vdda 0 coarse_comparator
XRH    vsp vsn vrp vrn ap20 an20 pda pdb vbnh vbp vdda 0 coarse_comparator

XL16   ap16 an16 phil c0  nc0 vdda 0 latch
XL17   ap17 an17 phil c1  nc1 vdda 0 latch
XL18   ap18 an18 phil c2  nc2 vdda 0 latch
XL19   ap19 an19 phil nrl rl  vdda 0 latch
XL20   ap20 an20 phil rh  nrh vdda 0 latch

* wires to the encoder and its flop inputs
CC0    c0  0 22f
CC1    c1  0 22f
CC2    c2  0 22f
CRL    rl  0 22f
CRH    rh  0 22f

* ----------------------------------------------------------------------------
* Stand-ins for fi_core
* ----------------------------------------------------------------------------
* Each follower output feeds a level-shift string of eight units with its
* source of eight ladder currents on VBS, built from the ladder's own units,
* and the pair gates of the folders.
XSTP1  vsp  sp4  0 ref_segment
XSTP2  sp4  sp8  0 ref_segment
XSRCP  sp8  vbs  vdda 0 ref_source units=8
XSTN1  vsn  sn4  0 ref_segment
XSTN2  sn4  sn8  0 ref_segment
XSRCN  sn8  vbs  vdda 0 ref_source units=8
CGATEP vsp  0 0.4p
CGATEN vsn  0 0.4p

* The three held quad cells hang on the ladder ends with their gates, six
* pairs with their own tails. Their drains go to VSSA in place of the folder
* nodes, so the kick of the folder nodes through the gate-drain overlap is
* left out.
XHT    hta  vbpt vdda vdda sg13_lv_pmos w=80u l=0.5u ng=8 as=16p ad=16p ps=100u pd=100u m=6
XHA    0    vrn  hta  hta  sg13_lv_pmos w=40u l=0.13u ng=4 as=8p ad=8p ps=50u pd=50u m=6
XHB    0    vrp  hta  hta  sg13_lv_pmos w=40u l=0.13u ng=4 as=8p ad=8p ps=50u pd=50u m=6

.ic v(xshp.hold)=1.1 v(xshn.hold)=0.7 v(xshrp.hold)=1.1 v(xshrn.hold)=0.7

.control
set num_threads=1
save v(vddd) v(phil) v(phit) v(vsp) v(vsn) v(vrp) v(vrn) v(t4) v(t8) v(t12)
+ v(xshp.hold) v(xshn.hold) v(xshrp.hold) v(xshrn.hold)
+ v(xshp.gate) v(xshn.gate) v(xshrp.gate) v(xshrn.gate)
+ v(xshp.sin) v(xshn.sin) v(xshrp.sin) v(xshrn.sin)
+ i(vmsp) i(vmsn) i(vmrp) i(vmrn)
tran 0.1n 163.1n 0 25p

* ----------------------------------------------------------------------------
* Edges of CLK
* ----------------------------------------------------------------------------
compose edges values 2.5n 7.5n 12.5n 17.5n 22.5n 27.5n
+ 42.5n 47.5n 52.5n 57.5n 62.5n 67.5n
+ 82.5n 87.5n 92.5n 97.5n 102.5n 107.5n 112.5n 117.5n 122.5n 127.5n
+ 132.5n 137.5n 142.5n 147.5n 152.5n 157.5n 162.5n
let cycles = length(edges)
let half = 0.5 * v(vddd)[0]
let high = 0.9 * v(vddd)[0]

* A failed meas keeps its old value, so each one starts from a sentinel.
let missing = -1000

* ----------------------------------------------------------------------------
* Gate boost at the end of every track pulse
* ----------------------------------------------------------------------------
* The last track pulse runs past the end of the run.
let boost_min = 10
let pulse = 1
while pulse < cycles
  let track_end = missing
  meas tran track_end when v(phit)=$&high fall=$&pulse
  if track_end < 0
    echo "error: track pulse $&pulse not found"
    quit 1
  end
  let sample = track_end - 20e-12
  let boost = 10
  foreach side xshp xshn xshrp xshrn
    let gate = missing
    let input = missing
    meas tran gate find v({$side}.gate) at=$&sample
    meas tran input find v({$side}.sin) at=$&sample
    if (gate < -999) | (input < -999)
      echo "error: no gate boost of $side at pulse $&pulse"
      quit 1
    end
    if gate - input < boost
      let boost = gate - input
    end
  end
  if boost < boost_min
    let boost_min = boost
  end
  let pulse = pulse + 1
end
echo "boost_min_v = $&boost_min"

* ----------------------------------------------------------------------------
* Held levels after each track pulse
* ----------------------------------------------------------------------------
* Each track pulse is read 1.3 ns before the next edge, just before the
* input moves towards the next level, so hold-mode feedthrough stays out.
let held_p = vector(cycles)
let held_n = vector(cycles)
let cycle = 0
while cycle < cycles - 1
  let read = edges[cycle + 1] - 1.3e-9
  let value_p = missing
  let value_n = missing
  meas tran value_p find v(xshp.hold) at=$&read
  meas tran value_n find v(xshn.hold) at=$&read
  if (value_p < -999) | (value_n < -999)
    echo "error: no held level at cycle $&cycle"
    quit 1
  end
  let held_p[cycle] = value_p
  let held_n[cycle] = value_n
  let cycle = cycle + 1
end

* ----------------------------------------------------------------------------
* Settled levels at the end of each gap
* ----------------------------------------------------------------------------
* The latches reset 11 ns before each read, and the follower outputs are
* still moving from that kick 1 ns after it, so the static figures and the
* settled taps are read here. Index 0 holds VINP at 1.1 V, index 1 at 0.7 V.
compose settled_read values 41.2n 81.2n
set nodes = ( xshp.hold xshn.hold xshrp.hold xshrn.hold vsp vsn vrp vrn vrp vrn t4 t8 t12 )
set currents = ( vmsp vmsn vmrp vmrn )
let static = vector(26)
let gap = 0
while gap < 2
  let read = settled_read[gap]
  let index = 0
  foreach node $nodes
    let value = missing
    meas tran value find v($node) at=$&read
    if value < -999
      echo "error: no settled value of $node"
      quit 1
    end
    let slot = 13 * gap + index
    let static[slot] = value
    let index = index + 1
  end
  let gap = gap + 1
end
let supply = vector(8)
let gap = 0
while gap < 2
  let read = settled_read[gap]
  let index = 0
  foreach meter $currents
    let value = missing
    meas tran value find i($meter) at=$&read
    if value < -999
      echo "error: no current in $meter"
      quit 1
    end
    let slot = 4 * gap + index
    let supply[slot] = value
    let index = index + 1
  end
  let gap = gap + 1
end

* ----------------------------------------------------------------------------
* Follower currents and replica match, both ends of the range
* ----------------------------------------------------------------------------
* The bootstrap draws nothing from VDDA by then, so each meter carries its
* follower alone.
let current = 1e6 * supply[0]
echo "follower_current_ua_signal_p_high = $&current"
let current = 1e6 * supply[4]
echo "follower_current_ua_signal_p_low = $&current"
let current = 1e6 * supply[5]
echo "follower_current_ua_signal_n_high = $&current"
let current = 1e6 * supply[1]
echo "follower_current_ua_signal_n_low = $&current"
let current = 1e6 * supply[2]
echo "follower_current_ua_replica_p = $&current"
let current = 1e6 * supply[3]
echo "follower_current_ua_replica_n = $&current"

* replica minus signal side at the same level, hold nodes then outputs
let offset_rp_sp = 1e3 * (static[2] - static[0])
let offset_rn_sn = 1e3 * (static[3] - static[1])
let offset_rp_sn = 1e3 * (static[15] - static[14])
let offset_rn_sp = 1e3 * (static[16] - static[13])
echo "replica_offset_mv_rp_sp = $&offset_rp_sp"
echo "replica_offset_mv_rn_sn = $&offset_rn_sn"
echo "replica_offset_mv_rp_sn = $&offset_rp_sn"
echo "replica_offset_mv_rn_sp = $&offset_rn_sp"
let offset_max = max(max(abs(offset_rp_sp), abs(offset_rn_sn)), max(abs(offset_rp_sn), abs(offset_rn_sp)))
echo "replica_offset_max_mv = $&offset_max"

let offset_rp_sp = 1e3 * (static[6] - static[4])
let offset_rn_sn = 1e3 * (static[7] - static[5])
let offset_rp_sn = 1e3 * (static[19] - static[18])
let offset_rn_sp = 1e3 * (static[20] - static[17])
echo "output_offset_mv_rp_sp = $&offset_rp_sp"
echo "output_offset_mv_rn_sn = $&offset_rn_sn"
echo "output_offset_mv_rp_sn = $&offset_rp_sn"
echo "output_offset_mv_rn_sp = $&offset_rn_sp"
let offset_max = max(max(abs(offset_rp_sp), abs(offset_rn_sn)), max(abs(offset_rp_sn), abs(offset_rn_sp)))
echo "output_offset_max_mv = $&offset_max"

* ----------------------------------------------------------------------------
* Acquisition after full-scale steps
* ----------------------------------------------------------------------------
* Each held level after a step is compared with the same side's held level
* at the same input late in the first or second burst (cycles 4 and 10), so
* the pedestal cancels. Cycles 18 to 21 hold the rails and are not judged,
* and cycle 22, which comes from a rail, is printed on its own.
let step_p_rise = 0
let step_p_fall = 0
let step_n_rise = 0
let step_n_fall = 0
let cycle = 12
while cycle < cycles - 1
  if (cycle < 18) | (cycle > 22)
    if held_p[cycle] > held_n[cycle]
      let error_p = 1e3 * (held_p[cycle] - held_p[4])
      let error_n = 1e3 * (held_n[cycle] - held_n[4])
      if abs(error_p) > abs(step_p_rise)
        let step_p_rise = error_p
      end
      if abs(error_n) > abs(step_n_fall)
        let step_n_fall = error_n
      end
    else
      let error_p = 1e3 * (held_p[cycle] - held_p[10])
      let error_n = 1e3 * (held_n[cycle] - held_n[10])
      if abs(error_p) > abs(step_p_fall)
        let step_p_fall = error_p
      end
      if abs(error_n) > abs(step_n_rise)
        let step_n_rise = error_n
      end
    end
  end
  let cycle = cycle + 1
end
echo "step_error_mv_p_rise = $&step_p_rise"
echo "step_error_mv_p_fall = $&step_p_fall"
echo "step_error_mv_n_rise = $&step_n_rise"
echo "step_error_mv_n_fall = $&step_n_fall"
let step_max = max(max(abs(step_p_rise), abs(step_p_fall)), max(abs(step_n_rise), abs(step_n_fall)))
echo "step_error_max_mv = $&step_max"

* VINP falls from VDDA to 0.7 V at cycle 22
let error_p = 1e3 * (held_p[22] - held_p[10])
let error_n = 1e3 * (held_n[22] - held_n[10])
echo "step_error_mv_p_from_rail = $&error_p"
echo "step_error_mv_n_from_rail = $&error_n"

* ----------------------------------------------------------------------------
* Ladder taps at the strobe
* ----------------------------------------------------------------------------
* The replicas hold the same references throughout, so a tap's settled
* value is the same at every strobe. Strobes up to the twelfth are judged
* against the first gap and later ones against the second. The first two
* come before the replicas have held a sample, and strobes 20 to 23 decide
* the rails, whose worst is printed on its own.
let worst = vector(5) * 0
let worst_rails = 0
let strobe = 3
while strobe <= cycles
  let strobe_time = missing
  meas tran strobe_time when v(phil)=$&half rise=$&strobe
  if strobe_time < 0
    echo "error: strobe $&strobe not found"
    quit 1
  end
  let base = 8
  if strobe > 12
    let base = 21
  end
  let index = 0
  foreach tap vrp vrn t4 t8 t12
    let value = missing
    meas tran value find v($tap) at=$&strobe_time
    if value < -999
      echo "error: no value of $tap at strobe $&strobe"
      quit 1
    end
    let error = 1e3 * (value - static[base + index])
    if (strobe >= 20) & (strobe <= 23)
      if abs(error) > abs(worst_rails)
        let worst_rails = error
      end
    else
      if abs(error) > abs(worst[index])
        let worst[index] = error
      end
    end
    let index = index + 1
  end
  let strobe = strobe + 1
end
let tap_max = vecmax(abs(worst))
let index = 0
foreach tap vrp vrn t4 t8 t12
  let error = worst[index]
  echo "tap_error_mv_$tap = $&error"
  let index = index + 1
end
echo "tap_error_max_mv = $&tap_max"
echo "tap_error_mv_at_rails = $&worst_rails"
.endc

.end
