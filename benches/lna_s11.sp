LNA S11 between its match and tank
.include ../cells/lna.spice
.include ../cells/bias.spice
.include board.spice

* supplies
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0

* enable, bias, and the hold buffer's and aperture generator's mirror diodes on the other outputs
VEN ENS 0 {vddd}
REN ENS EN 1k
XBIAS EN IB_LNA IB_BUF VDDA VSSA bias
XLOADB IB_BUF IB_BUF VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* port, match, LNA and tank
VRF SRC 0 dc 0 ac 1
RRF SRC PORT 50
XMATCH PORT RFIN board_match
XDUT RFIN TANK IB_LNA EN VDDA VSSA lna
XTANK TANK board_tank

.control
set num_threads=1
op
ac lin 57 433.05e6 434.79e6
let s11db = db(2*v(port) - 1)
meas ac s11_max_db max s11db
meas ac s11_min_db min s11db
.endc
.end
