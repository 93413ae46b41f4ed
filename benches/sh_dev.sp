lepfold sh_dev: sample_hold full-scale steps, pedestal and settling

* ============================================================================
* sh_dev.sp   sample_hold steps, pedestal and settling
* ============================================================================

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

VDDA   VDDA 0 {vdd}
IBIAS  VDDA VBN 10u
XMBN   VBN  VBN 0 0 sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* power-down until 10 ns
VPD    PDS  0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RPD    PDS  PD 1k
VPDB   PDBS 0 pwl(0 0 10n 0 10.1n {vdd})
RPDB   PDBS PDB 1k

* ----------------------------------------------------------------------------
* Track pulse, 1.5 ns every 5 ns from 15.2 ns
* ----------------------------------------------------------------------------

VPHIT  PHITS  0 pulse(0 {vdd} 15.16n 80p 80p 1.42n 5n)
RPHIT  PHITS  PHIT 25
VPHITB PHITBS 0 pulse({vdd} 0 15.16n 80p 80p 1.42n 5n)
RPHITB PHITBS PHITB 25

* ----------------------------------------------------------------------------
* Inputs, 50 ohm and 100 ps edges
* ----------------------------------------------------------------------------

* Each step lands 0.1 ns before a track pulse, so that pulse alone must acquire it.
* The inputs sit inside the reference span while the converter wakes.
VSRCP  VSRCP 0 pwl(0 0.85 60n 0.85 60.1n 0.7 80.05n 0.7 80.15n 1.1 100.05n 1.1 100.15n 0.7 120.05n 0.7 120.15n 0.9)
RSRCP  VSRCP VINP 50
VSRCN  VSRCN 0 pwl(0 0.95 60n 0.95 60.1n 1.1 80.05n 1.1 80.15n 0.7 100.05n 0.7 100.15n 1.1 120.05n 1.1 120.15n 0.9)
RSRCN  VSRCN VINN 50
VREFP  VSRCRP 0 1.1
RREFP  VSRCRP VREFP 50
VREFN  VSRCRN 0 0.7
RREFN  VSRCRN VREFN 50

* ----------------------------------------------------------------------------
* Signal pair and reference replicas on one VBN line
* ----------------------------------------------------------------------------

XSHP   VINP  VOUTP  PHIT PHITB VBN VDDA 0 sample_hold
XSHN   VINN  VOUTN  PHIT PHITB VBN VDDA 0 sample_hold
XSHRP  VREFP VOUTRP PHIT PHITB VBN VDDA 0 sample_hold
XSHRN  VREFN VOUTRN PHIT PHITB VBN VDDA 0 sample_hold

* folder and comparator gates, and the level-shift strings from VDDA (150 uA)
CLOADP  VOUTP  0 0.4p
RLOADP VDDA VOUTP 5.6k
CLOADN  VOUTN  0 0.4p
RLOADN VDDA VOUTN 5.6k
CLOADRP VOUTRP 0 0.4p
RLOADRP VDDA VOUTRP 5.6k
CLOADRN VOUTRN 0 0.4p
RLOADRN VDDA VOUTRN 5.6k

.control
set num_threads=1
save v(VOUTP) v(VOUTN) v(VOUTRP) v(VOUTRN) v(xshp.hold) i(VDDA)
tran 5p 135n

* wake-up, held output against its value eight cycles later
meas tran p_settled find v(VOUTP) at=55.1n
meas tran n_settled find v(VOUTN) at=55.1n
meas tran rp_settled find v(VOUTRP) at=55.1n
meas tran rn_settled find v(VOUTRN) at=55.1n
let span_settled = rp_settled - rn_settled
let ratio_settled = (p_settled - n_settled) / span_settled
let wake_cycles = 0
let wake_cycles_side = 0
let cycle = 1
while cycle <= 7
  let sample_time = 15.1e-9 + 5e-9 * cycle
  meas tran p_cycle find v(VOUTP) at=$&sample_time
  meas tran n_cycle find v(VOUTN) at=$&sample_time
  meas tran rp_cycle find v(VOUTRP) at=$&sample_time
  meas tran rn_cycle find v(VOUTRN) at=$&sample_time
  let error_ratio = 1e3 * span_settled * ((p_cycle - n_cycle) / (rp_cycle - rn_cycle) - ratio_settled)
  let error_side = 1e3 * max(abs(p_cycle - p_settled), abs(n_cycle - n_settled))
  if abs(error_ratio) > 0.5
    let wake_cycles = cycle + 1
  end
  if error_side > 0.5
    let wake_cycles_side = cycle + 1
  end
  let cycle = cycle + 1
end

* levels at the end of hold
meas tran p_low_first  find v(VOUTP) at=105.1n
meas tran p_low        find v(VOUTP) at=115.1n
meas tran p_high_first find v(VOUTP) at=85.1n
meas tran p_high       find v(VOUTP) at=95.1n
meas tran p_mid        find v(VOUTP) at=130.1n
meas tran n_low_first  find v(VOUTN) at=85.1n
meas tran n_low        find v(VOUTN) at=95.1n
meas tran n_high_first find v(VOUTN) at=105.1n
meas tran n_high       find v(VOUTN) at=115.1n
meas tran rp_rise      find v(VOUTRP) at=85.1n
meas tran rn_rise      find v(VOUTRN) at=85.1n
meas tran rp_fall      find v(VOUTRP) at=105.1n
meas tran rn_fall      find v(VOUTRN) at=105.1n

* settling one track and hold after a full-scale step
* The error is taken against the replica that holds the same level without a step. Both share
* the VBN line, whose slow recovery from the step moves the four outputs alike.
let error_p_rise = p_high_first - rp_rise
let error_n_rise = n_low_first - rn_rise
let error_p_fall = p_low_first - rn_fall
let error_n_fall = n_high_first - rp_fall
let settle_error_mv = 1e3 * max(max(abs(error_p_rise), abs(error_n_rise)), max(abs(error_p_fall), abs(error_n_fall)))
let settle_diff_mv = 1e3 * max(abs(error_p_rise - error_n_rise), abs(error_p_fall - error_n_fall))
let drift_mv = 1e3 * max(abs(p_high_first - p_high), abs(p_low_first - p_low))
let gain = (p_high - p_low) / 0.4

* pedestal just after the switch opens, and droop over hold
meas tran hold_low_start  find v(xshp.hold) at=77n
meas tran hold_low_end    find v(xshp.hold) at=80n
meas tran hold_high_start find v(xshp.hold) at=97n
meas tran hold_high_end   find v(xshp.hold) at=100n
meas tran hold_mid_start  find v(xshp.hold) at=132n
let pedestal_low_mv  = 1e3 * (hold_low_start - 0.7)
let pedestal_mid_mv  = 1e3 * (hold_mid_start - 0.9)
let pedestal_high_mv = 1e3 * (hold_high_start - 1.1)
let pedestal_span_mv = pedestal_high_mv - pedestal_low_mv
let droop_mv = 1e3 * max(abs(hold_low_end - hold_low_start), abs(hold_high_end - hold_high_start))

meas tran idd_avg avg i(VDDA) from=125n to=135n
let supply_ma_each = -1e3 * idd_avg / 4

echo "wake_cycles = $&wake_cycles"
echo "wake_cycles_side = $&wake_cycles_side"
echo "out_low_v = $&p_low"
echo "out_mid_v = $&p_mid"
echo "out_high_v = $&p_high"
echo "gain = $&gain"
echo "settle_error_mv = $&settle_error_mv"
echo "drift_mv = $&drift_mv"
echo "settle_diff_mv = $&settle_diff_mv"
echo "pedestal_low_mv = $&pedestal_low_mv"
echo "pedestal_mid_mv = $&pedestal_mid_mv"
echo "pedestal_high_mv = $&pedestal_high_mv"
echo "pedestal_span_mv = $&pedestal_span_mv"
echo "droop_mv = $&droop_mv"
echo "supply_ma_each = $&supply_ma_each"
.endc

.end
