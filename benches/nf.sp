Noise figure: .noise at TANK with the switch holding and at HOLD in the track state, folded over the sampling images, on a 290 K source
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
XFE RFIN TANK CLK APSEL EN IFOUT VDDA VSSA frontend
XTANK TANK board_tank
CLOAD IFOUT 0 1p

* hold buffer alone, its noise referred to its gate
XBIASB ENS IB_LNAB IB_BUFB VDDA VSSA bias
XLOADB1 IB_LNAB IB_LNAB VSSA VSSA sg13_lv_nmos w=2u l=0.7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VHOLDB HOLDB 0 dc 0 ac 1
XBUFB HOLDB IFOUTB IB_BUFB VDDA VSSA holdbuf
CLOADB IFOUTB 0 1p

* kit resistor alone, to show that rppd is noisy in .noise
VRCHK RCHKA 0 dc 0 ac 1
XRCHK RCHKA RCHKB VSSA rppd w=1u l=7.4u
CRCHK RCHKB 0 1f
VRDC RDCA 0 1m
XRDC RDCA 0 VSSA rppd w=1u l=7.4u

* track state: the switch held on, C_H and the buffer's gate on the tank, the aperture generator left out
* The source resistor is silent here, and its 290 K noise is added through its transfer.
VRFT SRCT 0 dc 0 ac 1
RRFT SRCT PORTT 50 noisy=0
XMATCHT PORTT RFINT board_match
XBIAST ENS IB_LNAT IB_BUFT VDDA VSSA bias
XLNAT RFINT TANKT IB_LNAT ENS VDDA VSSA lna
XSAMPLERT TANKT HOLDT VDDA VSSA VDDA VSSA sampler
XBUFT HOLDT IFOUTT IB_BUFT VDDA VSSA holdbuf
XTANKT TANKT board_tank
CLOADT IFOUTT 0 1p
CW1T IB_LNAT VSSA 10f
CW2T IB_BUFT VSSA 10f
CW6T HOLDT VSSA 3f
CW7T TANKT VSSA 15f

.control
set num_threads=1
op
let kelvin = v(tempc) + 273.15
let kb = 1.380649e-23
let rppd_ohm = -1m/i(vrdc)
echo "kelvin = $&kelvin"

* The noise figure takes its source at 290 K whatever the circuit's temperature, so the hold-state
* receiver's port resistor is set 16.85 C - T apart from it. An instance's temp= reads 27 K high in
* this ngspice's .noise (a 50 ohm pair at 85 C gave 317 K for temp=16.85), dtemp altered after the
* operating point gives the exact 4 k 290 K R.
let source_dtemp = 16.85 - v(tempc)
alter @rrf[dtemp] = source_dtemp
let src_psd = 4*kb*290*50
echo "source_psd = $&src_psd"

* buffer at the IF, referred to HOLD
noise v(ifoutb) vholdb lin 1 1.92e6 1.92e6
setplot noise1
let buf_psd = inoise_spectrum^2
echo "buffer_psd = $&buf_psd"

* tank noise on the 0.32 MHz grid that holds every image k fs +/- 1.92 MHz up to 2 GHz
noise v(tank) vrf lin 6250 0.32e6 2000e6
setplot noise2
let n = floor(frequency/0.32e6 + 0.5)
let r = n - 25*floor(n/25)
let image = (r eq 6) | (r eq 19)
let wanted = n eq 1356
let folded = mean(onoise_spectrum^2 * image)*length(image)
let gain2 = mean((onoise_spectrum/inoise_spectrum)^2 * wanted)*length(wanted)
let gain_tank_db = 10*log10(gain2)
echo "folded_psd = $&folded"
echo "gain2 = $&gain2"
echo "gain_tank_db = $&gain_tank_db"

* Track state at HOLD, on two sweeps of 8 MHz steps that land on every image k fs - 1.92 MHz and
* k fs + 1.92 MHz up to 40 GHz. The density beyond falls as 1/f^2 behind the switch and C_H, so each
* sweep's last point times its image count stands for the rest.
noise v(holdt) vrft lin 5000 1.92e6 39993.92e6
setplot noise4
let gain2_t = (onoise_spectrum/inoise_spectrum)^2
let all_t = onoise_spectrum^2 + op1.src_psd*gain2_t
let upper_t = mean(all_t)*length(all_t) + all_t[4999]*frequency[4999]/8e6
let wanted_t = op1.src_psd*gain2_t[54]
let gain_hold_db = 10*log10(gain2_t[54])
noise v(holdt) vrft lin 5000 6.08e6 39998.08e6
setplot noise6
let all_t = onoise_spectrum^2 + op1.src_psd*(onoise_spectrum/inoise_spectrum)^2
let lower_t = mean(all_t)*length(all_t) + all_t[4999]*frequency[4999]/8e6

* kT/C_H of the 100 fF hold over fs/2, and the buffer's density at the IF through the hold's sinc
let ktc_t = op1.kb*op1.kelvin/100f/4e6
let x = 3.14159265358979*1.92e6/8e6
let buffer_t = noise1.buf_psd/(sin(x)/x)^2
let folded_t = noise4.upper_t + lower_t
let nf_track_db = 10*log10((folded_t + ktc_t + buffer_t)/noise4.wanted_t)
let track_folded_db = 10*log10(folded_t/noise4.wanted_t)
let track_ktc_db = 10*log10(ktc_t/noise4.wanted_t)
let track_buffer_db = 10*log10(buffer_t/noise4.wanted_t)
let gain_hold_db = noise4.gain_hold_db
echo "gain_hold_db = $&gain_hold_db"
echo "track_folded_db = $&track_folded_db"
echo "track_ktc_db = $&track_ktc_db"
echo "track_buffer_db = $&track_buffer_db"
echo "nf_track_db = $&nf_track_db"

* rppd noise over 4kTR at low frequency, near 1 when the resistor is noisy
noise v(rchkb) vrchk lin 1 1e6 1e6
let rppd_noise_ratio = onoise_spectrum^2/(4*op1.kb*op1.kelvin*op1.rppd_ohm)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
