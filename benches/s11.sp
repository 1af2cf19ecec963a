S11 at the port, switch holding
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/aperture.spice
.include ../cells/sampler.spice
.include ../cells/holdbuf.spice
.include ../cells/frontend.spice
.include board.spice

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
let idd_ua = -i(vdda)*1e6
echo "idd_op_ua = $&idd_ua"
ac lin 57 433.05e6 434.79e6
let s11db = db(2*v(port) - 1)
meas ac s11_max_db max s11db
meas ac s11_min_db min s11db
ac lin 201 423.92e6 443.92e6
let gain_tank = db(v(tank)/v(port))
meas ac gain_tank_db find gain_tank at=433.92e6
meas ac gain_peak_db max gain_tank
.endc
.end
