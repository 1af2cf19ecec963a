Model fit, match, LNA and tank with the switch holding: gain, tank impedance and folded noise
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/aperture.spice
.include ../cells/sampler.spice
.include ../cells/holdbuf.spice
.include ../cells/frontend.spice
.include board.spice
.param fin=433.92e6

* supplies
VDDA VDDA 0 {vdd}
VDDLNA VDDLNA 0 {vdd}
VSSA VSSA 0 0
BTEMP TEMPC 0 V=temper

* receiver as it stands when the switch closes: clock low, switch holding
VRF SRC 0 dc 0 ac 1
RRF SRC PORT 50
XMATCH PORT RFIN board_match
VCLK CLKS 0 0
RCLK CLKS CLK 100
VEN ENS 0 {vddd}
REN ENS EN 1k
VSEL SELS 0 0
RSEL SELS APSEL 1k
XFE RFIN TANK CLK APSEL EN IFOUT VDDA VDDLNA VSSA frontend_core
XTANK TANK board_tank
CLOAD IFOUT 0 1p

* test current into the tank, for its impedance
ITEST 0 TANK dc 0 ac 0

.control
set num_threads=1
op
let kelvin = v(tempc) + 273.15
let lna_ua = -i(vddlna)*1e6

* source to tank and port, 100 kHz steps well past the tank's half-power points
ac lin 1201 374e6 494e6
let h = v(tank)/v(src)
let hmag = mag(h)
meas ac gain_peak max hmag
let half_power = gain_peak/sqrt(2)
meas ac f_gain_low when hmag=half_power rise=1
meas ac f_gain_high when hmag=half_power fall=last
let hre = real(h)
let him = imag(h)
meas ac gain_re find hre at=433.92e6
meas ac gain_im find him at=433.92e6
let pre = real(v(port)/v(src))
let pim = imag(v(port)/v(src))
meas ac port_re find pre at=433.92e6
meas ac port_im find pim at=433.92e6

* tank impedance with the source silent
alter @vrf[acmag] = 0
alter @itest[acmag] = 1
ac lin 1201 374e6 494e6
let zmag = mag(v(tank))
meas ac z_peak max zmag
let half_z = z_peak/sqrt(2)
meas ac f_z_low when zmag=half_z rise=1
meas ac f_z_high when zmag=half_z fall=last
alter @itest[acmag] = 0
alter @vrf[acmag] = 1

* The source's noise at 290 K, whatever the circuit's temperature, as in the nf deck: dtemp altered
* after the operating point (an instance temp= reads 27 K high in this ngspice's .noise).
let source_dtemp = 16.85 - op1.kelvin + 273.15
alter @rrf[dtemp] = source_dtemp

* tank noise on the 0.32 MHz grid that holds every image k fs +/- 1.92 MHz up to 2 GHz
noise v(tank) vrf lin 6250 0.32e6 2000e6
setplot noise2
let n = floor(frequency/0.32e6 + 0.5)
let r = n - 25*floor(n/25)
let image = (r eq 6) | (r eq 19)
let wanted = n eq 1356
let folded_psd = mean(onoise_spectrum^2 * image)*length(image)
let gain2 = mean((onoise_spectrum/inoise_spectrum)^2 * wanted)*length(wanted)
let source_psd = 4*1.380649e-23*290*50

let tank_centre_hz = sqrt(ac2.f_z_low*ac2.f_z_high)
let gain_centre_hz = sqrt(ac1.f_gain_low*ac1.f_gain_high)
let tank_q = tank_centre_hz/(ac2.f_z_high - ac2.f_z_low)
let tank_c = tank_q/(2*3.14159265358979*tank_centre_hz*ac2.z_peak)
let tank_l = 1/((2*3.14159265358979*tank_centre_hz)^2*tank_c)
let gain_q = gain_centre_hz/(ac1.f_gain_high - ac1.f_gain_low)

echo "lna_ua = $&op1.lna_ua"
echo "kelvin = $&op1.kelvin"
echo "gain_peak = $&ac1.gain_peak"
echo "gain_centre_hz = $&gain_centre_hz"
echo "gain_q = $&gain_q"
echo "gain_re = $&ac1.gain_re"
echo "gain_im = $&ac1.gain_im"
echo "port_re = $&ac1.port_re"
echo "port_im = $&ac1.port_im"
echo "tank_r = $&ac2.z_peak"
echo "tank_centre_hz = $&tank_centre_hz"
echo "tank_q = $&tank_q"
echo "tank_c = $&tank_c"
echo "tank_l = $&tank_l"
echo "folded_psd = $&folded_psd"
echo "gain2 = $&gain2"
echo "source_psd = $&source_psd"
.endc
.end
