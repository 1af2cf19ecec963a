LNA S11 between its match and tank
.include ../cells/lna.spice
.include ../cells/bias.spice
.include ../cells/sampler.spice
.include ../cells/holdbuf.spice
.include board.spice

* supplies
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0

* enable and bias
VEN ENS 0 {vddd}
REN ENS EN 1k
XBIAS EN IB_LNA IB_BUF VDDA VSSA bias

* port, match, LNA and tank
VRF SRC 0 dc 0 ac 1
RRF SRC PORT 50
XMATCH PORT RFIN board_match
XDUT RFIN TANK IB_LNA EN VDDA VSSA lna
XTANK TANK board_tank

* next stage, the sampler holding and the hold buffer, with the wire loads of the core
XSAMPLER TANK HOLD VSSA VDDA VDDA VSSA sampler
XBUF HOLD IFOUT IB_BUF VDDA VSSA holdbuf
CLOAD IFOUT 0 1p
CW2 IB_BUF VSSA 10f
CW6 HOLD VSSA 3f
CW7 TANK VSSA 15f

.control
set num_threads=1
op
ac lin 57 433.05e6 434.79e6
let s11db = db(2*v(port) - 1)
meas ac s11_max_db max s11db
meas ac s11_min_db min s11db
.endc
.end
