Hold-drive power, 100 mV carrier on TANK, hold-node waveform for the measurement
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/aperture.spice
.include ../cells/sampler.spice
.include ../cells/holdbuf.spice
.include ../cells/frontend.spice
.include board.spice
.param apsel=0
.param fin=433.92e6
.param vport=2.23m

* supplies
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0

* port tone sized for about 100 mV at TANK at the typical corner
VRF SRC 0 SIN(0 {2*vport} {fin})
RRF SRC PORT 50
XMATCH PORT RFIN board_match

* clock and controls
VCLK CLKS 0 PULSE(0 {vddd} 20n 0.2n 0.2n 62.3n 125n)
RCLK CLKS CLK 100
VEN ENS 0 {vddd}
REN ENS EN 1k
VSEL SELS 0 {apsel*vdd}
RSEL SELS APSEL 1k

* front end, tank and load
XFE RFIN TANK CLK APSEL EN IFOUT VDDA VSSA frontend
XTANK TANK board_tank
CLOAD IFOUT 0 1p

.control
set num_threads=1
save v(tank) v(xfe.xcore.hold) v(xfe.xcore.ap)
* The edges of each aperture set their own fine steps. Between apertures a 50 ps limit holds the
* carrier to 46 points a cycle, and moved the typical figures by +0.34 and +0.14 points against 20 ps
* for 42% of the time.
* The record is 25 clock periods from 0.5 us. Started at 1 us, the figures differ by at most 0.24
* points at the three corners, while a start anywhere from 0.5 to 1 us moves them by up to 1.8.
tran 10p 3.625u 0.5u 50p
let hold = v(xfe.xcore.hold)
let ap = v(xfe.xcore.ap)
let tank = v(tank)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata hdp.dat tank hold ap
.endc
.end
