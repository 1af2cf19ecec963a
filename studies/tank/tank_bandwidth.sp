Gain bandwidth from the port to TANK and the tank impedance, switch holding
.include ../../cells/bias.spice
.include ../../cells/lna.spice
.include ../../cells/aperture.spice
.include ../../cells/sampler.spice
.include ../../cells/holdbuf.spice
.include ../../cells/frontend.spice
.include ../../benches/board.spice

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
ITEST 0 TANK dc 0 ac 0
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
ac lin 801 374e6 494e6
let gain_tank = db(v(tank)/v(port))
meas ac gain_tank_db find gain_tank at=433.92e6
meas ac gain_peak_db max gain_tank
let gain_mag = mag(v(tank)/v(port))
meas ac gain_max max gain_mag
let gain_half = gain_max/sqrt(2)
meas ac f_gain_low when gain_mag=gain_half rise=1
meas ac f_gain_high when gain_mag=gain_half fall=last
let gain_q = sqrt(f_gain_low*f_gain_high)/(f_gain_high-f_gain_low)
echo "gain_q = $&gain_q"
let gain_centre = sqrt(f_gain_low*f_gain_high)
echo "gain_centre = $&gain_centre"

* tank impedance with the port silent
alter @vrf[acmag] = 0
alter @itest[acmag] = 1
ac lin 801 374e6 494e6
let z_mag = mag(v(tank))
meas ac z_peak max z_mag
let z_half = z_peak/sqrt(2)
meas ac f_z_low when z_mag=z_half rise=1
meas ac f_z_high when z_mag=z_half fall=last
let tank_q = sqrt(f_z_low*f_z_high)/(f_z_high-f_z_low)
echo "tank_q = $&tank_q"
echo "tank_z_peak = $&z_peak"
.endc
.end
