Sampler held error, 100 mV tone at 1.92 MHz, aperture generator at 8 MHz
.include ../cells/aperture.spice
.param fif=1.92e6
.param apsel=1

* supplies
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
VHALF HALF 0 {vdd/2}

* tone through 50 ohm
VIN SRC 0 SIN(0 0.1 {fif})
RIN SRC TANK 50

* clock and controls
VCLK CLKS 0 PULSE(0 {vddd} 50n 0.2n 0.2n 62.3n 125n)
RCLK CLKS CLK 100
VEN ENS 0 {vddd}
REN ENS EN 1k
VSEL SELS 0 {apsel*vddd}
RSEL SELS APSEL 1k

* aperture generator and device under test
XAPERTURE CLK APSEL EN AP APB VDDA VSSA aperture
XDUT TANK HOLD AP APB VDDA VSSA sampler

* loads
CAP AP VSSA 8f  ; wire between the blocks, estimated
CAPB APB VSSA 8f  ; wire between the blocks, estimated
CGATE HOLD VSSA 10f  ; follower gate

* The sampling instant is AP's fall through half supply, measured per period, and APB's lag is
* printed beside it because the pedestal cancellation rests on it.
.control
set num_threads=1
save v(src) v(hold) v(ap) v(apb) v(half)
tran 5p 2.2u 0 20p
let half = v(half)[0]
let worst = 0
let lag_max = 0
let lag_min = 1
let width_max = 0
let width_min = 1
let k = 1
while k < 17
  let t_window = 50e-9 + k * 125e-9
  meas tran t_open when v(ap)=$&half rise=1 td=$&t_window
  meas tran t_sample when v(ap)=$&half fall=1 td=$&t_window
  meas tran t_apb when v(apb)=$&half rise=1 td=$&t_window
  let t_held = t_sample + 5e-9
  meas tran held find v(hold) at=$&t_held
  meas tran input find v(src) at=$&t_sample
  let error = abs(held - input)
  if error > worst
    let worst = error
  end
  let lag = t_apb - t_sample
  if lag > lag_max
    let lag_max = lag
  end
  if lag < lag_min
    let lag_min = lag
  end
  let width = t_sample - t_open
  if width > width_max
    let width_max = width
  end
  if width < width_min
    let width_min = width
  end
  let k = k + 1
end
let held_error_mv = worst * 1000
let apb_lag_min_ps = lag_min * 1e12
let apb_lag_max_ps = lag_max * 1e12
let aperture_min_ns = width_min * 1e9
let aperture_max_ns = width_max * 1e9
echo "held_error_mv = $&held_error_mv"
echo "apb_lag_min_ps = $&apb_lag_min_ps"
echo "apb_lag_max_ps = $&apb_lag_max_ps"
echo "aperture_min_ns = $&aperture_min_ns"
echo "aperture_max_ns = $&aperture_max_ns"
.endc
.end
