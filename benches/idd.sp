Supply current while receiving, after a wake by the sequencer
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

* The carrier starts after READY, so the time step stays long through the wake. The supply current
* needs no accurate tank, so this deck integrates by the trapezoidal rule at the default
* truncation-error tolerance. At the three corners it read within 0.14 uA of gear at trtol = 0.25,
* in under a third of the time.
.option method=trap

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
save v(vddd) v(ready) @vdda[i] @vddd[i]
tran 10p 7.6u 0 2n
let half = mean(v(vddd))/2

* READY must rise exactly once, or the run gives no figure
let high = v(ready) gt half
let points = length(high)
let ready_rises = mean(high[1,points-1]*(1 - high[0,points-2]))*(points - 1)
echo "ready_rises = $&ready_rises"
meas tran t_ready when v(ready)=$&half rise=1
meas tran ia avg @vdda[i] from=6.52u to=7.52u
meas tran id avg @vddd[i] from=6.52u to=7.52u
let idda_ua = -ia*1e6
let iddd_ua = -id*1e6
let idd_ua = idda_ua + iddd_ua
let t_ready_us = t_ready*1e6
if (ready_rises gt 0.5) & (ready_rises lt 1.5)
  echo "idd_ua = $&idd_ua"
  echo "idda_ua = $&idda_ua"
  echo "iddd_ua = $&iddd_ua"
end
echo "t_ready_abs_us = $&t_ready_us"
.endc
.end
