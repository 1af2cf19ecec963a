Conversion gain, -60 dBm at 433.92 MHz, front end awake
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/aperture.spice
.include ../cells/sampler.spice
.include ../cells/holdbuf.spice
.include ../cells/frontend.spice
.include board.spice
.param fin=433.92e6 fclk=8e6 fif=1.92e6
.param pin_dbm=-60
.param apsel=0

* Gear's error at the 50 ps step lifted the port's carrier amplitude 0.9 dB above the AC value, while a
* 10 ps step and the trapezoidal rule both land within 0.15 dB of it, so this deck integrates by trap.
.option method=trap

* supplies
VDDA VDDA 0 {vdd}
VDDLNA VDDLNA 0 {vdd}
VSSA VSSA 0 0

* port tone, pin_dbm into 50 ohm
VRF SRC 0 SIN(0 {2*sqrt(0.1*pwr(10, pin_dbm/10))} {fin})
RRF SRC PORT 50
XMATCH PORT RFIN board_match

* clock and controls
VCLK CLKS 0 PULSE(0 {vddd} 20n 0.2n 0.2n 62.3n 125n)
RCLK CLKS CLK 100
VEN ENS 0 {vddd}
REN ENS EN 1k
VSEL SELS 0 {apsel*vddd}
RSEL SELS APSEL 1k

* front end, tank and load
XFE RFIN TANK CLK APSEL EN IFOUT VDDA VDDLNA VSSA frontend_core
XTANK TANK board_tank
CLOAD IFOUT 0 1p

.control
set num_threads=1
save v(port) v(ifout) v(tank) @vdda[i] @vddlna[i] v(xfe.xlna.gn) v(xfe.ib_lna)
tran 25p 1.5416667u 0.5u 50p

* record of 2 IF cycles = 8.33 samples = 452 carrier cycles, from 0.5 us
* The record holds no whole number of clock periods, so a Hann window keeps the clock's components
* out of the IF and DC bins. Against 3 cycles from 1 us, the gain moved by at most 0.002 dB and the
* IF level by 0.1 mV at the three corners.
linearize v(port) v(ifout) @vdda[i] @vddlna[i] v(xfe.xlna.gn) v(xfe.ib_lna)
let tr = time - 0.5u
let pi2 = 2*3.14159265358979
let window = 1 - cos(pi2*tr/1.0416667e-6)
let weight = mean(window)
let if_re = mean(v(ifout)*window*cos(pi2*1.92e6*tr))/weight
let if_im = mean(v(ifout)*window*sin(pi2*1.92e6*tr))/weight
let rf_re = mean(v(port)*window*cos(pi2*433.92e6*tr))/weight
let rf_im = mean(v(port)*window*sin(pi2*433.92e6*tr))/weight
let if_amp = 2*sqrt(if_re^2 + if_im^2)
let rf_amp = 2*sqrt(rf_re^2 + rf_im^2)
let gain_db = 20*log10(if_amp/rf_amp)
let if_dc_mv = mean(v(ifout)*window)/weight*1e3
let port_dbm = 10*log10(rf_amp^2/100*1e3)

* lna bias and analog supply over the first 8 clock periods
let sel = tr lt 1e-6
let share = mean(sel)
let lna_ua = -mean(@vddlna[i]*sel)/share*1e6
let idda_ua = lna_ua - mean(@vdda[i]*sel)/share*1e6
let gate_to_diode_mv = mean(v(xfe.xlna.gn) - v(xfe.ib_lna))*1e3
echo "gain_db = $&gain_db"
echo "if_dc_mv = $&if_dc_mv"
echo "port_dbm = $&port_dbm"
echo "lna_ua = $&lna_ua"
echo "idda_ua = $&idda_ua"
echo "gate_to_diode_mv = $&gate_to_diode_mv"
.endc
.end
