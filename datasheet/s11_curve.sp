S11 at the port across 425 to 443 MHz, switch holding
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/aperture.spice
.include ../cells/sampler.spice
.include ../cells/holdbuf.spice
.include ../cells/frontend.spice
.include ../benches/board.spice

* supplies
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0

* port
VRF SRC 0 dc 0 ac 1
RRF SRC PORT 50
XMATCH PORT RFIN board_match

* clock stopped low, so the aperture generator idles and the switch holds
VCLK CLKS 0 0
RCLK CLKS CLK 100
VEN ENS 0 {vddd}
REN ENS EN 1k
VSEL SELS 0 0
RSEL SELS APSEL 1k

* front end, tank and load
XFE RFIN TANK CLK APSEL EN IFOUT VDDA VSSA frontend
XTANK TANK board_tank
CLOAD IFOUT 0 1p

.control
set num_threads=1
op

* band, as the s11 bench measures it
ac lin 57 433.05e6 434.79e6
let s11db = db(2*v(port) - 1)
meas ac s11_max_db max s11db
meas ac s11_min_db min s11db

* curve, 50 kHz steps
ac lin 361 425e6 443e6
let s11db = db(2*v(port) - 1)
wrdata s11_curve.dat s11db
meas ac s11_wide_min_db min s11db
.endc
.end
