lepfold clock_dev: clock_gen pulse widths, delays and power-down current

* ============================================================================
* clock_dev.sp   clock_gen timing and power-down current
* ============================================================================

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

VDDD   VDDD 0 {vdd}

* 200 MHz clock through 50 ohm, running throughout
VCLK   CLKS 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
RCLK   CLKS CLK 50

* power-down from 40 ns
VPD    PDS  0 pwl(0 0 40n 0 40.1n {vdd})
RPD    PDS  PD 1k

* ----------------------------------------------------------------------------
* Device and loads
* ----------------------------------------------------------------------------

XDUT   CLK PD PHIL PHIT PHITB ENCCLK VDDD 0 clock_gen

* 21 StrongARM clock inputs and their wire
CPHIL  PHIL   0 415f
CENC   ENCCLK 0 50f

* four sample_hold switch drivers
CPHIT  PHIT   0 40f
CPHITB PHITB  0 70f

.control
set num_threads=1
save v(VDDD) v(CLK) v(PHIL) v(PHIT) v(PHITB) v(ENCCLK) i(VDDD)
tran 2p 60n

* timing over the fourth and fifth cycles
meas tran supply find v(VDDD) at=1n
let half = supply / 2
meas tran clk_rise    when v(CLK)=$&half    rise=4
meas tran phil_rise   when v(PHIL)=$&half   rise=4
meas tran phil_fall   when v(PHIL)=$&half   fall=4
meas tran phit_rise   when v(PHIT)=$&half   rise=4
meas tran phit_fall   when v(PHIT)=$&half   fall=4
meas tran phitb_fall  when v(PHITB)=$&half  fall=4
meas tran phitb_rise  when v(PHITB)=$&half  rise=4
meas tran phit_next   when v(PHIT)=$&half   rise=5
meas tran enc_rise    when v(ENCCLK)=$&half rise=4
let clk_to_phil_ps   = 1e12 * (phil_rise - clk_rise)
let phil_to_phit_ps  = 1e12 * (phit_rise - phil_rise)
let clk_to_enc_ps    = 1e12 * (enc_rise - clk_rise)
let track_ns         = 1e9 * (phit_fall - phit_rise)
let track_b_ns       = 1e9 * (phitb_rise - phitb_fall)
let hold_ns          = 1e9 * (phit_next - phit_fall)
let phil_duty        = (phil_fall - phil_rise) / 5e-9

* average supply current in operation and in power-down
meas tran idd_run avg i(VDDD) from=20n to=40n
meas tran idd_pd  avg i(VDDD) from=50n to=60n
meas tran phil_pd max v(PHIL)   from=45n to=60n
meas tran phit_pd max v(PHIT)   from=45n to=60n
meas tran enc_pd  max v(ENCCLK) from=45n to=60n
meas tran phitb_pd min v(PHITB) from=45n to=60n
let run_ma = -1e3 * idd_run
let pd_ua  = -1e6 * idd_pd

echo "clk_to_phil_ps = $&clk_to_phil_ps"
echo "phil_to_phit_ps = $&phil_to_phit_ps"
echo "clk_to_enc_ps = $&clk_to_enc_ps"
echo "track_ns = $&track_ns"
echo "track_b_ns = $&track_b_ns"
echo "hold_ns = $&hold_ns"
echo "phil_duty = $&phil_duty"
echo "run_ma = $&run_ma"
echo "pd_ua = $&pd_ua"
echo "pd_phil_max_v = $&phil_pd"
echo "pd_phit_max_v = $&phit_pd"
echo "pd_enc_max_v = $&enc_pd"
echo "pd_phitb_min_v = $&phitb_pd"
.endc

.end
