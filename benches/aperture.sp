Aperture widths at both settings, two generators side by side at 8 MHz
.include ../cells/aperture.spice
.include ../cells/sampler.spice

* supplies
* Each generator has a supply of its own, so its current can be read apart from the sampler's.
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
VDDSHORT VDDSHORT 0 {vdd}
VDDLONG VDDLONG 0 {vdd}
VHALF HALF 0 {vdd/2}

* clock and controls
VCLK CLKS 0 PULSE(0 {vddd} 50n 0.2n 0.2n 62.3n 125n)
RCLK CLKS CLK 100
VEN ENS 0 {vddd}
REN ENS EN 1k
VSHORT SHORTS 0 0
RSHORT SHORTS APSEL_SHORT 1k
VLONG LONGS 0 {vddd}
RLONG LONGS APSEL_LONG 1k

* short aperture
XSHORT CLK APSEL_SHORT EN AP_SHORT APB_SHORT VDDSHORT VSSA aperture
XSAMPLER_SHORT TANK_SHORT HOLD_SHORT AP_SHORT APB_SHORT VDDA VSSA sampler
RTANK_SHORT TANK_SHORT VSSA 50  ; tank inductor to ground
CAP_SHORT AP_SHORT VSSA 8f  ; wire between the blocks, estimated
CAPB_SHORT APB_SHORT VSSA 8f  ; wire between the blocks, estimated
CGATE_SHORT HOLD_SHORT VSSA 10f  ; follower gate

* long aperture
XLONG CLK APSEL_LONG EN AP_LONG APB_LONG VDDLONG VSSA aperture
XSAMPLER_LONG TANK_LONG HOLD_LONG AP_LONG APB_LONG VDDA VSSA sampler
RTANK_LONG TANK_LONG VSSA 50  ; tank inductor to ground
CAP_LONG AP_LONG VSSA 8f  ; wire between the blocks, estimated
CAPB_LONG APB_LONG VSSA 8f  ; wire between the blocks, estimated
CGATE_LONG HOLD_LONG VSSA 10f  ; follower gate

* Each width is the mean of the fifth to eighth periods, and the supply currents are averaged over
* the same four.
.control
set num_threads=1
save v(ap_short) v(apb_short) v(ap_long) v(apb_long) v(half) i(vddshort) i(vddlong)
tran 20p 1.2u 0 1n
let half = v(half)[0]

* widths and APB's margins
let sum_short = 0
let sum_long = 0
let lead_min = 1
let lag_min = 1
let k = 5
while k < 9
  let t_window = 40e-9 + k * 125e-9
  meas tran short_open when v(ap_short)=$&half rise=1 td=$&t_window
  meas tran short_close when v(ap_short)=$&half fall=1 td=$&t_window
  meas tran long_open when v(ap_long)=$&half rise=1 td=$&t_window
  meas tran long_close when v(ap_long)=$&half fall=1 td=$&t_window
  let sum_short = sum_short + short_close - short_open
  let sum_long = sum_long + long_close - long_open
  meas tran short_apb_fall when v(apb_short)=$&half fall=1 td=$&t_window
  meas tran short_apb_rise when v(apb_short)=$&half rise=1 td=$&t_window
  meas tran long_apb_fall when v(apb_long)=$&half fall=1 td=$&t_window
  meas tran long_apb_rise when v(apb_long)=$&half rise=1 td=$&t_window
  let lead = min(vecmin(short_open - short_apb_fall), vecmin(long_open - long_apb_fall))
  let lag = min(vecmin(short_apb_rise - short_close), vecmin(long_apb_rise - long_close))
  if lead < lead_min
    let lead_min = lead
  end
  if lag < lag_min
    let lag_min = lag
  end
  let k = k + 1
end

* supply currents
meas tran charge_short integ i(vddshort) from=665n to=1165n
meas tran charge_long integ i(vddlong) from=665n to=1165n

let aperture_short_ns = sum_short / 4 * 1e9
let aperture_long_ns = sum_long / 4 * 1e9
let aperture_ratio = sum_long / sum_short
let apb_lead_min_ps = lead_min * 1e12
let apb_lag_min_ps = lag_min * 1e12
let supply_short_ua = -charge_short / 500e-9 * 1e6
let supply_long_ua = -charge_long / 500e-9 * 1e6
echo "aperture_short_ns = $&aperture_short_ns"
echo "aperture_long_ns = $&aperture_long_ns"
echo "aperture_ratio = $&aperture_ratio"
echo "apb_lead_min_ps = $&apb_lead_min_ps"
echo "apb_lag_min_ps = $&apb_lag_min_ps"
echo "supply_short_ua = $&supply_short_ua"
echo "supply_long_ua = $&supply_long_ua"
.endc
.end
