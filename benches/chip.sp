Whole circuit from power-down to READY, then a -60 dBm tone at 433.92 MHz
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/aperture.spice
.include ../cells/sampler.spice
.include ../cells/holdbuf.spice
.include ../cells/frontend.spice
.include ../cells/bobtrak.spice
.include ../build/sequencer/sequencer.spice
.include board.spice
.param fin=433.92e6

* The carrier starts after READY, so the time step stays long through the wake, and the
* truncation-error tolerance sets the step once the carrier runs. Gear at trtol = 1 damped the tank
* by 3.8 dB of gain in the conv deck, and gear at trtol = 0.25 held the whole wake to fine steps.
* The trapezoidal rule does not damp the tank. At trtol = 1 its phase error leaves the gain 0.45 dB
* under the same rule at trtol = 0.25 and 0.08 dB over gear at 0.25 (typical), in half the time.
.option method=trap trtol=1

* Over microseconds of clocked logic a relative tolerance of 1e-4 costs about three times the
* time steps of ngspice's default, so this deck goes back to 1e-3.
.option reltol=1e-3

* supplies
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
VDDD VDDD 0 {vddd}
VSSD VSSD 0 0

* controls, release at 0.5 us, READY near 6.4 us
VCLK CLKS 0 PULSE(0 {vddd} 20n 0.2n 0.2n 62.3n 125n)
RCLK CLKS CLK 100
CPAD CLK 0 0.2p  ; clock pad and its ESD
VPD PDS 0 PWL(0 {vddd} 0.5u {vddd} 0.502u 0)
RPD PDS PD 1k
VSEL SELS 0 0
RSEL SELS APSEL 1k

* port, -60 dBm from 6.45 us
VRF SRC 0 SIN(0 632.5u {fin} 6.45u)
RRF SRC PORT 50
XMATCH PORT RFIN board_match

* macro with its board and load
XDUT RFIN TANK CLK APSEL PD READY IFOUT VDDA VSSA VDDD VSSD bobtrak
XTANK TANK board_tank
CLOAD IFOUT 0 1p

.control
set num_threads=1
save v(vddd) v(ready) v(port) v(ifout) @vdda[i] @vddd[i]
tran 10p 7.75u 0 2n
let half = mean(v(vddd))/2

* READY must rise exactly once, or the run gives no figure
let high = v(ready) gt half
let points = length(high)
let ready_rises = mean(high[1,points-1]*(1 - high[0,points-2]))*(points - 1)
let woken = (ready_rises gt 0.5) & (ready_rises lt 1.5)
echo "ready_rises = $&ready_rises"
meas tran t_ready when v(ready)=$&half rise=1
let t_start = t_ready + 0.25e-6
let t_stop = t_start + 1.0416667e-6
let t_ready_us = t_ready*1e6
echo "t_ready_abs_us = $&t_ready_us"

* record of 2 IF cycles from 0.25 us after READY, in a Hann window as in the conv deck
linearize v(port) v(ifout) @vdda[i] @vddd[i]
let t_start = tran1.t_start
let t_stop = tran1.t_stop
let woken = tran1.woken
let sel = (time ge t_start) & (time le t_stop)
let tr = time - t_start
let pi2 = 2*3.14159265358979
let window = sel*(1 - cos(pi2*tr/1.0416667e-6))
let weight = mean(window)
let if_re = mean(v(ifout)*window*cos(pi2*1.92e6*tr))/weight
let if_im = mean(v(ifout)*window*sin(pi2*1.92e6*tr))/weight
let rf_re = mean(v(port)*window*cos(pi2*433.92e6*tr))/weight
let rf_im = mean(v(port)*window*sin(pi2*433.92e6*tr))/weight
let if_amp = 2*sqrt(if_re^2 + if_im^2)
let rf_amp = 2*sqrt(rf_re^2 + rf_im^2)
let gain_db = 20*log10(if_amp/rf_amp)
let if_dc_mv = mean(v(ifout)*window)/weight*1e3
let record_us = (vecmax(time*sel) - t_start)*1e6

* supplies while receiving, first eight clock periods of the record
let sel8 = (time ge t_start) & (time lt t_start + 1e-6)
let points8 = mean(sel8)*length(sel8)
let idda_ua = -mean(@vdda[i]*sel8)*length(sel8)/points8*1e6
let iddd_ua = -mean(@vddd[i]*sel8)*length(sel8)/points8*1e6
let idd_ua = idda_ua + iddd_ua

* a record cut short by the end of the run gives no gain
echo "record_us = $&record_us"
if woken
  if record_us gt 1.04
    echo "gain_db = $&gain_db"
    echo "if_dc_mv = $&if_dc_mv"
  end
  echo "idd_ua = $&idd_ua"
  echo "idda_ua = $&idda_ua"
  echo "iddd_ua = $&iddd_ua"
end
.endc
.end
